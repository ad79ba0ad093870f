* ----------------------------------------------------------------------------
* inside_limits.sp   Stand-in latch that ends a 10 us hold just inside both limits
* ----------------------------------------------------------------------------

* As leaky.sp with 95 Mohm to each rail (tau = 47.5 us), ending at 90.51 % and 9.49 %
.subckt vusa_latch_c2mos_1 D CLK QN VDD VSS
edrive drive VSS VDD D 1
sclock QN drive CLK VSS pass
.model pass sw vt=0.6 vh=0 ron=1 roff=1e15
chold  QN VSS 1p
rup    QN VDD 95meg
rdown  QN VSS 95meg
.ends

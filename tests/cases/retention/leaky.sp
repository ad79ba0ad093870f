* ----------------------------------------------------------------------------
* leaky.sp   Stand-in latch whose QN relaxes to half the supply
* ----------------------------------------------------------------------------

* QN takes !D through an ideal switch while CLK is above 0.6 V, then floats
* on 1 pF with 200 Mohm to each rail (tau = 1 pF x 100 Mohm = 100 us)
.subckt vusa_latch_c2mos_1 D CLK QN VDD VSS
edrive drive VSS VDD D 1
sclock QN drive CLK VSS pass
.model pass sw vt=0.6 vh=0 ron=1 roff=1e15
chold  QN VSS 1p
rup    QN VDD 200meg
rdown  QN VSS 200meg
.ends

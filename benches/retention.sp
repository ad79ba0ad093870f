Latch retention with CLK held low for 10 us
* ----------------------------------------------------------------------------
* retention.sp   Worst QN level of the latch over a clock-low hold
* ----------------------------------------------------------------------------

* The corner's vdd replaces this default under signoff
.param vdd=1.2

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* QN = 1 is stored first (D low), then QN = 0 (D high). D moves to the
* other level 2 ns into each hold, so that the data stack sits in the
* leakier state for the rest of it.
vdd   vdd 0 {vdd}
vclk  clk 0 pwl(0 {vdd}  5n {vdd}  5.1n 0  10.0051u 0  10.0052u {vdd}
+               10.0102u {vdd}  10.0103u 0)
vd    d   0 pwl(0 0  7n 0  7.1n {vdd}  10.0123u {vdd}  10.0124u 0)

xlatch d clk qn vdd 0 vusa_latch_c2mos_1

* ----------------------------------------------------------------------------
* Holds
* ----------------------------------------------------------------------------

* A maximum step of 50 ns keeps the run short. The leakage drift over a
* hold is slow, and the source breakpoints keep the edges fine.
.tran 0.1n 20.0103u 0 50n

.meas tran qn_high_pct min par('100*v(qn)/vdd') from=6.1n     to=10.0051u
.meas tran qn_low_pct  max par('100*v(qn)/vdd') from=10.0113u to=20.0103u

.end

* ----------------------------------------------------------------------------
* garbled_qn.sp   Stand-in latch whose QN breaks down 6 ns into the run
* ----------------------------------------------------------------------------

* The logarithm leaves its range at 6 ns and the transient stops there
.subckt vusa_latch_c2mos_1 D CLK QN VDD VSS
bqn QN VSS v=ln(6n-time)
.ends

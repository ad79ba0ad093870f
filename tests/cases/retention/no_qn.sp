* ----------------------------------------------------------------------------
* no_qn.sp   Stand-in latch without a QN port
* ----------------------------------------------------------------------------

.subckt vusa_latch_c2mos_1 D CLK VDD VSS
rload D VSS 1k
.ends

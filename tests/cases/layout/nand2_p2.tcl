# ----------------------------------------------------------------------------
# nand2_p2.tcl   Two-input NAND with two-finger pMOS for the Magic DRC run
# ----------------------------------------------------------------------------

# nMOS in series from Y to VSS, each pMOS folded into two fingers of 1.00 um
set name   vusa_t_nand2_p2
set pins   {A B Y}
set groups {
    {gate A n {Y  N1  0.74} p {VDD Y   2.00}}
    {gate B n {N1 VSS 0.74} p {Y   VDD 2.00}}
}

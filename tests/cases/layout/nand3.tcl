# ----------------------------------------------------------------------------
# nand3.tcl   Three-input NAND slice for the Magic DRC run
# ----------------------------------------------------------------------------

# nMOS in series from Y to VSS, pMOS in parallel from Y to VDD
set name   vusa_t_nand3
set pins   {A B C Y}
set groups {
    {gate A n {Y  N1  0.56} p {VDD Y   0.84}}
    {gate B n {N1 N2  0.56} p {Y   VDD 0.84}}
    {gate C n {N2 VSS 0.56} p {VDD Y   0.84}}
}

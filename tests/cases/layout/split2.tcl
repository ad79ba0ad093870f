# ----------------------------------------------------------------------------
# split2.tcl   Two-finger split-gate pair for the Magic DRC run
# ----------------------------------------------------------------------------

# The nMOS on gate B passes A to Y and the pMOS on gate Y pulls X up, each
# folded into two fingers of 0.52 and 0.90 um on split gates
set name   vusa_t_split2
set pins   {A B X Y}
set groups {
    {gate B pgate Y n {A Y 1.04} p {VDD X 1.80}}
    {gate A n {VSS Y 0.42} p {VDD Y 0.64}}
}

# ----------------------------------------------------------------------------
# inv2.tcl   Two-finger inverter slice for the Magic DRC run
# ----------------------------------------------------------------------------

# Each device folds into two fingers of 0.74 and 1.12 um, the output in the
# middle of both bands
set name   vusa_t_inv2
set pins   {A Y}
set groups {
    {gate A n {VSS Y 1.48} p {VDD Y 2.24}}
}

# ----------------------------------------------------------------------------
# inv3.tcl   Three-finger inverter slice for the Magic DRC run
# ----------------------------------------------------------------------------

# Three fingers of 0.74 and 1.12 um, so the output meets two contacts in
# each band and needs its strap
set name   vusa_t_inv3
set pins   {A Y}
set groups {
    {gate A n {VSS Y 2.22} p {VDD Y 3.36}}
}

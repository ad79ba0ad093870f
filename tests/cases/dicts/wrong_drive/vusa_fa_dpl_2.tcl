# ----------------------------------------------------------------------------
# vusa_fa_dpl_2.tcl   Drive 1 adder dict under a drive 2 name
# ----------------------------------------------------------------------------

set slice {
    cell     fa
    style    dpl
    buffered 1
    drive    1
}

# ----------------------------------------------------------------------------
# vusa_fa_dpl.tcl   DPL adder with unbuffered outputs
# ----------------------------------------------------------------------------

set slice {
    cell     fa
    style    dpl
    buffered 0
}

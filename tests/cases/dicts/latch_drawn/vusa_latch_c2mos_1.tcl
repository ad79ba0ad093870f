# ----------------------------------------------------------------------------
# vusa_latch_c2mos_1.tcl   Latch dict that draws, for the refusal rules
# ----------------------------------------------------------------------------

set slice {
    cell     latch
    buffered 1
    drive    1
    keeper   0
}

# ----------------------------------------------------------------------------
# vusa_latch_c2mos_1.tcl   Dynamic C2MOS latch without keeper
# ----------------------------------------------------------------------------

set slice {
    cell     latch
    buffered 1
    drive    1
    keeper   0
}

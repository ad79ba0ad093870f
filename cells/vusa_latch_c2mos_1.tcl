# ----------------------------------------------------------------------------
# vusa_latch_c2mos_1.tcl   C2MOS latch with clocked keeper, drive 1
# ----------------------------------------------------------------------------

set slice {
    cell     latch
    buffered 1
    drive    1
    keeper   1
}

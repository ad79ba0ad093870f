# ----------------------------------------------------------------------------
# vusa_latch_c2mos_4.tcl   Latch at its largest drive
# ----------------------------------------------------------------------------

# The latch has no width keys, so drive 4 is its widest dict (22 sites);
# drive 1 is the library cell itself
set slice {
    cell     latch
    buffered 1
    drive    4
    keeper   1
}

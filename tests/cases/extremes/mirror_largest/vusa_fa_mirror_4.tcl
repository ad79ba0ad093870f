# ----------------------------------------------------------------------------
# vusa_fa_mirror_4.tcl   Mirror adder at its largest drive
# ----------------------------------------------------------------------------

# The mirror adder has no width keys, so drive 4 is its widest dict (39
# sites); drive 1 is the library cell itself
set slice {
    cell     fa
    style    mirror
    buffered 1
    drive    4
}

# ----------------------------------------------------------------------------
# vusa_fa_mirror_1.tcl   Static mirror full adder, drive 1
# ----------------------------------------------------------------------------

set slice {
    cell     fa
    style    mirror
    buffered 1
    drive    1
}

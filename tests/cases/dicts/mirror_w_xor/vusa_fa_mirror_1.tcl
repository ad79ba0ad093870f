# ----------------------------------------------------------------------------
# vusa_fa_mirror_1.tcl   Mirror adder given the smallest XOR width
# ----------------------------------------------------------------------------

set slice {
    cell     fa
    style    mirror
    buffered 1
    drive    1
    w_xor    {0.15 0.15}
}

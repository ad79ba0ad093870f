# ----------------------------------------------------------------------------
# vusa_fa_srcpl_1.tcl   Buffered SR-CPL full adder, drive 1
# ----------------------------------------------------------------------------

set slice {
    cell     fa
    style    srcpl
    buffered 1
    drive    1
}

# ----------------------------------------------------------------------------
# vusa_fa_srcpl_1.tcl   SR-CPL adder test dict at its smallest widths
# ----------------------------------------------------------------------------

set slice {
    cell     fa
    style    srcpl
    buffered 1
    drive    1
    w_xor    {0.15 0.15}
    w_andor  {0.15 0.15}
    w_mux    {0.15 0.15}
}

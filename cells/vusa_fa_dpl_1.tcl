# ----------------------------------------------------------------------------
# vusa_fa_dpl_1.tcl   Buffered DPL full adder, drive 1
# ----------------------------------------------------------------------------

set slice {
    cell     fa
    style    dpl
    buffered 1
    drive    1
    w_xor    {0.42 0.60}
    w_andor  {0.42 0.60}
    w_mux    {0.50 0.70}
}

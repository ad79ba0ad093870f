# ----------------------------------------------------------------------------
# vusa_fa_dpl_1.tcl   DPL adder with two-finger multiplexers
# ----------------------------------------------------------------------------

set slice {
    cell     fa
    style    dpl
    buffered 1
    drive    1
    w_xor    {0.42 0.60}
    w_andor  {0.42 0.60}
    w_mux    {1.50 2.00}
}

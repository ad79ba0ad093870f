# ----------------------------------------------------------------------------
# vusa_fa_dpl_1.tcl   DPL adder widths that failed V1.b, set 1
# ----------------------------------------------------------------------------

set slice {
    cell     fa
    style    dpl
    buffered 1
    drive    1
    w_xor    {1.52 0.44}
    w_andor  {1.24 2.16}
    w_mux    {1.84 0.85}
}

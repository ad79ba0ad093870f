# ----------------------------------------------------------------------------
# vusa_fa_dpl_1.tcl   DPL adder widths that failed V1.b, set 2
# ----------------------------------------------------------------------------

set slice {
    cell     fa
    style    dpl
    buffered 1
    drive    1
    w_xor    {0.22 1.42}
    w_andor  {0.275 0.19}
    w_mux    {1.56 2.26}
}

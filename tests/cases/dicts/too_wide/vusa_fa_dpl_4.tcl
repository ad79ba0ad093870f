# ----------------------------------------------------------------------------
# vusa_fa_dpl_4.tcl   DPL adder at its largest widths, too wide for a row
# ----------------------------------------------------------------------------

set slice {
    cell     fa
    style    dpl
    buffered 1
    drive    4
    w_xor    {3.84 4.96}
    w_andor  {3.84 4.96}
    w_mux    {3.84 4.96}
}

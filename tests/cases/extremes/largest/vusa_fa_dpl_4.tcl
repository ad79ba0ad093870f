# ----------------------------------------------------------------------------
# vusa_fa_dpl_4.tcl   DPL adder at the largest widths that fit a row
# ----------------------------------------------------------------------------

# Drive 4 with every finger at its largest; one more finger on any block
# takes the slice past 72 sites
set slice {
    cell     fa
    style    dpl
    buffered 1
    drive    4
    w_xor    {1.92 2.48}
    w_andor  {0.96 1.24}
    w_mux    {0.96 1.24}
}

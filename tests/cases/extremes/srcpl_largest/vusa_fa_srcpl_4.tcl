# ----------------------------------------------------------------------------
# vusa_fa_srcpl_4.tcl   SR-CPL adder at the largest widths that fit a row
# ----------------------------------------------------------------------------

# Drive 4, one full finger in XOR/XNOR and NAND/NOR and three in the muxes
# (70 sites); a second finger in either other block takes the slice past
# 72 sites. The XOR/XNOR fingers are too wide for split gates, so this set
# draws the restoring pair in columns of its own.
set slice {
    cell     fa
    style    srcpl
    buffered 1
    drive    4
    w_xor    {0.96 1.24}
    w_andor  {0.96 1.24}
    w_mux    {2.88 3.72}
}

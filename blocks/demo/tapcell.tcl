# ----------------------------------------------------------------------------
# tapcell.tcl   Vusa taps inside rows and at both row ends
# ----------------------------------------------------------------------------

# tapcell lays taps in a checkerboard, 2 x distance apart inside a row,
# so 18 gives 36 um between taps in every row and no slice more than
# 18 um from a tie
cut_rows
tapcell -distance 18 -tapcell_master vusa_tap_1 -endcap_master vusa_tap_1

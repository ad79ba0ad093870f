# ============================================================================
# no_corner.toml   Limits file with specification rows and no corner
# ============================================================================

kind = "cells"
kit  = "ihp-sg13g2"

[[spec]]
name   = "dpl_s_high"
figure = "bed_dpl.s_high_pct"
min    = 90
unit   = "%"

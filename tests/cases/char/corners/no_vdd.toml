# ============================================================================
# no_vdd.toml   Second corner without its supply
# ============================================================================

kind = "cells"
kit  = "ihp-sg13g2"

[[corner]]
name    = "typ_1p20V_25C"
process = "tt"
vdd     = 1.20
temp    = 25

[[corner]]
name    = "slow_1p08V_125C"
process = "ss"
temp    = 125

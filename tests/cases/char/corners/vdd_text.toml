# ============================================================================
# vdd_text.toml   Corner whose supply is a word
# ============================================================================

kind = "cells"
kit  = "ihp-sg13g2"

[[corner]]
name    = "typ_1p20V_25C"
process = "tt"
vdd     = "high"
temp    = 25

# ============================================================================
# process_xx.toml   Corner whose MOS process is not a kit corner
# ============================================================================

kind = "cells"
kit  = "ihp-sg13g2"

[[corner]]
name    = "typ_1p20V_25C"
process = "xx"
vdd     = 1.20
temp    = 25

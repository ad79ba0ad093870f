# ----------------------------------------------------------------------------
# config.mk   ORFS settings of the demo block on ihp-sg13g2
# ----------------------------------------------------------------------------

# BLOCK_DIR is this folder and VUSA_BUILD the library's build folder;
# ADDER_MAP left empty keeps the behavioural adder on kit gates
ADDER_MAP ?= $(BLOCK_DIR)/adder_map.v

export DESIGN_NAME      = vusa_demo
export DESIGN_NICKNAME ?= demo
export PLATFORM         = ihp-sg13g2
export VERILOG_FILES    = $(BLOCK_DIR)/demo.v
export SDC_FILE         = $(BLOCK_DIR)/constraint.sdc

# ---------------------------------------------------------------- library ---

VUSA_CELLS = vusa_tap_1 vusa_fa_dpl_1 vusa_fa_srcpl_1 vusa_fa_mirror_1 vusa_latch_c2mos_1

export ADDITIONAL_LEFS      = $(foreach cell,$(VUSA_CELLS),$(VUSA_BUILD)/lef/$(cell).lef)
export ADDITIONAL_GDS       = $(foreach cell,$(VUSA_CELLS),$(VUSA_BUILD)/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS  = $(VUSA_BUILD)/lib/vusa_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(VUSA_BUILD)/lib/vusa_slow_1p08V_125C.lib
export DONT_USE_CELLS      += $(VUSA_CELLS)
export ADDER_MAP_FILE       = $(ADDER_MAP)

# Vusa instances stay dont_touch from floorplan to routing, apart from
# the steps that must connect their pins
export PRE_FLOORPLAN_TCL    = $(BLOCK_DIR)/dont_touch.tcl
export PRE_PDN_TCL          = $(BLOCK_DIR)/release.tcl
export POST_PDN_TCL         = $(BLOCK_DIR)/dont_touch.tcl
export PRE_CTS_TCL          = $(BLOCK_DIR)/release_clocked.tcl
export POST_CTS_TCL         = $(BLOCK_DIR)/dont_touch.tcl
export PRE_FINAL_REPORT_TCL = $(BLOCK_DIR)/release.tcl
export TAPCELL_TCL          = $(BLOCK_DIR)/tapcell.tcl

# -------------------------------------------------------------- floorplan ---

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.65
export SYNTH_HIERARCHICAL = 0
export OR_SEED            = 7

# Carry lookahead as a plain ripple where adders go to slices, since the
# platform's default Kogge-Stone map leaves extract_fa only half of the
# full adders; the kit-gate variant keeps the platform's own mapping
ifneq ($(ADDER_MAP),)
export SYNTH_OPERATIONS_ARGS = -extra-map $(BLOCK_DIR)/lcu_ripple.v
endif

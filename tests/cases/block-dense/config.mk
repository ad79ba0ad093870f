# ----------------------------------------------------------------------------
# config.mk   Demo block with its slices packed into abutting rows
# ----------------------------------------------------------------------------

export DESIGN_NICKNAME = dense
include $(BLOCK_DIR)/config.mk

export POST_TAPCELL_TCL = $(CASE_DIR)/pack_rows.tcl

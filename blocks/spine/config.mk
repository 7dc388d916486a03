# ORFS design configuration of the spine block (ihp-sg13g2 platform).
# `tclsh bin/odax.tcl block spine` sets ODAX_ROOT (the project folder) and
# runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>` from the run
# folder build/blocks/spine/.  The numbers below are the specification's
# (blocks section of the specification file); tcl/odax/block.tcl compares
# them with it before the flow starts.
ifeq ($(ODAX_ROOT),)
$(error ODAX_ROOT is not set: run this flow through bin/odax.tcl block spine)
endif

export DESIGN_NAME     = spine
export DESIGN_NICKNAME = spine
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(ODAX_ROOT)/blocks/spine/spine.v
export SDC_FILE      = $(ODAX_ROOT)/blocks/spine/constraint.sdc

# odax cells: LEF and GDS from `bin/odax.tcl views`, Liberty from
# `bin/odax.tcl char`.  The block instantiates them by name; DONT_USE keeps
# the mapper and the resizer from using them for other logic.
export ADDITIONAL_LEFS      = $(ODAX_ROOT)/lef/odax_ha_1.lef \
                              $(ODAX_ROOT)/lef/odax_fa_1.lef
export ADDITIONAL_GDS       = $(ODAX_ROOT)/build/cells/odax_ha_1/odax_ha_1.gds \
                              $(ODAX_ROOT)/build/cells/odax_fa_1/odax_fa_1.gds
export ADDITIONAL_TYP_LIBS  = $(ODAX_ROOT)/lib/odax_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ODAX_ROOT)/lib/odax_slow_1p08V_125C.lib

# sg13g2_dfrbpq_* out so that the flops map to sg13g2_dfrbp_1.
export DONT_USE_CELLS += odax_ha_1 odax_fa_1 sg13g2_dfrbpq_1 sg13g2_dfrbpq_2

# odax_fapn_1, the pseudo-NMOS full adder of the block's 4-bit ripple
# beside the odax_fa_1 one: its LEF and GDS added to the lists above, and
# kept out of the mapper and the resizer like the other odax cells.
export ADDITIONAL_LEFS += $(ODAX_ROOT)/lef/odax_fapn_1.lef
export ADDITIONAL_GDS  += $(ODAX_ROOT)/build/cells/odax_fapn_1/odax_fapn_1.gds
export DONT_USE_CELLS  += odax_fapn_1

# odax_xor3_1, the three-input XOR of the second sum s3 of the 4-bit
# odax_ha_1 adder: its LEF and GDS added to the lists above, and kept out of
# the mapper and the resizer like the other odax cells.
export ADDITIONAL_LEFS += $(ODAX_ROOT)/lef/odax_xor3_1.lef
export ADDITIONAL_GDS  += $(ODAX_ROOT)/build/cells/odax_xor3_1/odax_xor3_1.gds
export DONT_USE_CELLS  += odax_xor3_1

# odax_csmx_1, the carry-select mux of the select m between the sums of the
# 4-bit odax_ha_1 adder and of the odax_fapn_1 ripple: its LEF and GDS
# added to the lists above, and kept out of the mapper and the resizer like
# the other odax cells.
export ADDITIONAL_LEFS += $(ODAX_ROOT)/lef/odax_csmx_1.lef
export ADDITIONAL_GDS  += $(ODAX_ROOT)/build/cells/odax_csmx_1/odax_csmx_1.gds
export DONT_USE_CELLS  += odax_csmx_1

# Fill cells only, no decap cells: the kit's decaps placed by this flow were
# reported to give Metal1 spacing (M1.b) errors in the kit DRC.  A run of
# this block with decaps, kit cells standing in for odax_ha_1, passed the
# kit DRC, so that report is not reproduced here.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Floorplan (microns): the specification's, with how it was sized.  The
# platform's power ring needs CORE_MARGIN 17.5 and a core of about 54 um or
# more on each side.
export DIE_AREA      = 0 0 125 125
export CORE_AREA     = 20.16 22.68 105.12 105.84
export PLACE_DENSITY = 0.60

# RC: the platform's one RC set, setRC.tcl for estimates during the flow and
# its RCX_RULES for OpenRCX, which writes the routed SPEF (6_final.spef).

export TNS_END_PERCENT = 100

# Clock tree: ORFS's own clock_tree_synthesis arguments (those that its
# scripts/cts.tcl gives when CTS_ARGS is unset and no CTS_* variable is set,
# as here: -sink_clustering_enable -repair_clock_nets) with
# -dont_use_dummy_load added.  In a run of this block
# without it, CTS inserted seven dummy loads (sg13g2_inv_1 clkload0..6)
# whose outputs connect to no net; OpenSTA lists such an output as a driver
# without parasitics, and the block's STA verdict accepts only drivers of a
# net with no other pin, so that run failed its STA step.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

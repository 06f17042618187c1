# OpenROAD-flow-scripts configuration of the register bank. The project's Makefile sets
# WIDEDRIVE_ROOT (the project) and BLOCK_RTL (the folder that block/make_regbank.py wrote).
export DESIGN_NAME = widedrive_regbank
export DESIGN_NICKNAME = regbank
export PLATFORM = sky130hd

export VERILOG_FILES = $(BLOCK_RTL)/widedrive_regbank.v
export SDC_FILE = $(WIDEDRIVE_ROOT)/block/constraint.sdc

# our views; the site comes before the cells that name it
BLOCK_CELLS = $(shell cat $(BLOCK_RTL)/cells.txt)
BLOCK_LEF ?= $(WIDEDRIVE_ROOT)/views/lef
export ADDITIONAL_LEFS = $(BLOCK_LEF)/widedrive_site.lef $(foreach cell,$(filter widedrive__%,$(BLOCK_CELLS)),$(BLOCK_LEF)/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(filter widedrive__%,$(BLOCK_CELLS)),$(WIDEDRIVE_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(WIDEDRIVE_ROOT)/views/lib/widedrive__tt_025C_1v80.lib
export ADDITIONAL_SITES = widedrive_dbl

# Synthesis and repair never choose our cells, so each one in the block is an instance of the RTL.
# The kit's a2111oi_0 fails Magic's licon.8a in every instance (four of four in a run of this
# block), so it is not used either.
export DONT_USE_CELLS += widedrive__* sky130_fd_sc_hd__a2111oi_0

export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.62

export PRE_FLOORPLAN_TCL = $(WIDEDRIVE_ROOT)/block/dont_touch.tcl
export POST_FLOORPLAN_TCL = $(WIDEDRIVE_ROOT)/block/dont_touch_nets.tcl
# ABC buffers the nets of our drivers; the floor plan takes those buffers out again
export REMOVE_ABC_BUFFERS = 1
export POST_TAPCELL_TCL = $(if $(BLOCK_KIT),,$(WIDEDRIVE_ROOT)/block/corner_pairs.tcl)
export PRE_CTS_TCL = $(WIDEDRIVE_ROOT)/block/skip_cts.tcl
export BLOCK_PAIRS = $(BLOCK_RTL)/pairs.tsv

export OR_SEED = 1

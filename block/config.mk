# dimrail_block flow configuration
# BLOCK_DIR and PROJECT_DIR come from the project's Makefile.

export DESIGN_NAME = dimrail_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/dimrail_block.v
export SDC_FILE = $(BLOCK_DIR)/dimrail_block.sdc

# di_ views beside the kit's
export ADDITIONAL_LEFS = $(PROJECT_DIR)/views/lef/di_iso_lo_x1.lef $(PROJECT_DIR)/views/lef/di_lsup_x1.lef \
	$(PROJECT_DIR)/views/lef/di_lsdn_x1.lef $(PROJECT_DIR)/views/lef/di_iso_latch_x1.lef \
	$(PROJECT_DIR)/views/lef/di_lsup_x2.lef $(PROJECT_DIR)/views/lef/di_lsdn_x2.lef \
	$(PROJECT_DIR)/views/lef/di_iso_hi_x1.lef
export ADDITIONAL_TYP_LIBS = $(PROJECT_DIR)/views/lib/tt/dimrail_tt.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_DIR)/views/lib/ss/dimrail_ss.lib
export ADDITIONAL_GDS = $(PROJECT_DIR)/build/gds/di_iso_lo_x1.gds $(PROJECT_DIR)/build/gds/di_lsup_x1.gds \
	$(PROJECT_DIR)/build/gds/di_lsdn_x1.gds $(PROJECT_DIR)/build/gds/di_iso_latch_x1.gds \
	$(PROJECT_DIR)/build/gds/di_lsup_x2.gds $(PROJECT_DIR)/build/gds/di_lsdn_x2.gds \
	$(PROJECT_DIR)/build/gds/di_iso_hi_x1.gds

export DIE_AREA = 0 0 130 130
export CORE_AREA = 20.16 22.68 109.92 109.62
export PLACE_DENSITY = 0.35

# Fill cells only, because the decap cells break M1.b beside other cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Keep kit buffers off the 3.3 V ports, where their thin gates would sit on VDDH; the nets
# themselves are held don't-touch in place_shifters.tcl against timing repair
export DONT_BUFFER_PORTS = 1

export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/place_shifters.tcl
export POST_PDN_TCL = $(BLOCK_DIR)/vddh.tcl

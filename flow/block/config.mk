export DESIGN_NAME = sfg_block
export PLATFORM = sfg
export PLATFORM_DIR = $(abspath $(dir $(DESIGN_CONFIG))../platform)

# Structural netlist of our own cells, so synthesis only copies it
export VERILOG_FILES = $(DESIGN_DIR)/sfg_block.v
export SYNTH_NETLIST_FILES = $(DESIGN_DIR)/sfg_block.v
export SDC_FILE = $(DESIGN_DIR)/sfg_block.sdc

# Four rows of 155 sites, with the core on the Metal1 and Metal2 grids
export DIE_AREA = 0 0 84.0 30.24
export CORE_AREA = 4.8 5.04 79.2 25.2
export POST_TAPCELL_TCL = $(DESIGN_DIR)/pin_ends.tcl
export POST_FILLCELL_TCL = $(DESIGN_DIR)/check_use.tcl

export OR_SEED = 1

# Sequencer on sky130hd

SEQ_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = elltag_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQ_ROOT)/rtl/elltag_seq.sv
export SDC_FILE = $(SEQ_ROOT)/flow/elltag_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The kit has no Liberty at 0 C or 70 C, so each corner takes the nearest library on its harder side.
# ss at -40 C and 1.44 V is slower here than ss at 100 C and 1.40 V, and ff at -40 C and 1.95 V is the fastest.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.3

NICBUF_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = nicbuf_ctrl
export DESIGN_NICKNAME = nicbuf_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(NICBUF_ROOT)/rtl/nicbuf_ctrl.sv
export SDC_FILE = $(NICBUF_ROOT)/flow/nicbuf_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both library corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# pdn stops with PDN-0185 on a smaller core
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130

# tracks on the cells' grid, which the platform's miss
export MAKE_TRACKS = $(NICBUF_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(NICBUF_ROOT)/flow/fastroute.tcl

# the kit's decaps are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ORFS design config of the divider bank.  `siloop shuttle` sets SILOOP_RUN (its build folder,
# holding the generated platform and netlist) and calls the flow with this file.
export DESIGN_NAME = divbank
export PLATFORM = siloop
export PLATFORM_DIR = $(SILOOP_RUN)/platform
export VERILOG_FILES = $(SILOOP_RUN)/divbank.v
# The netlist is structural in our cells (generated from siloop.ring); Yosys's `check -assert`
# rejects its tristate bus (it cannot read three_state from Liberty), so `siloop shuttle` checks
# it with Yosys and our Liberty itself (hierarchy -check, stat -liberty) and the flow takes it as is.
export SYNTH_NETLIST_FILES = $(SILOOP_RUN)/divbank.v
export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc
export CORE_UTILIZATION ?= 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4.0
export PLACE_DENSITY = 0.55
export SKIP_LAST_GASP = 1
export PRE_FLOORPLAN_TCL = $(dir $(DESIGN_CONFIG))keep_bus.tcl
# the block's ports are its netlist's ports; no extra port buffers
export DONT_BUFFER_PORTS = 1

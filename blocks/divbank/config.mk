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
# a fill margin round the core: our rows alone are below the global density minima (GatPoly,
# Metal1-3); the kit filler brings the die up to them there (the report gives core-only figures)
export CORE_MARGIN = 60.0
export PLACE_DENSITY = 0.55
export SKIP_LAST_GASP = 1
export PRE_FLOORPLAN_TCL = $(dir $(DESIGN_CONFIG))keep_cells.tcl
export POST_FLOORPLAN_TCL = $(dir $(DESIGN_CONFIG))release_cells.tcl
export POST_PDN_TCL = $(dir $(DESIGN_CONFIG))keep_cells.tcl
# the block's ports are its netlist's ports; no extra port buffers
export DONT_BUFFER_PORTS = 1
# two free sites beside every cell: some of our pins are reachable only from certain neighbours
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2
# no dummy clock loads: an inverter with its output left open is no part of the design, and the
# block CDL (write_cdl) must name every pin's net for the kit LVS
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

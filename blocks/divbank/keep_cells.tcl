# Instances the flow must keep as the netlist writes them (set_dont_touch), sourced before the
# floorplan and again after the PDN (release_cells.tcl frees them in between):
# - the bus drivers share one net (a tristate bus); OpenROAD's eliminate_dead_logic keeps only
#   one driver of a multi-driver net, and the resizer must not buffer between them;
# - the SEL buffers (sel_buf*): remove_buffers (floorplan, global placement) would take them out;
# - the decaps (decap*): no signal pin, so nothing reads them.
foreach inst [get_cells -quiet {bus_drv* sel_buf* decap*}] {
  set_dont_touch $inst
}
set_dont_touch [get_nets -quiet bus]

# After eliminate_dead_logic: the kept instances may be touched again, so that the PDN's
# global_connect reaches their VDD/VSS; keep_cells.tcl marks them again after the PDN.  The bus
# net itself stays dont_touch, so no buffer goes between its drivers.
foreach inst [get_cells -quiet {bus_drv* sel_buf* decap*}] {
  unset_dont_touch $inst
}

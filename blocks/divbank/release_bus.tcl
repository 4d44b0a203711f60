# After eliminate_dead_logic: the bus drivers may be touched again (global_connect must reach
# their VDD/VSS); the bus net itself stays dont_touch, so no buffer goes between its drivers.
foreach inst [get_cells -quiet bus_drv*] {
  unset_dont_touch $inst
}

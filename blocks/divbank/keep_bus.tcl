# The bus drivers share one net (a tristate bus); OpenROAD's eliminate_dead_logic keeps only one
# driver of a multi-driver net, and the resizer must not buffer between them: mark them dont_touch.
foreach inst [get_cells -quiet bus_drv*] {
  set_dont_touch $inst
}
set_dont_touch [get_nets -quiet bus]

# Before global placement (flow/config.mk, PRE_GLOBAL_PLACE_TCL): the delay
# cells and output drivers that the RTL instantiates keep their place in the
# netlist and their size. The delay cells order BOOST_EN and PRE_N against
# the address and SAE; the drivers are sized for the core's loads. (The two
# clock gates are no buffers, so buffer removal leaves them; clock tree
# synthesis must reconnect their clock pins, which a kept cell forbids.)
set kept {}
foreach pattern {u_dly_* u_drv_*} {
  foreach inst [get_cells $pattern] {
    set_dont_touch $inst
    lappend kept [get_full_name $inst]
  }
}
if { [llength $kept] != 8 } {
  error "keep.tcl: expected the RTL's 3 delay cells and 5 drivers, found [llength $kept]: $kept"
}
puts "keep.tcl: dont_touch on [lsort $kept]"

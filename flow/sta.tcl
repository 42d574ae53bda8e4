# Final timing of korva_seq after the OpenROAD flow (flow/flow.py runs it):
# the routed design (6_final.odb) and its extracted parasitics (6_final.spef,
# the flow's OpenRCX run with the platform's one set of rules), timed at
# the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with
# the constraints of flow/korva_seq.sdc (5% derate, early and late, on
# cells and nets), clocks propagated through the built tree.
# Reads RESULTS, SDC, SLOW_LIB and FAST_LIB from the environment.
# Prints "korva_sta NAME VALUE" lines, which flow/flow.py reads.

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
# The port budgets count from the built tree's mean clock arrival
# (flow/korva_seq.sdc); the parasitics are read again after its loads.
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Worst slack of every timing check: setup, recovery and clock gating
# (max); hold, removal and clock gating (min).
# In ns (the Liberty's unit); with no constrained path the value is huge,
# which flow/flow.py refuses.
foreach corner {slow fast} {
  puts "korva_sta setup_$corner [format %.4f [worst_slack -corner $corner -max]]"
  puts "korva_sta hold_$corner [format %.4f [worst_slack -corner $corner -min]]"
}

# Pins over their Liberty slew or capacitance limit, at either corner.
puts "korva_sta slew_violations [sta::max_slew_violation_count]"
puts "korva_sta cap_violations [sta::max_capacitance_violation_count]"

# Signal nets with two or more pins and no routed wire.
set open 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] != "SIGNAL" } { continue }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } { continue }
  if { [$net getWire] == "NULL" } { incr open }
}
puts "korva_sta unrouted_nets $open"

# The RTL's own kit cells, each still there with its master (flow/keep.tcl
# keeps the delay cells and drivers; the clock gates are no buffers).
set kept 0
foreach {name master} {u_cg_acc sg13g2_lgcp_1 u_cg_din sg13g2_lgcp_1
                       u_dly_boost1 sg13g2_dlygate4sd3_1 u_dly_boost2 sg13g2_dlygate4sd3_1
                       u_dly_pre_n sg13g2_dlygate4sd3_1 u_drv_pre_n sg13g2_buf_2
                       u_drv_boost sg13g2_buf_2 u_drv_wl sg13g2_buf_2 u_drv_wr sg13g2_buf_2
                       u_drv_sae sg13g2_buf_4} {
  set inst [[ord::get_db_block] findInst $name]
  if { $inst != "NULL" && [[$inst getMaster] getName] == $master } { incr kept }
}
puts "korva_sta kept_cells $kept"

# Cells other than fill cells.
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if { ![string match "*fill*" [[$inst getMaster] getName]] } { incr cells }
}
puts "korva_sta cells $cells"

# The worst paths, for the log.
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded
  report_checks -path_delay min -corner $corner -format full_clock_expanded
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

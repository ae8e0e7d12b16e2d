read_liberty $::env(CAL_LIBERTY)
read_verilog $::env(CAL_NETLIST)
link_design kusnap_cal

# the sdc picks its reference register from the extracted latencies, and a load set before the spef
# is timed wrongly, so the spef is read on both sides of the sdc
read_spef $::env(CAL_SPEF)
set ::clock_tree_built 1
read_sdc $::env(CAL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CAL_SPEF)

# a driver left out of the spef is acceptable only where its net has no load
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
# a driver whose net the spef holds but misses one pin of is counted apart: its wire is extracted
set partial_at [string first "partially unannotated" $annotation]
set partial 0
if {$partial_at >= 0} {
  set partial [llength [regexp -all -inline {\S+/\S+} [string range $annotation $partial_at end]]]
  set annotation [string range $annotation 0 $partial_at]
}
puts "partially_annotated_pins = $partial"
set missing 0
foreach name [regexp -all -inline {\S+/\S+} $annotation] {
  set net [get_nets -quiet -of_objects [get_pins -quiet $name]]
  if {$net eq ""} continue
  if {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]] || [llength [get_ports -quiet -of_objects $net]]} {
    puts "unannotated: $name"
    incr missing
  }
}
puts "unannotated_loaded_drivers = $missing"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "setup_ns = [format %.4f [worst_slack -max]]"
puts "hold_ns = [format %.4f [worst_slack -min]]"

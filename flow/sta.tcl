# The routed logic at one corner: its Liberty, the flow's final database and SPEF, and
# the project's constraints with their derate.  flow_bench.py runs it once a corner.
foreach name {BLAMS_LIB BLAMS_ODB BLAMS_SPEF BLAMS_SDC BLAMS_STA_OUT} {
  if {![info exists ::env($name)]} { error "sta.tcl: $name is not set" }
}
read_liberty $::env(BLAMS_LIB)
read_db $::env(BLAMS_ODB)
read_spef $::env(BLAMS_SPEF)
set ::clock_tree_built 1
source $::env(BLAMS_SDC)
# the SDC's set_load comes after the first read: read the parasitics again
read_spef $::env(BLAMS_SPEF)

# the constraints as the timer holds them (the bench reads the derate back from here)
write_sdc -no_timestamp $::env(BLAMS_STA_OUT).sdc
# drivers that the SPEF leaves bare may only be ones with no load (unused inputs,
# the tree's dummy loads)
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
set loaded {}
foreach line [split $annotation \n] {
  if {![regexp {^ (\S+)$} $line -> name]} continue
  if {[llength [get_ports -quiet $name]]} {
    set net [get_nets -quiet $name]
  } else {
    set net [get_nets -quiet -of_objects [get_pins $name]]
  }
  if {![llength $net]} continue
  set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
  if {[llength $loads]} { lappend loaded $name }
}
puts "Unannotated drivers with loads: [llength $loaded] $loaded"
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
if {[info exists ::env(BLAMS_POWER)]} {
  report_power -digits 6
  set block [ord::get_db_block]
  set core [$block getCoreArea]
  set dbu [$block getDbUnitsPerMicron]
  puts [format "Core area %.2f um^2" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
  report_cell_usage
}

# one clock buffer at the middle of the clock's sinks, which CTS then leaves as it is
set sinks [get_pins -of_objects [get_nets CLK] -filter "direction == input"]
set x 0
set y 0
foreach pin $sinks {
  lassign [[sta::sta_to_db_inst [$pin instance]] getLocation] sink_x sink_y
  set x [expr {$x + $sink_x}]
  set y [expr {$y + $sink_y}]
}
set microns [expr {double([[ord::get_db_tech] getDbUnitsPerMicron]) * [llength $sinks]}]
insert_buffer -buffer_cell $::env(DINQA_CLOCK_ROOT) -net CLK -buffer_name clock_root -net_name clock \
  -location [list [expr {$x / $microns}] [expr {$y / $microns}]]

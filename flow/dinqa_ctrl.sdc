current_design dinqa_ctrl

create_clock -name CLK -period 20 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# port groups
set sar_latches [get_cells -of_objects [get_fanout -from [get_ports DEC] -endpoints_only -flat]]
set held {}
foreach pin [get_fanout -from [get_pins -of_objects $sar_latches -filter "direction == output"] -endpoints_only -flat] {
  lappend held [get_full_name $pin]
}
set user_inputs {}
foreach port [all_inputs] {
  if {[get_name $port] ni {CLK DEC}} { lappend user_inputs $port }
}
set results [get_ports {CODE[*] COUNT[*]}]
set user_outputs [get_ports {CODE[*] COUNT[*] DONE BUSY}]
set user_names [lmap port $user_outputs {get_name $port}]
set dac_drives {}
set controls {}
foreach port [all_outputs] {
  set name [get_name $port]
  if {$name in $user_names} continue
  if {$name in $held} { lappend dac_drives $port } else { lappend controls $port }
}

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# the user's logic, on the same clock
set_input_delay {*}$outside -max 4 $user_inputs
set_input_delay {*}$outside -min 0 $user_inputs
set_output_delay {*}$outside -max 4 $user_outputs
set_output_delay {*}$outside -min 0 $user_outputs

# DEC moves no earlier than CLKC rises and at most 8 ns after, the comparator's resolution row.
# It is given from CLKC's fall, half a period before, because OpenSTA would time a delay from
# CLKC's rise against the SAR latch's next opening and never against the edge that closes it.
set_input_delay -clock CLK -clock_fall -reference_pin [get_ports CLKC] -max 18 [get_ports DEC]
set_input_delay -clock CLK -clock_fall -reference_pin [get_ports CLKC] -min 10 [get_ports DEC]

# The column's controls change at both edges and each must settle within 5 ns, so the analog
# blocks have the other half of every half period. They get no hold check, because no register
# takes them. Their order against each other is measured in the sweep and writes benches.
set_output_delay {*}$outside -max 5 $controls
set_output_delay {*}$outside -clock_fall -add_delay -max 5 $controls

# The DAC drives change at rising edges and must settle before the comparator fires at the
# falling one. While a SAR latch is open its trial bit holds its drive high, so what the latch
# holds reaches the drive by the next firing.
set_output_delay {*}$outside -clock_fall -max 5 $dac_drives

# CODE and COUNT are read with DONE, a cycle after the last SAR latch closes
set_multicycle_path -setup 2 -to $results
set_multicycle_path -hold 1 -to $results

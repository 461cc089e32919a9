current_design bist

# CLOCK
set period 200.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]

# PORT GROUPS
set macro_outputs [get_ports {ram_ce ram_we ram_a[*] ram_d[*]}]
set macro_inputs  [get_ports {ram_q[*]}]
set macro_names {}
foreach port [concat $macro_outputs $macro_inputs] {
  lappend macro_names [get_full_name $port]
}
set tester_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[lsearch -exact $macro_names [get_full_name $port]] < 0} {
    lappend tester_inputs $port
  }
}
set tester_outputs {}
foreach port [all_outputs] {
  if {[lsearch -exact $macro_names [get_full_name $port]] < 0} {
    lappend tester_outputs $port
  }
}

# MACRO PINS
# The macro samples CE, WE, A and D at the CLK rise with 0 ns hold, WE, A and D with 40 ns
# setup and CE with 100 ns.
set_output_delay -clock clk -max 40.0 $macro_outputs
set_output_delay -clock clk -min 0.0 $macro_outputs
set_output_delay -clock clk -max 100.0 [get_ports ram_ce]

# Q settles up to about 50 ns after the CLK rise and changes no earlier than that rise.
# ram_q is taken at the fall, so the setup check has 50 ns left and the hold check a half period.
set_input_delay -clock clk -max 50.0 $macro_inputs
set_input_delay -clock clk -min 0.0 $macro_inputs

# TESTER PINS
set_input_delay -clock clk [expr {0.2 * $period}] $tester_inputs
set_output_delay -clock clk [expr {0.2 * $period}] $tester_outputs

# PORT ELECTRICAL
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

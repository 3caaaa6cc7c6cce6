source /opt/signoff/sdc.tcl

set period 4000
set io_budget [expr {0.3 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 40 [get_clocks clk]
set_clock_uncertainty -hold 10 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port groups
set sampled [get_ports {ring[*] pre_early[*] pre_late[*] cnt_early[*] cnt_late[*]}]
set sampled_names [lmap port $sampled {get_full_name $port}]
set local_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_full_name $port] ni $sampled_names} {
    lappend local_inputs $port
  }
}

# sampled bits are timed from the clock port and not from the mean register arrival,
# because the sampling flops take the reference ahead of this block's tree
set_input_delay -clock clk -max $io_budget $sampled
set_input_delay -clock clk -min 0 $sampled

# neighbours on the same tree
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $io_budget $local_inputs
set_input_delay {*}$outside -min 0 $local_inputs
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

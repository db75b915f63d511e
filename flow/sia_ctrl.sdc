# sia_ctrl constraints (asap7 units: ps and fF)
current_design sia_ctrl

# clocks
# clk is the 500 MHz reference divided by two.
create_clock -name clk -period 4000 [get_ports clk]

# cnt_clk is the ring divided by 16. The line bench puts code 0 at 8.37 GHz at ff (range_high),
# 523 MHz after the prescaler, so we time it at 1.9 ns.
create_clock -name cnt_clk -period 1900 [get_ports cnt_clk]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks cnt_clk]

# synchronisers
# The first flop of each chain takes an asynchronous signal, so its input is never timed, even
# where the two clocks would otherwise be related.
proc first_stages {pattern} {
  set flops [get_cells $pattern]
  if {[llength $flops] == 0} {
    error "no synchroniser flop matches $pattern"
  }
  return $flops
}
set first_flops {}
foreach chain {far_sync_q busy_sync_q watchdog_sync_q stall_sync_q window_sync_q heartbeat_sync_q
               arm_sync_q clear_sync_q slow_beat_sync_q stall_clear_sync_q} {
  set first_flops [concat $first_flops [first_stages "${chain}?0?*"]]
}
set_false_path -to $first_flops

# rst_n is asserted asynchronously and released through the two reset chains
set_false_path -from [get_ports rst_n]

# ports
# The analog core meets every port through a kit BUFx2 (BUFx2_ASAP7_75t_L). From its Liberty at
# 20 ps input slew and 5.76 fF load, the slower edge takes 36 ps at SS and the faster 19 ps at FF.
set buffer_max 36
set buffer_min 19
set data_inputs [list addr* wdata* wen]
set core_outputs [all_outputs]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y -input_transition_rise 20 -input_transition_fall 20 [concat [get_ports $data_inputs] [get_ports far] [get_ports rst_n]]
set_load 0.6 $core_outputs

set_input_delay -max $buffer_max -clock clk [get_ports $data_inputs]
set_input_delay -min $buffer_min -clock clk [get_ports $data_inputs]
set_output_delay -max $buffer_max -clock clk $core_outputs
set_output_delay -min $buffer_min -clock clk $core_outputs

# far comes from the detector, unrelated to clk, and goes to its synchroniser alone
set_false_path -from [get_ports far]

# 5% on-chip variation at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

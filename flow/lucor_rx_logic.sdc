# CLOCKS
# The demux divides the 800 MHz interpolator clock by four
create_clock -name clk200 -period 5.0 [get_ports clk200]

# lucor_deser divides clk200 by two in a register that drives clock pins and the port alone
set divider {u_deser.clk100_o$_DFF_PN0_/Q}
create_generated_clock -name clk100 -source [get_ports clk200] -divide_by 2 [get_pins $divider]

# The host sees clk100 at the port, so its ports are timed against this forwarded copy
create_generated_clock -name clk100_host -source [get_pins $divider] -master_clock clk100 -divide_by 1 \
  [get_ports clk100]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DEMUX BYTES
# Launched on clk200 falling. The window is demux_timing's loaded output delay, out_delay_min_ps at
# ff_cold (209.9 ps) and out_delay_max_ps at ss_hot (371.0 ps), rounded outward to 10 ps.
set_input_delay -clock clk200 -clock_fall -min 0.20 [get_ports {data[*] data_m[*] err[*] edge[*]}]
set_input_delay -clock clk200 -clock_fall -max 0.38 [get_ports {data[*] data_m[*] err[*] edge[*]}]

# The pair registers load on the clk200 edge that lowers clk100, half a clk100 period from either
# rising edge of clk100 that reads them. Hold is therefore checked one clk200 period earlier.
set_multicycle_path -hold 1 -from [get_clocks clk200] -to [get_clocks clk100]

# HOST PORTS
# Host budgets, chosen here: the host takes 4.0 ns of the 10 ns period (40 %) on each side, for its
# clock-to-output and wiring on our inputs and for wiring and setup on our outputs. It holds its
# outputs for 0.5 ns after the clk100 edge at the port and needs ours held as long.
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set host_outputs [get_ports {word[*] word_valid locked trained fail reg_rdata[*]}]
set_input_delay -clock clk100_host -max 4.0 $host_inputs
set_input_delay -clock clk100_host -min 0.5 $host_inputs
set_output_delay -clock clk100_host -max 4.0 $host_outputs
set_output_delay -clock clk100_host -min -0.5 $host_outputs

# LANE OUTPUTS
# The interpolators retime the Gray code on their own 800 MHz clock, and the mode bits and th_dac's
# codes set DC levels, so none of these has a hold check. Each code must leave room in the 10 ns
# cycle that launched it for 3.0 ns of routing to the interpolators at ss_hot (design review, S1)
# and one 1.25 ns retiming period: 10 - 3.0 - 1.25 = 5.75 ns. th_dac's codes take the same bound.
set lane_outputs [get_ports {code[*] long shunt lin run h1_sign h1_code[*] t_code[*]}]
set_max_delay 5.75 -to $lane_outputs

# ASYNCHRONOUS INPUTS
# run is wake AND two registers through one gate. The wake budget (architecture, Budgets) counts
# the loop's 60 ns settle from run and takes run to follow wake through that gate, so 2 ns bounds
# the gate and its wiring.
set_max_delay 2.0 -from [get_ports wake] -to [get_ports run]

# wake, sat and rstb reach no register but their synchronisers' first stages (rstb also the second,
# through its asynchronous clear).
#
# wake also clears both stages of u_wake_run as it falls, however briefly. That synchroniser is
# built as the reset synchronisers are. When wake releases it, the second stage's D is still low,
# so only the first stage can go metastable. The second stage then releases the run-wait count and
# run_waited on clk100, which is timed as recovery and removal like the resets. The clear reaches
# run through run_waited only after the gate above has taken run low, so the 2 ns is set for the
# gate alone, and OpenSTA doesn't follow clear arcs by default.
set_false_path -from [get_ports {wake sat rstb}] -to [all_registers]

# DERATE
# 5 % early and late on cells and nets, which the specification sets for the flow's slack
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# lamcaldac controller constraints

current_design lamcaldac_ctrl

set period 100.0
create_clock -name clk -period $period [get_ports clk]

# Propagate the clock once the flow has built the tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs clocked on the rising edge
set clocked_inputs [get_ports {code[*] cal_en cmp}]
set_input_delay -clock clk -max 20.0 $clocked_inputs
set_input_delay -clock clk -min 0.0 $clocked_inputs

# pd and rst_n are asynchronous and enter only synchronisers, so they keep a
# setup bound of one clock and no hold check
set asynchronous_inputs [get_ports {pd rst_n}]
set_input_delay -clock clk 0.0 $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Steer outputs
# The steer latches pass these at the falling edge and close up to 1.3 ns
# after the rising edge, so they must settle within half a clock and change
# no earlier than 2 ns after the rising edge at the clk pin. The negative
# minimum delay is what makes hold check the 2 ns.
set steer_outputs [get_ports {d[*] w[*] t1[*] t2[*] b[*]}]
set_output_delay -clock clk -max [expr {$period / 2}] $steer_outputs
set_output_delay -clock clk -min -2.0 $steer_outputs

# SAR and power-down outputs
set other_outputs [get_ports {fine[*] sar_rst strobe pd_a pass_done}]
set_output_delay -clock clk -max 20.0 $other_outputs
set_output_delay -clock clk -min 0.0 $other_outputs

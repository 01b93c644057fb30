# sram_ctrl constraints, 100 MHz
set period 10.0
create_clock -name clk -period $period [get_ports clk]

# The clock is propagated once the tree is built. The post-CTS hook sets
# clock_tree_built before it reads this file again.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# On-chip variation, 5% early and late on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The core drives every input from a buffer, the clock from a tree leaf.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# Each output drives one transistor buffer in the macro (at most 1.5 um of
# gate, about 3 fF) over up to 30 um of wire at 0.2 fF/um.
set_load 0.010 [all_outputs]

# Inputs from the core's flops
# Addresses, data and enables leave core flops on the same edge, possibly
# through a mux, so we give the core 60% of the period. The earliest change is
# a fast core flop's clock to output with no logic after it.
set core_inputs [get_ports {ce we addr[*] din[*] rst_n}]
set_input_delay -clock clk -max 6.0 $core_inputs
set_input_delay -clock clk -min 0.2 $core_inputs

# cycle_done from the macro's transistors
# It rises when an access ends and falls about 1 ns later. At ss, 100 C the
# write ends about 4 ns after the edge, so it has fallen within 7 ns. It never
# moves before launch has risen and the replica has fired, 0.5 ns after the
# edge at ff. The fall releases the launch flop's clear, which the recovery and
# removal checks time against these figures.
set_input_delay -clock clk -max 7.0 [get_ports cycle_done]
set_input_delay -clock clk -min 0.5 [get_ports cycle_done]

# Outputs to the macro's transistor buffers
# The 4 ns read access counts from the clock pin and the transistors take
# about 3 ns of it at ss, so every output must settle within 1 ns of the edge.
# Nothing in the macro samples them, so they carry no hold requirement.
set_output_delay -clock clk -max [expr {$period - 1.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# The clear of launch is asynchronous. cycle_done or rst_n low drop launch at
# once and the macro takes that fall as it comes, so the path through the
# flop's reset pin to the launch port has no clock edge to meet.
set_false_path -from [get_ports {cycle_done rst_n}] -to [get_ports launch]

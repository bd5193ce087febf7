# puck_logic timing: 3.5 MHz converter clock
current_design puck_logic

set clk_period 285.7
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Comparator decisions settle within 20 ns of the rising edge; clkgen and the host
# take the outputs within the cycle.
set data_inputs [list [get_ports dh] [get_ports dl]]
set_input_delay -clock clk -max 20.0 $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs

# Reset is released away from the clock edges.
set_input_delay -clock clk -max 20.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

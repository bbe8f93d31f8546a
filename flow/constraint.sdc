current_design sq_bist

set period 20.0
set port_share 0.2

create_clock -name clk -period $period [get_ports clk]

# PORTS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
# Input of sg13g2_buf_1, 2.45 fF at the fast corner, rounded up
set_load 0.0025 [all_outputs]

set_input_delay -max [expr {$period * $port_share}] -clock clk $inputs
set_output_delay -max [expr {$period * $port_share}] -clock clk [all_outputs]
# Inputs change no sooner than 1 ns after the edge, as the macro's DOUT does
# at the fast corner.
set_input_delay -min 1.0 -clock clk $inputs
set_output_delay -min 0.0 -clock clk [all_outputs]

# DESIGN RULES
set_max_fanout 8 [current_design]

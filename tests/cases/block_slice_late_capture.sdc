create_clock -name clk -period 2.5 [get_ports clk]
set_propagated_clock [all_clocks]

set_input_transition 0.08 [get_ports clk]
set_driving_cell -lib_cell STA_X_X_IN1_X2 -pin Y [get_ports {rn din}]
set_input_delay 0.5 -clock clk [get_ports {rn din}]
set_output_delay 0.5 -clock clk [get_ports dout]
set_load 0.012 [get_ports dout]

# LATE CAPTURE CLOCK
# An assigned delay replaces the wire's own, which is nothing here, because the clock port has a
# ramp and no driving cell and the netlist has no parasitics.
set_assigned_delay -net -from [get_ports clk] -to [get_pins capture_0/CLK] 0.1

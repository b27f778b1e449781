current_design trsw_ctrl

# The logic has no clock. A virtual clock bounds every input-to-output path, and 10 ns is well
# inside the shortest boost window of 13 ns.
set clk_name virtual_clock
set clk_period 10.0
set clk_io_pct 0.2

create_clock -name $clk_name -period $clk_period

set_input_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_inputs]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# control pins through 100 ohm and a pad (the PDK's input pad cell, 0.22 pF)
set control_inputs [get_ports {mode rst_n speed}]
set_drive 0.1 $control_inputs
set_load 0.22 $control_inputs

# the timers' sense cells
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports boost_high]
set_driving_cell -lib_cell sg13g2_dlygate4sd3_1 -pin X [get_ports kick_high]

# a shifter input is an inv_1 and a 12 um hv gate (19 fF in ngspice), the chargers' enables an
# einvn_8 and an einvn_4, and kick the bias generator's 4 um hv gate with its wire
set_load 0.025 [get_ports {tx_on rx_on boost}]
set_load 0.018 [get_ports boost_charge_n]
set_load 0.011 [get_ports kick_charge_n]
set_load 0.018 [get_ports kick]

# The shifters' pull-downs need edges well under the 0.3 ns (10 to 90%) that the control block bench
# allows, and Liberty slews here are 20 to 80%. The resizer repairs a design limit, not one on a port.
set_max_transition 0.15 [current_design]

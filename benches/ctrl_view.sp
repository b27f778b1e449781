* event-driven view of trsw_ctrl, gate for gate as rtl/trsw_ctrl.sv, with the delays and edges of the flow's
* netlist in the macro from benches/ctrl_view_delays.sp
* The model cards stay at the top level, because the delays follow temper, which numparam cannot pass into
* a subcircuit. ctrl_point is the corner whose delays were taken, or 0 where none were measured.
bctrl_point ctrl_point 0 v={ctrl_point}
rctrl_point ctrl_point 0 1meg

* XSPICE gates default to 1 ns, so every gate that stands for no cell of its own gets 1 ps
.model ctrl_input adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p)
.model ctrl_gate_and d_and(rise_delay=1p fall_delay=1p)
.model ctrl_gate_or d_or(rise_delay=1p fall_delay=1p)
.model ctrl_gate_xor d_xor(rise_delay=1p fall_delay=1p)
.model ctrl_tx_chain d_buffer(rise_delay={ctrl_tx_late_rise} fall_delay={ctrl_tx_late_fall})
.model ctrl_rx_chain d_buffer(rise_delay={ctrl_rx_late_rise} fall_delay={ctrl_rx_late_fall})
.model ctrl_tx_out d_buffer(rise_delay={ctrl_tx_rise} fall_delay={ctrl_tx_fall})
.model ctrl_rx_out d_buffer(rise_delay={ctrl_rx_rise} fall_delay={ctrl_rx_fall})
.model ctrl_boost_charge_out d_inverter(rise_delay={ctrl_boost_charge_rise} fall_delay={ctrl_boost_charge_fall})
.model ctrl_kick_charge_out d_inverter(rise_delay={ctrl_kick_charge_rise} fall_delay={ctrl_kick_charge_fall})
.model ctrl_boost_out d_and(rise_delay={ctrl_boost_rise} fall_delay={ctrl_boost_fall})
.model ctrl_kick_out d_or(rise_delay={ctrl_kick_rise} fall_delay={ctrl_kick_fall})
.model ctrl_tx_dac dac_bridge(out_low=0 out_high={vddl} t_rise={ctrl_tx_rise_edge} t_fall={ctrl_tx_fall_edge})
.model ctrl_rx_dac dac_bridge(out_low=0 out_high={vddl} t_rise={ctrl_rx_rise_edge} t_fall={ctrl_rx_fall_edge})
.model ctrl_boost_charge_dac dac_bridge(out_low=0 out_high={vddl} t_rise={ctrl_boost_charge_rise_edge}
+ t_fall={ctrl_boost_charge_fall_edge})
.model ctrl_kick_charge_dac dac_bridge(out_low=0 out_high={vddl} t_rise={ctrl_kick_charge_rise_edge}
+ t_fall={ctrl_kick_charge_fall_edge})
.model ctrl_boost_dac dac_bridge(out_low=0 out_high={vddl} t_rise={ctrl_boost_rise_edge} t_fall={ctrl_boost_fall_edge})
.model ctrl_kick_dac dac_bridge(out_low=0 out_high={vddl} t_rise={ctrl_kick_rise_edge} t_fall={ctrl_kick_fall_edge})

.subckt trsw_ctrl_view boost boost_charge_n boost_high kick kick_charge_n kick_high mode rst_n rx_on speed tx_on vddl vss

ain [mode rst_n speed boost_high kick_high] [mode_d rst_d speed_d boost_high_d kick_high_d] ctrl_input

* decode
atx [rst_d mode_d] tx_d ctrl_gate_and
arx [rst_d ~mode_d] rx_d ctrl_gate_and

* change detect
atx_late tx_d tx_late ctrl_tx_chain
arx_late rx_d rx_late ctrl_rx_chain
atx_change [tx_d tx_late] tx_change ctrl_gate_xor
arx_change [rx_d rx_late] rx_change ctrl_gate_xor
afire [tx_change rx_change] fire ctrl_gate_or
awindow [fire boost_high_d] window ctrl_gate_or

* outputs
atx_out tx_d tx_out ctrl_tx_out
arx_out rx_d rx_out ctrl_rx_out
aboost_charge fire boost_charge_out ctrl_boost_charge_out
akick_charge window kick_charge_out ctrl_kick_charge_out
aboost_out [speed_d window] boost_out ctrl_boost_out
akick_out [kick_high_d window] kick_out ctrl_kick_out
atx_dac [tx_out] [tx_on] ctrl_tx_dac
arx_dac [rx_out] [rx_on] ctrl_rx_dac
aboost_charge_dac [boost_charge_out] [boost_charge_n] ctrl_boost_charge_dac
akick_charge_dac [kick_charge_out] [kick_charge_n] ctrl_kick_charge_dac
aboost_dac [boost_out] [boost] ctrl_boost_dac
akick_dac [kick_out] [kick] ctrl_kick_dac
.ends trsw_ctrl_view

.subckt trsw_top_view ant tx rx mode speed rst_n vdd vddl vss
xctrl boost boost_charge_n boost_high kick kick_charge_n kick_high mode rst_n rx_on speed tx_on vddl vss trsw_ctrl_view
xboost boost_charge_n kick_charge_n boost_high kick_high vddl vss trsw_boost
xcore ant tx rx tx_on rx_on boost kick vdd vddl vss trsw_core
.ends trsw_top_view

* trsw_boost

.subckt trsw_boost tx_on rx_on speed boost kick vddl vss

* change detect
x_tx_delay1 tx_delay1 tx_on vddl vss sg13g2_dlygate4sd3_1
x_tx_delay2 tx_delay2 tx_delay1 vddl vss sg13g2_dlygate4sd3_1
x_tx_delay3 tx_delay3 tx_delay2 vddl vss sg13g2_dlygate4sd3_1
x_tx_delay4 tx_delay4 tx_delay3 vddl vss sg13g2_dlygate4sd3_1
x_tx_delay5 tx_delay5 tx_delay4 vddl vss sg13g2_dlygate4sd3_1
x_tx_delay6 tx_late tx_delay5 vddl vss sg13g2_dlygate4sd3_1
x_rx_delay1 rx_delay1 rx_on vddl vss sg13g2_dlygate4sd3_1
x_rx_delay2 rx_delay2 rx_delay1 vddl vss sg13g2_dlygate4sd3_1
x_rx_delay3 rx_delay3 rx_delay2 vddl vss sg13g2_dlygate4sd3_1
x_rx_delay4 rx_delay4 rx_delay3 vddl vss sg13g2_dlygate4sd3_1
x_rx_delay5 rx_delay5 rx_delay4 vddl vss sg13g2_dlygate4sd3_1
x_rx_delay6 rx_late rx_delay5 vddl vss sg13g2_dlygate4sd3_1
x_tx_same tx_same tx_on tx_late vddl vss sg13g2_xnor2_1
x_rx_same rx_same rx_on rx_late vddl vss sg13g2_xnor2_1
x_fire fire tx_same rx_same vddl vss sg13g2_nand2_1
x_fire_n fire_n fire vddl vss sg13g2_inv_4

* boost timer
* the reset pulse (six delay cells, about 2 ns) must empty the timing capacitors, so the drivers are sized to do it within 1 ns
x_boost_reset boost_rc vddl fire_n vddl vss sg13g2_einvn_8
x_boost_resistor vddl boost_rc vss rppd w=0.5u l=250u
x_boost_capacitor boost_rc vss cap_cmim w=18.3u l=18.3u
x_boost_sense boost_sense boost_rc vddl vss sg13g2_dlygate4sd3_1
x_boost_clear boost_clear_n boost_sense fire_n vddl vss sg13g2_nand2_1
x_boost_set boost_hold fire_n boost_hold_n vddl vss sg13g2_nand2_1
x_boost_latch boost_hold_n boost_clear_n boost_hold vddl vss sg13g2_nand2_1
x_boost_out boost boost_hold speed vddl vss sg13g2_and2_2

* kick timer
x_kick_reset1 kick_rc vddl fire_n vddl vss sg13g2_einvn_8
x_kick_reset2 kick_rc vddl fire_n vddl vss sg13g2_einvn_8
x_kick_reset3 kick_rc vddl fire_n vddl vss sg13g2_einvn_8
x_kick_resistor vddl kick_rc vss rppd w=0.5u l=980u
x_kick_capacitor kick_rc vss cap_cmim w=44.7u l=44.7u
x_kick_sense kick_sense kick_rc vddl vss sg13g2_dlygate4sd3_1
x_kick_clear kick_clear_n kick_sense fire_n vddl vss sg13g2_nand2_1
x_kick_set kick_hold fire_n kick_hold_n vddl vss sg13g2_nand2_1
x_kick_latch kick_hold_n kick_clear_n kick_hold vddl vss sg13g2_nand2_1
x_kick_out kick kick_hold vddl vss sg13g2_buf_2

.ends trsw_boost

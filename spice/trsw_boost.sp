* trsw_boost
.subckt trsw_boost tx_on rx_on speed boost kick vddl vss

* change detect
* five delay cells (1.5 to 2.7 ns over corners) keep the change pulse on until the boost timer is full and sensed
xtx_delay1 tx_delay1 tx_on vddl vss sg13g2_dlygate4sd3_1
xtx_delay2 tx_delay2 tx_delay1 vddl vss sg13g2_dlygate4sd3_1
xtx_delay3 tx_delay3 tx_delay2 vddl vss sg13g2_dlygate4sd3_1
xtx_delay4 tx_delay4 tx_delay3 vddl vss sg13g2_dlygate4sd3_1
xtx_delay5 tx_late tx_delay4 vddl vss sg13g2_dlygate4sd3_1
xrx_delay1 rx_delay1 rx_on vddl vss sg13g2_dlygate4sd3_1
xrx_delay2 rx_delay2 rx_delay1 vddl vss sg13g2_dlygate4sd3_1
xrx_delay3 rx_delay3 rx_delay2 vddl vss sg13g2_dlygate4sd3_1
xrx_delay4 rx_delay4 rx_delay3 vddl vss sg13g2_dlygate4sd3_1
xrx_delay5 rx_late rx_delay4 vddl vss sg13g2_dlygate4sd3_1
xtx_same tx_same tx_on tx_late vddl vss sg13g2_xnor2_1
xrx_same rx_same rx_on rx_late vddl vss sg13g2_xnor2_1
* x2, drives the hold gate and the enable inverter
xfire fire tx_same rx_same vddl vss sg13g2_nand2_2
* x2, drives the enable of the x8 charger
xfire_n fire_n fire vddl vss sg13g2_inv_2

* boost timer
* The capacitor is charged during the change pulse and decays through the resistor, so it rests
* at vss with no current and powers up empty. Tau is about 18 ns (41 kohm, 0.45 pF), for a window
* of 13 to 21 ns over the corners. The open bypasses load the path by 1.6 to 2.5 dB, so the window
* closes as soon as the boosted arm has recharged.
* largest tri-state cell, fills 0.45 pF within the pulse at ss -40 C
xboost_charge boost_rc vss fire_n vddl vss sg13g2_einvn_8
xboost_resistor boost_rc vss vss rppd w=0.5u l=80u
xboost_capacitor boost_rc vss cap_cmim w=17.3u l=17.3u
* two fast stages, so the hold gate sees the full timer before the pulse ends
xboost_sense boost_high boost_rc vddl vss sg13g2_buf_1
xboost_hold hold_n fire boost_high vddl vss sg13g2_nor2_1
* x2 for the shifter input (inv_1 and a 12 um hv gate)
xboost_out boost hold_n speed vddl vss sg13g2_nor2b_2

* kick timer
* charged for the whole boost window, tau about 2.5 us (810 kohm, 3.0 pF)
* x4 fills 3 pF well inside the shortest window
xkick_charge kick_rc vss hold_n vddl vss sg13g2_einvn_4
xkick_resistor kick_rc vss vss rppd w=0.5u l=1580u
xkick_capacitor kick_rc vss cap_cmim w=45u l=45u
* small input stage and long inner channels keep the crowbar current low on the slow decay
xkick_sense kick_high kick_rc vddl vss sg13g2_dlygate4sd3_1
* x2 for the bias generator's 2 um hv gate and its wire
xkick_out kick kick_high hold_n vddl vss sg13g2_nand2b_2

.ends trsw_boost

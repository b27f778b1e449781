* trsw_boost
.subckt trsw_boost boost_charge_n kick_charge_n boost_high kick_high vddl vss

* boost timer
* The capacitor is charged during the change pulse and decays through the resistor, so it rests
* at vss with no current and powers up empty. Tau is about 18 ns (41 kohm, 0.45 pF), for a window
* of 13 to 21 ns over the corners. The open bypasses load the path by 1.6 to 2.5 dB, so the window
* closes as soon as the boosted arm has recharged.
* largest tri-state cell, fills 0.45 pF within the pulse at ss -40 C
xboost_charge boost_rc vss boost_charge_n vddl vss sg13g2_einvn_8
xboost_resistor boost_rc vss vss rppd w=0.5u l=80u
xboost_capacitor boost_rc vss cap_cmim w=17.3u l=17.3u
* fast sense, so the window gate in trsw_ctrl sees the full timer before the pulse ends
xboost_sense boost_high boost_rc vddl vss sg13g2_buf_1

* kick timer
* charged for the whole boost window, tau about 2.5 us (810 kohm, 3.0 pF)
* x4 fills 3 pF well inside the shortest window
xkick_charge kick_rc vss kick_charge_n vddl vss sg13g2_einvn_4
xkick_resistor kick_rc vss vss rppd w=0.5u l=1580u
xkick_capacitor kick_rc vss cap_cmim w=45u l=45u
* small input stage and long inner channels keep the crowbar current low on the slow decay
xkick_sense kick_high kick_rc vddl vss sg13g2_dlygate4sd3_1

.ends trsw_boost

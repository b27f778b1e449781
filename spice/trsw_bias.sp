* trsw_bias
.subckt trsw_bias vdd vhalf kick vss

* reference divider, 1.9 uA and 440 kohm at mid
xdiv_top1 vdd div_a vss rhigh w=0.5u l=150u
xdiv_top2 div_a mid vss rhigh w=0.5u l=150u
xdiv_bot1 mid div_b vss rhigh w=0.5u l=150u
xdiv_bot2 div_b vss vss rhigh w=0.5u l=150u
* 1 pF keeps mid at a 0.4 us time constant
xdecap_mid mid vss cap_cmim w=26u l=26u

* level-shift chain, 0.25 uA through 1 um diodes (weak inversion)
* The chain current enters mid from above and leaves below, so any imbalance moves mid through
* the divider. The bottom segments are shorter than the top ones to place vhalf at vdd/2,
* which also cancels the followers' own offset of about +10 mV.
xchain_top1 vdd chain_t1 vss rhigh w=0.5u l=150u
xchain_top2 chain_t1 chain_t2 vss rhigh w=0.5u l=150u
xchain_top3 chain_t2 chain_t3 vss rhigh w=0.5u l=150u
xchain_top4 chain_t3 chain_t4 vss rhigh w=0.5u l=150u
xchain_top5 chain_t4 chain_t5 vss rhigh w=0.5u l=150u
xchain_top6 chain_t5 chain_t6 vss rhigh w=0.5u l=150u
xchain_top7 chain_t6 gate_n vss rhigh w=0.5u l=150u
xshift_n gate_n gate_n mid vss sg13_hv_nmos w=1u l=0.45u
xshift_p gate_p gate_p mid mid sg13_hv_pmos w=1u l=0.45u
xchain_bot1 gate_p chain_b1 vss rhigh w=0.5u l=138u
xchain_bot2 chain_b1 chain_b2 vss rhigh w=0.5u l=138u
xchain_bot3 chain_b2 chain_b3 vss rhigh w=0.5u l=138u
xchain_bot4 chain_b3 chain_b4 vss rhigh w=0.5u l=138u
xchain_bot5 chain_b4 chain_b5 vss rhigh w=0.5u l=138u
xchain_bot6 chain_b5 chain_b6 vss rhigh w=0.5u l=138u
xchain_bot7 chain_b6 chain_b7 vss rhigh w=0.5u l=138u
xchain_bot8 chain_b7 chain_b8 vss rhigh w=0.5u l=138u
xchain_bot9 chain_b8 vss vss rhigh w=0.5u l=138u

* gate decoupling, 19 pF each
* Several times the kick followers' gate capacitance, to hold the gates while vhalf jumps.
* Any lasting gate step drives its diode and drags mid for microseconds. gate_n returns to vdd and gate_p to vss so that each starts up on the
* side its diode clamps.
xdecap_gn1 gate_n vdd cap_cmim w=80u l=80u
xdecap_gn2 gate_n vdd cap_cmim w=80u l=80u
xdecap_gp1 gate_p vss cap_cmim w=80u l=80u
xdecap_gp2 gate_p vss cap_cmim w=80u l=80u

* holding followers, 4 times the diodes (1.3 uA)
xhold_n vdd gate_n vhalf vss sg13_hv_nmos w=1u l=0.45u m=4
xhold_p vss gate_p vhalf vhalf sg13_hv_pmos w=1u l=0.45u m=4

* kick followers, 4000 times the diodes (1.3 mA while kicked)
* They share the holders' gates and are switched in their drains, so the gates never slew and
* nothing flows while kick is low. Wide devices stay near weak inversion for the most sink
* current per millivolt of vhalf error.
xsource source_d gate_n vhalf vss sg13_hv_nmos w=1u l=0.45u m=4000
xsink sink_d gate_p vhalf vhalf sg13_hv_pmos w=1u l=0.45u m=4000

* drain switches, about 0.2 V at a 10 mA sink peak
xswitch_top source_d kick_n vdd vdd sg13_hv_pmos w=10u l=0.45u m=20
xswitch_bot sink_d kick_p vss vss sg13_hv_nmos w=10u l=0.45u m=10

* switching charge cancellation
* The drain steps couple into the gates through the followers' gate-drain capacitance. The
* two small capacitors put the opposite step on each gate from the switch drive. The floating
* drains return their charge to vhalf when kick ends, and 1.5 pF on sink_d makes the two
* drains' charges equal and opposite.
xcancel_n gate_n kick_n cap_cmim w=22.5u l=22.5u
xcancel_p gate_p kick_p cap_cmim w=15u l=15u
xbalance sink_d vss cap_cmim w=32u l=32u

* kick input, 10 uA load only while kicked, 4 um pull-down for a 1.08 V gate
xkick_in kick_b kick vss vss sg13_hv_nmos w=4u l=0.45u
xkick_load vdd kick_b vss rhigh w=0.5u l=110u

* switch drivers, about 1 ns edges
* kick_n falls one stage before kick_p rises, and rises one stage before it falls, so the
* source side starts first and stops first.
xkick_a_p kick_a kick_b vdd vdd sg13_hv_pmos w=8u l=0.45u
xkick_a_n kick_a kick_b vss vss sg13_hv_nmos w=4u l=0.45u
xkick_n_p kick_n kick_a vdd vdd sg13_hv_pmos w=10u l=0.45u m=2
xkick_n_n kick_n kick_a vss vss sg13_hv_nmos w=10u l=0.45u
xkick_p_p kick_p kick_n vdd vdd sg13_hv_pmos w=10u l=0.45u m=2
xkick_p_n kick_p kick_n vss vss sg13_hv_nmos w=10u l=0.45u

* decoupling, 45 pF
* A larger capacitor lowers the peak but slows the return of the fast RX to TX edge.
xdecap1 vhalf vss cap_cmim w=100u l=100u
xdecap2 vhalf vss cap_cmim w=100u l=100u
xdecap3 vhalf vss cap_cmim w=100u l=100u

.ends trsw_bias

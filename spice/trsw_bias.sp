* trsw_bias

.subckt trsw_bias vdd vhalf kick vss

* reference divider
xdiv_top1 vdd div_a vss rhigh w=0.5u l=100u
xdiv_top2 div_a div_b vss rhigh w=0.5u l=100u
xdiv_top3 div_b div_c vss rhigh w=0.5u l=100u
xdiv_top4 div_c mid vss rhigh w=0.5u l=100u
xdiv_bot1 mid div_d vss rhigh w=0.5u l=100u
xdiv_bot2 div_d div_e vss rhigh w=0.5u l=100u
xdiv_bot3 div_e div_f vss rhigh w=0.5u l=100u
xdiv_bot4 div_f vss vss rhigh w=0.5u l=100u

* level-shift chain
* the pmos leg drops more than the nmos leg, so its resistor is longer to centre mid at vdd/2
xbias_top1 vdd top_a vss rhigh w=0.5u l=110u
xbias_top2 top_a top_b vss rhigh w=0.5u l=110u
xbias_top3 top_b top_c vss rhigh w=0.5u l=110u
xbias_top4 top_c top_d vss rhigh w=0.5u l=110u
xbias_top5 top_d top_e vss rhigh w=0.5u l=110u
xbias_top6 top_e gate_n vss rhigh w=0.5u l=110u
xshift_n gate_n gate_n mid vss sg13_hv_nmos w=10u l=0.45u m=50
xshift_p gate_p gate_p mid mid sg13_hv_pmos w=10u l=0.45u m=150
xbias_bot1 gate_p bot_a vss rhigh w=0.5u l=110u
xbias_bot2 bot_a bot_b vss rhigh w=0.5u l=110u
xbias_bot3 bot_b bot_c vss rhigh w=0.5u l=110u
xbias_bot4 bot_c bot_d vss rhigh w=0.5u l=110u
xbias_bot5 bot_d bot_e vss rhigh w=0.5u l=110u
xbias_bot6 bot_e bot_f vss rhigh w=0.5u l=110u
xbias_bot7 bot_f bot_g vss rhigh w=0.5u l=110u
xbias_bot8 bot_g vss vss rhigh w=0.5u l=110u

* class-ab followers
xsource vdd gate_n vhalf vss sg13_hv_nmos w=10u l=0.45u m=50
xsink vss gate_p vhalf vhalf sg13_hv_pmos w=10u l=0.45u m=150

* kick level shift
xkick_pull kick_n kick vss vss sg13_hv_nmos w=2u l=0.45u
xkick_load vdd kick_n vss rhigh w=0.5u l=34u
xkick_inv_p kick_hv kick_n vdd vdd sg13_hv_pmos w=2u l=0.45u
xkick_inv_n kick_hv kick_n vss vss sg13_hv_nmos w=1u l=0.45u

* kick current switches
xkick_top top_k kick_n vdd vdd sg13_hv_pmos w=10u l=0.45u m=5
xkick_rtop top_k gate_n vss rppd w=4u l=18u
xkick_rbot gate_p bot_k vss rppd w=4u l=24u
xkick_bot bot_k kick_hv vss vss sg13_hv_nmos w=10u l=0.45u m=2

* decoupling
xdecap_mid mid vss cap_cmim w=100u l=100u
xdecap1 vhalf vss cap_cmim w=100u l=100u
xdecap2 vhalf vss cap_cmim w=100u l=100u
xdecap3 vhalf vss cap_cmim w=100u l=100u
xdecap4 vhalf vss cap_cmim w=100u l=100u
xdecap5 vhalf vss cap_cmim w=100u l=100u
xdecap6 vhalf vss cap_cmim w=100u l=100u
xdecap7 vhalf vss cap_cmim w=100u l=100u
xdecap8 vhalf vss cap_cmim w=100u l=100u
xdecap9 vhalf vss cap_cmim w=100u l=100u
xdecap10 vhalf vss cap_cmim w=100u l=100u
xdecap11 vhalf vss cap_cmim w=100u l=100u
xdecap12 vhalf vss cap_cmim w=100u l=100u

.ends trsw_bias

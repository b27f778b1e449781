* trsw_top and trsw_core stand-ins for the sparams known-answer test
* plain resistors and capacitors, the same in both modes, with a poorly matched rx port
.subckt trsw_top ant tx rx mode speed rst_n vdd vddl vss
rtx ant tx 8
crx ant rx_series 1p
rrx rx_series rx 15
rrx_shunt rx vss 30
crx_shunt rx vss 1.5p
cant ant vss 1p

* vhalf read by the deck's operating point, in the core as in the macro
xcore vdd vss trsw_core
.ends trsw_top

.subckt trsw_core vdd vss
rhalf_top vdd vhalf 1meg
rhalf_bottom vhalf vss 1meg
.ends trsw_core

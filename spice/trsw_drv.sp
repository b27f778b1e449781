* trsw_drv
.subckt trsw_drv in inb boost bypassb gbus cbus vdd vhalf vss

* gate bus, 170 ohm up and 80 ohm down at slow_cold
* The arm's 2 kohm gate resistors set the gate edge, so this inverter is kept small.
xgbus_p gbus inb vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4
xgbus_n gbus inb vss vss sg13_hv_nmos w=16u l=0.45u ng=2

* channel bus break before make
* The shifter's rising output comes about 0.3 ns before its falling one, so in and inb are both
* high for a moment at every edge. The pull-up follows in and the vhalf gates follow inb, which
* leaves cbus floating in that gap. The gn inverter has a weak pmos, so the vhalf nmos turns
* on late and off early.
xgn_n gn inb vss vss sg13_hv_nmos w=40u l=0.45u ng=4
xgn_p gn inb vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2

* channel bus pull-up, weak at once and 33 ohm once the boost window has closed
* An arm that turns off inside a window still has its channel bypasses open for a few nanoseconds,
* because their gates follow bypassb through rhigh. A strong pull-up would then lift its channel
* by VDD/2 within a nanosecond, and the step would reach the ports through the blocks.
xpullup_weak cbus in vdd vdd sg13_hv_pmos w=4u l=0.45u
xpullup cbus in pullup_mid vdd sg13_hv_pmos w=400u l=0.45u ng=40
xpullup_hold pullup_mid boost vdd vdd sg13_hv_pmos w=400u l=0.45u ng=40

* vhalf transmission gate, 10 ohm at slow_cold
* Both devices see only VDD/2 of gate drive at the end of the swing, hence the wide nmos. The boosted
* channel charge of the arm turning on returns to vhalf through it within a few nanoseconds.
xhalf_n cbus gn vhalf vss sg13_hv_nmos w=600u l=0.45u ng=60
xhalf_p cbus inb vhalf vdd sg13_hv_pmos w=250u l=0.45u ng=25

* channel bypass enable, low only while boosted and on
* An arm that turns off needs no channel bypass, and its bypasses to vdd would load the path.
* minimum nand: it drives only the bypass gates of one arm, each behind rhigh
xenable_pa bypassb boost vdd vdd sg13_hv_pmos w=2u l=0.45u
xenable_pb bypassb in vdd vdd sg13_hv_pmos w=2u l=0.45u
* series pair at twice the pmos width for even edges
xenable_na bypassb boost enable_mid vss sg13_hv_nmos w=4u l=0.45u
xenable_nb enable_mid in vss vss sg13_hv_nmos w=4u l=0.45u

.ends trsw_drv

* trsw_drv
.subckt trsw_drv in inb gbus cbus vdd vhalf vss

* gate bus, about 80 ohm at ss 3.0 V
xgbus_p gbus inb vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4
xgbus_n gbus inb vss vss sg13_hv_nmos w=16u l=0.45u ng=2

* channel bus
* The shifter's rising output leads its falling one by the latch flip time, so in and inb
* are both high for a moment at every edge. The pull-up follows in and the vhalf gate follows
* inb, which makes the channel bus break before make. The gn inverter is skewed to open fast
* and close slowly.
xgn_n gn inb vss vss sg13_hv_nmos w=16u l=0.45u ng=2
xgn_p gn inb vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2
xpullup cbus in vdd vdd sg13_hv_pmos w=200u l=0.45u ng=20
xhalf_n cbus gn vhalf vss sg13_hv_nmos w=240u l=0.45u ng=24
xhalf_p cbus inb vhalf vdd sg13_hv_pmos w=100u l=0.45u ng=10

.ends trsw_drv

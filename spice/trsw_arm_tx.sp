.subckt trsw_arm_tx a b gbus cbus gbypass gbypassb cbypassb vdd vss

* dc blocks, 12 pF each as two caps (75 um limit): recharged within the boost window
xca1 a n0 cap_cmim w=63.2u l=63.2u
xca2 a n0 cap_cmim w=63.2u l=63.2u
xcb1 n3 b cap_cmim w=63.2u l=63.2u
xcb2 n3 b cap_cmim w=63.2u l=63.2u

* stack from the tx side, 0.84 mm each: least loss on both paths at slow_hot (sizing search, schematic)
xm1 n0 g1 n1 vss sg13_hv_nmos w=20u l=0.45u ng=2 m=42
xm2 n1 g2 n2 vss sg13_hv_nmos w=20u l=0.45u ng=2 m=42
xm3 n2 g3 n3 vss sg13_hv_nmos w=20u l=0.45u ng=2 m=42

* compensation for 15 dBm at tx while off: about three node capacitances across m1 and one across m2
xcc1 n0 n1 cap_cmim w=30.1u l=30.1u
xcc2 n1 n2 cap_cmim w=17.6u l=17.6u

* bootstrap of the tx-side gate, 0.5 pF
* An off gate is accumulated to the substrate and follows only about a third of its channel's rf, so
* with 15 dBm at tx in rx mode g1 would sit 1.8 V beyond vdd from n0. The cap makes it follow n0 in
* part. 1 pF would hold the gate within its limit, but it compresses the on arm early: P1dB at
* slow_hot falls to 15.1 dBm, and 14.8 dBm with the cap taken from the port side of the block.
xcboot g1 n0 cap_cmim w=18.3u l=18.3u

* drain-source resistors set the off stack's internal nodes
xrd1 n0 n1 vss rhigh w=0.5u l=18.4u
xrd2 n1 n2 vss rhigh w=0.5u l=18.4u
xrd3 n2 n3 vss rhigh w=0.5u l=18.4u

* gate network, 1 kohm a gate and 10.7 kohm to the bus
* The on arm's gates all carry its channel's rf, so only the bus resistor loads the path. The
* small gate resistors leave the boosted gate edge short, because the gate bypass shorts the bus
* resistor only. An off gate follows little of the rf either way, because it is accumulated to the
* substrate.
xrg1 g1 xg vss rppd w=0.5u l=1.7u
xrg2 g2 xg vss rppd w=0.5u l=1.7u
xrg3 g3 xg vss rppd w=0.5u l=1.7u
xrgb xg gbus vss rppd w=0.5u l=20.8u

* channel feed at both ends, 5.5 kohm: about 100 ns at slow_cold
* Each end needs its own feed, because the arm is barely on until its channel nears vhalf.
xrc0 n0 cbus vss rppd w=0.5u l=10.6u
xrc3 n3 cbus vss rppd w=0.5u l=10.6u

* gate bypass, pmos: gate and well ride the rf behind rhigh
* It lifts the gates of an arm turning on to vdd, and takes those of an arm turning off below the channel
* within about 7 ns, so the old arm is off before the new one conducts.
xpg xg pgg gbus pgw sg13_hv_pmos w=10u l=0.45u ng=2 m=2
xrpgg pgg gbypassb vss rhigh w=0.5u l=7.4u
xrpgw pgw vdd vss rhigh w=0.5u l=36.8u

* gate bypass, nmos: its gate rides the rf behind rhigh, and its junctions sit on the substrate
* The pmos alone stops pulling the gates of an arm turning off near its channel, because its well sits
* at vdd. The nmos takes them to ground as fast as the pmos lifts those of the arm turning on, so a
* primed arm (channel still near vhalf) cannot conduct before the other arm is off.
xng xg ngg gbus vss sg13_hv_nmos w=10u l=0.45u ng=2 m=2
xrngg ngg gbypass vss rhigh w=0.5u l=7.4u

* channel bypasses, pmos, on every channel node: gate and well ride the rf behind rhigh
* With the channel at vdd/2 each 80 um pmos is only about 1.2 kohm, hence the width at the ends. A faster
* device would dump the arm's charge into vhalf quicker than the bias generator can sink it.
* The inner ones hold n1 and n2 to the bus while the gates rise, so the gate edge cannot pump them.
* Each has its own gate and well resistors, so the bypasses add no path across the off stack.
xpc0 n0 pcg0 cbus pcw0 sg13_hv_pmos w=20u l=0.45u ng=4 m=8
xpc1 n1 pcg1 cbus pcw1 sg13_hv_pmos w=20u l=0.45u ng=4 m=1
xpc2 n2 pcg2 cbus pcw2 sg13_hv_pmos w=20u l=0.45u ng=4 m=1
xpc3 n3 pcg3 cbus pcw3 sg13_hv_pmos w=20u l=0.45u ng=4 m=8
xrpcg0 pcg0 cbypassb vss rhigh w=0.5u l=7.4u
xrpcg1 pcg1 cbypassb vss rhigh w=0.5u l=7.4u
xrpcg2 pcg2 cbypassb vss rhigh w=0.5u l=7.4u
xrpcg3 pcg3 cbypassb vss rhigh w=0.5u l=7.4u
xrpcw0 pcw0 vdd vss rhigh w=0.5u l=36.8u
xrpcw1 pcw1 vdd vss rhigh w=0.5u l=36.8u
xrpcw2 pcw2 vdd vss rhigh w=0.5u l=36.8u
xrpcw3 pcw3 vdd vss rhigh w=0.5u l=36.8u

.ends

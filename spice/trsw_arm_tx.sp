.subckt trsw_arm_tx a b gbus cbus bypassb vdd vss

* dc blocks, 12 pF each: small enough for a 7 ns boost through the bypasses
* Each block is two caps, because one cap_cmim may not pass 75 x 75 um.
xca1 a n0 cap_cmim w=63.215u l=63.215u
xca2 a n0 cap_cmim w=63.215u l=63.215u
xcb1 n3 b cap_cmim w=63.215u l=63.215u
xcb2 n3 b cap_cmim w=63.215u l=63.215u

* stack from the tx side, 0.7 mm each: least tx loss with the rx arm's noise figure
xm1 n0 g1 n1 vss sg13_hv_nmos w=20u l=0.45u ng=2 m=35
xm2 n1 g2 n2 vss sg13_hv_nmos w=20u l=0.45u ng=2 m=35
xm3 n2 g3 n3 vss sg13_hv_nmos w=20u l=0.45u ng=2 m=35

* drain-source resistors set the off stack's internal nodes
xrd1 n0 n1 vss rhigh w=0.5u l=18.4u
xrd2 n1 n2 vss rhigh w=0.5u l=18.4u
xrd3 n2 n3 vss rhigh w=0.5u l=18.4u

* gate network: 2 kohm a gate keeps the gates bootstrapped, 10 kohm to the bus
xrg1 g1 xg vss rppd w=0.5u l=3.85u
xrg2 g2 xg vss rppd w=0.5u l=3.85u
xrg3 g3 xg vss rppd w=0.5u l=3.85u
xrgb xg gbus vss rppd w=0.5u l=19.2u

* channel feed at both ends: 9 kohm x 12 pF stays under 130 ns
xrc0 n0 cbus vss rhigh w=0.5u l=3.3u
xrc3 n3 cbus vss rhigh w=0.5u l=3.3u

* boost bypasses, pmos only: gate and well float at rf behind rhigh so they ride the swing
* With the channel at VDD/2 each 80 um pmos is only about 1.2 kohm, hence the width.
xpg xg pgg gbus pgw sg13_hv_pmos w=10u l=0.45u ng=2 m=2
xpc0 n0 pcg0 cbus pcw0 sg13_hv_pmos w=20u l=0.45u ng=4 m=8
xpc3 n3 pcg3 cbus pcw3 sg13_hv_pmos w=20u l=0.45u ng=4 m=8
xrpgg pgg bypassb vss rhigh w=0.5u l=7.4u
xrpgw pgw vdd vss rhigh w=0.5u l=36.8u

* separate gate and well resistors at each end, so that the bypasses add no path across the off stack
xrpcg0 pcg0 bypassb vss rhigh w=0.5u l=7.4u
xrpcg3 pcg3 bypassb vss rhigh w=0.5u l=7.4u
xrpcw0 pcw0 vdd vss rhigh w=0.5u l=36.8u
xrpcw3 pcw3 vdd vss rhigh w=0.5u l=36.8u
.ends

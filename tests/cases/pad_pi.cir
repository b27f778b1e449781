matched 6.02 dB pi pad between 50 ohm ports
* port 1
vs1 s1 0 dc 0 ac 1
rs1 s1 x1 50
va1 x1 p1 dc 0

* port 2
vs2 s2 0 dc 0 ac 0
rs2 s2 x2 50
va2 x2 p2 dc 0

rshunt1 p1 0 150.013814944989
rseries p1 p2 37.49568336639415
rshunt2 p2 0 150.013814944989

.control
set appendwrite
ac lin 3 2.3e9 2.5e9
write pad.raw v(p1) v(p2) i(va1) i(va2)
alter vs1 acmag=0
alter vs2 acmag=1
ac lin 3 2.3e9 2.5e9
write pad.raw v(p1) v(p2) i(va1) i(va2)
.endc
.end

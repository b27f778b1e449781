matched 10 dB tee pad between 50 ohm ports
* port 1
vs1 s1 0 dc 0 ac 1
rs1 s1 x1 50
va1 x1 p1 dc 0

* port 2
vs2 s2 0 dc 0 ac 0
rs2 s2 x2 50
va2 x2 p2 dc 0

rseries1 p1 mid 25.974692664795786
rshunt mid 0 35.136418446315325
rseries2 mid p2 25.974692664795786

.control
set appendwrite
set filetype=ascii
ac lin 3 2.3e9 2.5e9
write pad.raw v(p1) v(p2) i(va1) i(va2)
alter vs1 acmag=0
alter vs2 acmag=1
ac lin 3 2.3e9 2.5e9
write pad.raw v(p1) v(p2) i(va1) i(va2)
.endc
.end

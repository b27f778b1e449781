* each state twice, driven once from a and once from b, for the transfer admittance y21
* bypasses held off: gbypass at vss, gbypassb and cbypassb at vdd
vvdd vdd 0 {vdd}

* on: gates at vdd, channel at vdd/2
vgon gon 0 {vdd}
vcon con 0 {vdd/2}
vona sona 0 dc 0 ac 1
rona1 sona ona1 50
rona2 ona2 0 50
xona ona1 ona2 gon con vdd vdd vdd 0 arm_dut
ronb1 onb1 0 50
ronb2 sonb onb2 50
vonb sonb 0 dc 0 ac 1
xonb onb1 onb2 gon con vdd vdd vdd 0 arm_dut

* off: gates at 0, channel at vdd
vgoff goff 0 0
vcoff coff 0 {vdd}
voffa soffa 0 dc 0 ac 1
roffa1 soffa offa1 50
roffa2 offa2 0 50
xoffa offa1 offa2 goff coff vdd vdd vdd 0 arm_dut
roffb1 offb1 0 50
roffb2 soffb offb2 50
voffb soffb 0 dc 0 ac 1
xoffb offb1 offb2 goff coff vdd vdd vdd 0 arm_dut

.control
ac lin 1 2.4e9 2.4e9
let omega = 2*pi*2.4e9

* port currents flow into the arm
let v1a = v(ona1)
let v2a = v(ona2)
let i1a = (v(sona) - v(ona1))/50
let i2a = -v(ona2)/50
let v1b = v(onb1)
let v2b = v(onb2)
let i1b = -v(onb1)/50
let i2b = (v(sonb) - v(onb2))/50
let y21 = (i2a*v2b - i2b*v2a)/(v1a*v2b - v1b*v2a)
let ron_ohm = real(-1/y21)

let v1a = v(offa1)
let v2a = v(offa2)
let i1a = (v(soffa) - v(offa1))/50
let i2a = -v(offa2)/50
let v1b = v(offb1)
let v2b = v(offb2)
let i1b = -v(offb1)/50
let i2b = (v(soffb) - v(offb2))/50
let y21 = (i2a*v2b - i2b*v2a)/(v1a*v2b - v1b*v2a)
let coff_ff = -imag(y21)/omega*1e15
print ron_ohm coff_ff
.endc
.end

sg13_hv gm/id for the shifter, driver and bias devices
* 10 um, drain at vdd/2, gate swept

vdn dn 0 {vdd/2}
vgn gn 0 0
xn dn gn 0 0 sg13_hv_nmos w=10u l=0.45u ng=1

* pmos mirrored below ground so that one sweep serves both
vdp dp 0 {-vdd/2}
vgp gp 0 0
xp dp gp 0 0 sg13_hv_pmos w=10u l=0.45u ng=1

.control
dc vgn 0 3 0.01
let idn = -i(vdn)
let gmn = deriv(idn)
wrdata gmid_nmos.txt idn gmn
dc vgp 0 -3 -0.01
let idp = i(vdp)
let gmp = -deriv(idp)
wrdata gmid_pmos.txt idp gmp
.endc
.end

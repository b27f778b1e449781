trswitch off-stack division, tx mode at 15 dBm
.include sg13g2_stdcell.spice
.include spice/trsw_top.sp

.param lcoil=2.7n
.param rcoil={2*3.14159265*2.4g*lcoil/10}
.param t_end=20n
* 15 dBm available from the tx port
.param emf={sqrt(8*50*1e-3*10**1.5)}

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* tx mode at normal speed, held from the operating point
vmode_source mode_source 0 {vddl}
vspeed_source speed_source 0 0
vrst_source rst_source 0 {vddl}
rmode mode_source mode 100
rspeed speed_source speed 100
rrst rst_source rst_n 100

* 50-ohm ports and the external coil
vtx tx_source 0 sin(0 {emf} 2.4g)
rtx tx_source tx 50
rant ant 0 50
rrx rx 0 50
lcoil ant coil {lcoil}
rcoil coil 0 {rcoil}

xdut ant tx rx mode speed rst_n vdd vddl 0 trsw_top

.save v(ant) v(xdut.xarx.n0) v(xdut.xarx.n1) v(xdut.xarx.n2) v(xdut.xarx.n3)
.csparam t_end={t_end}
.control
option trtol=1
tran 10p $&t_end 0 10p
write division.raw v(ant) v(xdut.xarx.n0) v(xdut.xarx.n1) v(xdut.xarx.n2) v(xdut.xarx.n3)
.endc
.end

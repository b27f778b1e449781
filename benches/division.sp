trswitch off-stack division, tx mode at 15 dBm
.include sg13g2_stdcell.spice
.include spice/trsw_top.sp
.include benches/harness.sp

.param t_end=20n
* 15 dBm available from the tx port
.param emf={sqrt(8*50*1e-3*10**1.5)}

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* tx mode at normal speed, held from the operating point
vmode_source mode_source 0 {vddl}
vspeed_source speed_source 0 0
vrst_source rst_source 0 {vddl}

* port sources
vtx tx_source 0 sin(0 {emf} 2.4g)
vant ant_source 0 0
vrx rx_source 0 0

.save v(ant) v(xdut.xarx.n0) v(xdut.xarx.n1) v(xdut.xarx.n2) v(xdut.xarx.n3)
.csparam t_end={t_end}
.control
option trtol=1
tran 10p $&t_end 0 10p
write division.raw v(ant) v(xdut.xarx.n0) v(xdut.xarx.n1) v(xdut.xarx.n2) v(xdut.xarx.n3)
.endc
.end

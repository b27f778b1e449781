trswitch vddl lost and restored in rx mode, vdd held
* 1 Tohm from every node to ground, as in the start-up bench
.option rshunt=1e12
.include sg13g2_stdcell.spice
.include spice/trsw_core.sp
.include spice/trsw_top.sp
.include benches/harness.sp

* vddl falls over 6 us, stays off for 10 us and returns over 6 us, with mode low and rst_n on vddl
.param t_fall=2u
.param t_rise={t_fall+16u}
.param t_end={t_rise+18u}
vvdd vdd 0 {vdd}
vvddl vddl 0 pwl(0 {vddl} {t_fall} {vddl} {t_fall+6u} 0 {t_rise} 0 {t_rise+6u} {vddl})
vmode_source mode_source 0 0
vspeed_source speed_source 0 0
xharness ant tx rx mode speed rst_n 0 0 0 mode_source speed_source vddl harness
xdut ant tx rx mode speed rst_n vdd vddl 0 trsw_top

.csparam t_fall={t_fall}
.csparam t_rise={t_rise}
.csparam t_end={t_end}
.csparam half={vdd/2}
.csparam settle={vdd/2+0.02}
.control
save v(vddl) v(xdut.xcore.vhalf) v(xdut.xcore.grx) v(xdut.xcore.gsh) v(xdut.xcore.gtx) v(xdut.kick)
option trtol=1 klu
tran 100n $&t_end 0 100n

* arms: vddl where the rx arm's gate bus falls and where it returns
meas tran vddl_lost_v find v(vddl) when v(xdut.xcore.grx)=$&half fall=1
meas tran vddl_back_v find v(vddl) when v(xdut.xcore.grx)=$&half rise=1
meas tran gtx_max_v max v(xdut.xcore.gtx)
meas tran gsh_end_v find v(xdut.xcore.gsh) at=$&t_end
meas tran grx_end_v find v(xdut.xcore.grx) at=$&t_end

* vhalf while vddl is lost and after it returns
meas tran vhalf_lost_max_v max v(xdut.xcore.vhalf) from=$&t_fall to=$&t_rise
meas tran vhalf_back_max_v max v(xdut.xcore.vhalf) from=$&t_rise to=$&t_end
meas tran kick_back_max_v max v(xdut.kick) from=$&t_rise to=$&t_end
meas tran vhalf_settled_s when v(xdut.xcore.vhalf)=$&settle fall=last
meas tran vhalf_end_v find v(xdut.xcore.vhalf) at=$&t_end
.endc
.end

half-supply bias generator testbench
.include spice/trsw_bias.sp
.include spice/trsw_drv.sp

* arm charge scales with the supply because it is the channel capacitance times vdd/2
.param charge_rt={114p*vdd/3.3}
.param charge_tr={35p*vdd/3.3}
.param tau_fast=7n
.param tau_normal=130n
.param tau_edge=0.2n

.csparam band={0.02*vdd/2}
.csparam vdd90={0.9*vdd}

* supply ramps from zero over 10 us with kick held low
vvdd vdd 0 pwl(0 0 10u {vdd})

* kick, 1 us after the fast edges and 3 us after the normal ones
vkick kick_source 0 pwl(0 0 150u 0 150.0001u {vddl} 151u {vddl} 151.0001u 0
+ 170u 0 170.0001u {vddl} 171u {vddl} 171.0001u 0
+ 190u 0 190.0001u {vddl} 193u {vddl} 193.0001u 0
+ 210u 0 210.0001u {vddl} 213u {vddl} 213.0001u 0)
rkick kick_source kick 100

xdut vdd vhalf kick 0 trsw_bias

* arm charge: fast RX to TX, fast TX to RX, normal RX to TX, normal TX to RX
* each pulse is the difference of two exponentials, so its charge is exactly peak times (tau - tau_edge)
idump1 0 vhalf exp(0 {charge_rt/(tau_fast-tau_edge)} 150u {tau_edge} 150.000001u {tau_fast})
idump2 0 vhalf exp(0 {charge_tr/(tau_fast-tau_edge)} 170u {tau_edge} 170.000001u {tau_fast})
idump3 0 vhalf exp(0 {charge_rt/(tau_normal-tau_edge)} 190u {tau_edge} 190.000001u {tau_normal})
idump4 0 vhalf exp(0 {charge_tr/(tau_normal-tau_edge)} 210u {tau_edge} 210.000001u {tau_normal})

* vhalf load: the three channel-bus drivers with their arms off, and the wire
rin1 0 in1 100
rin2 0 in2 100
rin3 0 in3 100
rinb1 vdd inb1 100
rinb2 vdd inb2 100
rinb3 vdd inb3 100
xdrive1 in1 inb1 0 xdrive1_bypass gbus1 cbus1 vdd vhalf 0 trsw_drv
xdrive2 in2 inb2 0 xdrive2_bypass gbus2 cbus2 vdd vhalf 0 trsw_drv
xdrive3 in3 inb3 0 xdrive3_bypass gbus3 cbus3 vdd vhalf 0 trsw_drv
cbus1 cbus1 0 1p
cbus2 cbus2 0 1p
cbus3 cbus3 0 1p
cgbus1 gbus1 0 1p
cgbus2 gbus2 0 1p
cgbus3 gbus3 0 1p
cwire vhalf 0 80f

.control
save v(vdd) v(vhalf) vvdd#branch @n.xdut.xhold_n.nsg13_hv_nmos[ids]
tran 0.1n 230u 0 20n
let error = v(vhalf) - v(vdd)/2
let error_abs = abs(error)
let ivdd = -vvdd#branch
let ihold = @n.xdut.xhold_n.nsg13_hv_nmos[ids]

* start-up
meas tran t90 when v(vdd)=vdd90 rise=1
meas tran t_in when error_abs=band cross=last from=0 to=149u
meas tran over max error from=t90 to=149u
let startup_us = (t_in - t90)*1e6
let startup_overshoot_mv = over*1e3
print startup_us startup_overshoot_mv

* static, before the first kick and after the last
meas tran e_idle avg error from=145u to=150u
meas tran e_end avg error from=225u to=230u
meas tran i_idle avg ivdd from=145u to=150u
meas tran i_end avg ivdd from=225u to=230u
meas tran i_hold avg ihold from=225u to=230u
let static_error_mv = e_idle*1e3
let static_error_end_mv = e_end*1e3
let static_ua = i_idle*1e6
let static_after_kick_ua = i_end*1e6
let follower_quiescent_ua = i_hold*1e6
print static_error_mv static_error_end_mv static_ua static_after_kick_ua follower_quiescent_ua

* error after each edge
meas tran e_fast_rt_20 find error at=150.02u
meas tran e_fast_rt_300 find error at=150.3u
meas tran e_fast_tr_20 find error at=170.02u
meas tran e_fast_tr_300 find error at=170.3u
meas tran e_normal_rt_20 find error at=190.02u
meas tran e_normal_rt_300 find error at=190.3u
meas tran e_normal_tr_20 find error at=210.02u
meas tran e_normal_tr_300 find error at=210.3u
let fast_rt_20ns_mv = e_fast_rt_20*1e3
let fast_rt_300ns_mv = e_fast_rt_300*1e3
let fast_tr_20ns_mv = e_fast_tr_20*1e3
let fast_tr_300ns_mv = e_fast_tr_300*1e3
let normal_rt_20ns_mv = e_normal_rt_20*1e3
let normal_rt_300ns_mv = e_normal_rt_300*1e3
let normal_tr_20ns_mv = e_normal_tr_20*1e3
let normal_tr_300ns_mv = e_normal_tr_300*1e3
print fast_rt_20ns_mv fast_rt_300ns_mv fast_tr_20ns_mv fast_tr_300ns_mv
print normal_rt_20ns_mv normal_rt_300ns_mv normal_tr_20ns_mv normal_tr_300ns_mv

* peak error, and worst error from the recovery time to the next edge (kick end included)
meas tran p_fast_rt max error_abs from=150u to=170u
meas tran p_fast_tr max error_abs from=170u to=190u
meas tran p_normal_rt max error_abs from=190u to=210u
meas tran p_normal_tr max error_abs from=210u to=230u
meas tran w_fast_rt max error_abs from=150.02u to=170u
meas tran w_fast_tr max error_abs from=170.02u to=190u
meas tran w_normal_rt max error_abs from=190.3u to=210u
meas tran w_normal_tr max error_abs from=210.3u to=230u
let peak_fast_rt_mv = p_fast_rt*1e3
let peak_fast_tr_mv = p_fast_tr*1e3
let peak_normal_rt_mv = p_normal_rt*1e3
let peak_normal_tr_mv = p_normal_tr*1e3
let settled_fast_rt_mv = w_fast_rt*1e3
let settled_fast_tr_mv = w_fast_tr*1e3
let settled_normal_rt_mv = w_normal_rt*1e3
let settled_normal_tr_mv = w_normal_tr*1e3
print peak_fast_rt_mv peak_fast_tr_mv peak_normal_rt_mv peak_normal_tr_mv
print settled_fast_rt_mv settled_fast_tr_mv settled_normal_rt_mv settled_normal_tr_mv

* kicked supply current, late in the window once the charge has gone
meas tran i_kick_fast avg ivdd from=150.8u to=150.95u
meas tran i_kick_normal avg ivdd from=192.5u to=192.95u
let kick_fast_ua = i_kick_fast*1e6
let kick_normal_ua = i_kick_normal*1e6
print kick_fast_ua kick_normal_ua
.endc

.end

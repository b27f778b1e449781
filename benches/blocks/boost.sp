boost one-shot testbench
.include sg13g2_stdcell.spice
.include spice/trsw_boost.sp

.csparam half={vddl/2}
.csparam speed={speed}

* supplies ramp from zero because the operating point at full supply fails at slow_cold
vvddl vddl 0 pwl(0 0 100n {vddl})
vspeed speed 0 pwl(0 0 100n {speed*vddl})

* control edges: RX, TX, RX, isolation, TX, RX, then TX and back to RX 20 ns later
vtx tx_source 0 pwl(0 0 12u 0 12.0001u {vddl} 16u {vddl} 16.0001u 0 24u 0 24.0001u {vddl} 28u {vddl} 28.0001u 0
+ 32u 0 32.0001u {vddl} 32.02u {vddl} 32.0201u 0)
vrx rx_source 0 pwl(0 0 100n {vddl} 12.0003u {vddl} 12.0004u 0 16.0003u 0 16.0004u {vddl} 20u {vddl} 20.0001u 0
+ 28.0003u 0 28.0004u {vddl} 32.0003u {vddl} 32.0004u 0 32.0203u 0 32.0204u {vddl})
rtx tx_source tx_on 100
rrx rx_source rx_on 100

xdut tx_on rx_on speed boost kick vddl 0 trsw_boost

* boost load: level shifter pull-down gate and its lv inverter
xshift_gate 0 boost 0 0 sg13_hv_nmos w=8u l=0.45u
xshift_inv shift_inv boost vddl 0 sg13g2_inv_1
cw_boost boost 0 10f

* kick load: bias generator input
cload_kick kick 0 50f
cw_kick kick 0 10f

.control
save v(tx_on) v(rx_on) v(boost) v(kick) v(xdut.kick_rc) v(xdut.boost_rc) vvddl#branch
tran 1n 35u
let ivddl = -vvddl#branch

* event times, first input crossing of each change
meas tran t1 when v(tx_on)=half rise=1 td=11.9u
meas tran t2 when v(tx_on)=half fall=1 td=15.9u
meas tran t3 when v(rx_on)=half fall=1 td=19.9u
meas tran t4 when v(tx_on)=half rise=1 td=23.9u
meas tran t5 when v(tx_on)=half fall=1 td=27.9u
meas tran t6 when v(tx_on)=half rise=1 td=31.9u
meas tran t7 when v(tx_on)=half fall=1 td=32.01u

* kick windows
meas tran k1_on when v(kick)=half rise=1 td=11.9u
meas tran k1_off when v(kick)=half fall=1 td=11.9u
meas tran k2_on when v(kick)=half rise=1 td=15.9u
meas tran k2_off when v(kick)=half fall=1 td=15.9u
meas tran k3_on when v(kick)=half rise=1 td=19.9u
meas tran k3_off when v(kick)=half fall=1 td=19.9u
meas tran k4_on when v(kick)=half rise=1 td=23.9u
meas tran k4_off when v(kick)=half fall=1 td=23.9u
meas tran k5_on when v(kick)=half rise=1 td=27.9u
meas tran k5_off when v(kick)=half fall=1 td=27.9u
meas tran k6_on when v(kick)=half rise=1 td=31.9u
meas tran k6_off when v(kick)=half fall=1 td=31.9u
meas tran kick_double_low min v(kick) from=32.005u to=32.03u
meas tran kick_reset_v min v(xdut.kick_rc) from=11.9u to=12.1u

let kick_width1_us = (k1_off - k1_on)*1e6
let kick_width2_us = (k2_off - k2_on)*1e6
let kick_width3_us = (k3_off - k3_on)*1e6
let kick_width4_us = (k4_off - k4_on)*1e6
let kick_width5_us = (k5_off - k5_on)*1e6
let kick_after_second_us = (k6_off - t7)*1e6
let kick_delay1_ns = (k1_on - t1)*1e9
let kick_delay2_ns = (k2_on - t2)*1e9
let kick_delay3_ns = (k3_on - t3)*1e9
let kick_delay4_ns = (k4_on - t4)*1e9
let kick_delay5_ns = (k5_on - t5)*1e9
let kick_delay6_ns = (k6_on - t6)*1e9
print kick_width1_us kick_width2_us kick_width3_us kick_width4_us kick_width5_us kick_after_second_us
print kick_delay1_ns kick_delay2_ns kick_delay3_ns kick_delay4_ns kick_delay5_ns kick_delay6_ns
compose kick_widths values $&kick_width1_us $&kick_width2_us $&kick_width3_us $&kick_width4_us $&kick_width5_us $&kick_after_second_us
compose kick_delays values $&kick_delay1_ns $&kick_delay2_ns $&kick_delay3_ns $&kick_delay4_ns $&kick_delay5_ns $&kick_delay6_ns
let kick_width_min_us = vecmin(kick_widths)
let kick_width_max_us = vecmax(kick_widths)
let kick_delay_max_ns = vecmax(kick_delays)
let kick_double_low_v = kick_double_low
let kick_reset_v_min = kick_reset_v
print kick_width_min_us kick_width_max_us kick_delay_max_ns kick_double_low_v kick_reset_v_min

* boost windows, or its quiet level at speed 0
if speed > 0.5
  meas tran b1_on when v(boost)=half rise=1 td=11.9u
  meas tran b1_off when v(boost)=half fall=1 td=11.9u
  meas tran b2_on when v(boost)=half rise=1 td=15.9u
  meas tran b2_off when v(boost)=half fall=1 td=15.9u
  meas tran b3_on when v(boost)=half rise=1 td=19.9u
  meas tran b3_off when v(boost)=half fall=1 td=19.9u
  meas tran b4_on when v(boost)=half rise=1 td=23.9u
  meas tran b4_off when v(boost)=half fall=1 td=23.9u
  meas tran b5_on when v(boost)=half rise=1 td=27.9u
  meas tran b5_off when v(boost)=half fall=1 td=27.9u
  meas tran b6_on when v(boost)=half rise=1 td=31.9u
  meas tran b6_off when v(boost)=half fall=1 td=31.9u
  meas tran boost_double_low min v(boost) from=32.005u to=32.03u
  let boost_width1_ns = (b1_off - b1_on)*1e9
  let boost_width2_ns = (b2_off - b2_on)*1e9
  let boost_width3_ns = (b3_off - b3_on)*1e9
  let boost_width4_ns = (b4_off - b4_on)*1e9
  let boost_width5_ns = (b5_off - b5_on)*1e9
  let boost_after_second_ns = (b6_off - t7)*1e9
  let boost_delay1_ns = (b1_on - t1)*1e9
  let boost_delay2_ns = (b2_on - t2)*1e9
  let boost_delay3_ns = (b3_on - t3)*1e9
  let boost_delay4_ns = (b4_on - t4)*1e9
  let boost_delay5_ns = (b5_on - t5)*1e9
  let boost_delay6_ns = (b6_on - t6)*1e9
  print boost_width1_ns boost_width2_ns boost_width3_ns boost_width4_ns boost_width5_ns boost_after_second_ns
  print boost_delay1_ns boost_delay2_ns boost_delay3_ns boost_delay4_ns boost_delay5_ns boost_delay6_ns
  compose boost_widths values $&boost_width1_ns $&boost_width2_ns $&boost_width3_ns $&boost_width4_ns $&boost_width5_ns $&boost_after_second_ns
  compose boost_delays values $&boost_delay1_ns $&boost_delay2_ns $&boost_delay3_ns $&boost_delay4_ns $&boost_delay5_ns $&boost_delay6_ns
  let boost_width_min_ns = vecmin(boost_widths)
  let boost_width_max_ns = vecmax(boost_widths)
  let boost_delay_max_ns = vecmax(boost_delays)
  let boost_double_low_v = boost_double_low
  print boost_width_min_ns boost_width_max_ns boost_delay_max_ns boost_double_low_v
else
  meas tran boost_quiet max v(boost) from=0 to=35u
  let boost_peak_v = boost_quiet
  print boost_peak_v
end

* supply current
meas tran idle avg ivddl from=10u to=11.9u
meas tran tail avg ivddl from=15.8u to=15.9u
meas tran ipeak max ivddl from=11.9u to=35u
meas tran crowbar max ivddl from=12.2u to=15.9u
let idle_ua = idle*1e6
let recharge_tail_ua = tail*1e6
let peak_ma = ipeak*1e3
let window_end_peak_ua = crowbar*1e6
print idle_ua recharge_tail_ua peak_ma window_end_peak_ua
.endc

.end

boost one-shot testbench
.include sg13g2_stdcell.spice
.include spice/trsw_ctrl.sp
.include spice/trsw_lvl.sp
.include spice/trsw_boost.sp

.csparam half={vddl/2}
.csparam speed={speed}

* supplies
* everything ramps from zero because a failed operating point would turn silently into a transient one
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddl vddl 0 pwl(0 0 1.5u 0 1.6u {vddl})
vvddl_aux vddl_aux 0 pwl(0 0 1.5u 0 1.6u {vddl})

* control inputs, 100 ps edges
* power-up in isolation, then iso>rx, rx>tx, tx>rx, rx>iso, iso>tx, tx>iso and a tx>rx change 20 ns after rx>tx.
* mode also moves under reset at 21 us and 29 us, which must not fire.
vmode mode_source 0 pwl(0 0 10u 0 10.0001u {vddl} 14u {vddl} 14.0001u 0 21u 0 21.0001u {vddl}
+ 29u {vddl} 29.0001u 0 34u 0 34.0001u {vddl} 34.02u {vddl} 34.0201u 0)
vrst rst_source 0 pwl(0 0 6u 0 6.0001u {vddl} 18u {vddl} 18.0001u 0 22u 0 22.0001u {vddl}
+ 26u {vddl} 26.0001u 0 30u 0 30.0001u {vddl})
vspeed speed_source 0 pwl(0 0 1.5u 0 1.6u {speed*vddl})
rmode mode_source mode 100
rrst rst_source rst_n 100
rspeed speed_source speed 100

* the logic and the timers share the measured supply, and the shifters load the logic as in the macro
xctrl boost boost_charge_n boost_high kick kick_charge_n kick_high mode rst_n rx_on speed tx_on vddl 0 trsw_ctrl
xdut boost_charge_n kick_charge_n boost_high kick_high vddl 0 trsw_boost
xltx tx_on txh txhb vdd vddl_aux 0 trsw_lvl
xlrx rx_on rxh rxhb vdd vddl_aux 0 trsw_lvl

* boost load, its own shifter into the bypass gate buses
xlbo boost boosth boostb vdd vddl_aux 0 trsw_lvl
cbus_boosth boosth 0 3p
cbus_boostb boostb 0 3p
cbus_txh txh 0 3p
cbus_txhb txhb 0 3p
cbus_rxh rxh 0 3p
cbus_rxhb rxhb 0 3p

* kick load, the bias generator input and its wire
xkick_gate kick_drain kick 0 0 sg13_hv_nmos w=2u l=0.45u
xkick_drain vdd kick_drain 0 rhigh w=0.5u l=34u
cwire_kick kick 0 10f

.control
save v(tx_on) v(rx_on) v(boost) v(kick) v(boost_charge_n) v(xdut.boost_rc) v(xdut.kick_rc) vvddl#branch
tran 1n 44u 0 2n
let ivddl = -vvddl#branch

* power-up and moves under reset
* before vddl is present both outputs are undriven and only couple up from the shifter load
meas tran boost_up max v(boost) from=1.6u to=5.9u
meas tran kick_up max v(kick) from=1.6u to=5.9u
meas tran boost_reset_a max v(boost) from=20.95u to=21.9u
meas tran kick_reset_a max v(kick) from=20.95u to=21.9u
meas tran boost_reset_b max v(boost) from=28.95u to=29.9u
meas tran kick_reset_b max v(kick) from=28.95u to=29.9u
let boost_power_up_peak_v = boost_up
let kick_power_up_peak_v = kick_up
let boost_quiet_peak_v = max(boost_reset_a, boost_reset_b)
let kick_quiet_peak_v = max(kick_reset_a, kick_reset_b)
print kick_power_up_peak_v kick_quiet_peak_v

* change pulse, while the boost charger is enabled, and timer swing on the first change
meas tran pulse_rise when v(boost_charge_n)=half fall=1 td=6u
meas tran pulse_fall when v(boost_charge_n)=half rise=1 td=6u
meas tran boost_timer_top max v(xdut.boost_rc) from=6u to=6.1u
meas tran kick_timer_top max v(xdut.kick_rc) from=6u to=6.5u
let change_pulse_ns = (pulse_fall - pulse_rise)*1e9
let boost_timer_peak_v = boost_timer_top
let kick_timer_peak_v = kick_timer_top
print change_pulse_ns boost_timer_peak_v kick_timer_peak_v

* windows after each kind of change
* a reset change moves one input, a mode change moves both and the earlier one counts
set changes = ( iso_to_rx rx_to_tx tx_to_rx rx_to_iso iso_to_tx tx_to_iso )
set starts = ( 6u 10u 14u 18u 22u 26u )
set inputs = ( rx_on tx_on tx_on rx_on tx_on tx_on )
set both = ( 0 1 1 0 0 0 )
let kick_width_min_us = 1e6
let kick_width_max_us = 0
let boost_width_min_ns = 1e6
let boost_width_max_ns = 0
let boost_delay_max_ns = 0
let index = 1
while index <= 6
  set change = $changes[$&index]
  set start = $starts[$&index]
  set input = $inputs[$&index]
  set pair = $both[$&index]
  if $pair > 0
    meas tran tx_move when v(tx_on)=half cross=1 td=$start
    meas tran rx_move when v(rx_on)=half cross=1 td=$start
    let moved = min(tx_move, rx_move)
  else
    meas tran moved when v($input)=half cross=1 td=$start
  end
  meas tran kick_rise when v(kick)=half rise=1 td=$start
  meas tran kick_fall when v(kick)=half fall=1 td=$start
  let kick_width_{$change}_us = (kick_fall - kick_rise)*1e6
  let kick_width_min_us = min(kick_width_min_us, kick_width_{$change}_us)
  let kick_width_max_us = max(kick_width_max_us, kick_width_{$change}_us)
  print kick_width_{$change}_us
  if speed > 0.5
    meas tran boost_rise when v(boost)=half rise=1 td=$start
    meas tran boost_fall when v(boost)=half fall=1 td=$start
    let boost_width_{$change}_ns = (boost_fall - boost_rise)*1e9
    let boost_delay_{$change}_ns = (boost_rise - moved)*1e9
    let boost_width_min_ns = min(boost_width_min_ns, boost_width_{$change}_ns)
    let boost_width_max_ns = max(boost_width_max_ns, boost_width_{$change}_ns)
    let boost_delay_max_ns = max(boost_delay_max_ns, boost_delay_{$change}_ns)
    print boost_width_{$change}_ns boost_delay_{$change}_ns
  end
  let index = index + 1
end

* second change 20 ns after the first, near the end of its window
* the window's end is sought after the second change, because the first window may already have closed
meas tran second_move when v(tx_on)=half fall=1 td=34.01u
meas tran kick_last_fall when v(kick)=half fall=1 td=34u
let kick_after_second_us = (kick_last_fall - second_move)*1e6
print kick_after_second_us
if speed > 0.5
  meas tran restart_rise when v(boost)=half rise=1 td=34u
  meas tran restart_fall when v(boost)=half fall=1 td=34.021u
  meas tran restart_dip min v(boost) from=34.005u to=34.04u
  let boost_after_second_ns = (restart_fall - second_move)*1e9
  let boost_restart_min_v = restart_dip
  print boost_after_second_ns boost_restart_min_v
  print boost_width_min_ns boost_width_max_ns boost_delay_max_ns boost_power_up_peak_v boost_quiet_peak_v
else
  meas tran boost_any max v(boost) from=1.6u to=44u
  let boost_peak_v = boost_any
  print boost_peak_v
end
print kick_width_min_us kick_width_max_us

* idle current in isolation and rx long after the last change, and in tx 3 us after one,
* where the kick timer's decay tail still adds a little
meas tran idle_iso avg ivddl from=5u to=5.9u
meas tran idle_tx avg ivddl from=25u to=25.9u
meas tran idle_rx avg ivddl from=43u to=43.9u
let idle_rx_ua = idle_rx*1e6
let idle_tx_ua = idle_tx*1e6
let idle_iso_ua = idle_iso*1e6
let idle_ua = max(max(idle_rx_ua, idle_tx_ua), idle_iso_ua)
print idle_rx_ua idle_tx_ua idle_iso_ua idle_ua
.endc

.end

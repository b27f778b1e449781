trswitch idle current, tx then rx
.include sg13g2_stdcell.spice
.include spice/trsw_core.sp
* the flow's netlist, whose leakage is part of the static current
.include spice/trsw_top.sp
.include benches/harness.sp

* tx from the operating point, rx after t_rx, each averaged over the last microsecond of its slot
* the rx slot is three times the longest kick after a mode change (about 2.3 us)
.param t_rx=4u
.param t_end=11u

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* controls from vddl logic, 100 ps edges
vmode_source mode_source 0 pwl(0 {vddl} {t_rx} {vddl} {t_rx+100p} 0)
vspeed_source speed_source 0 0
vrst_source rst_source 0 {vddl}

* quiet ports
xharness ant tx rx mode speed rst_n 0 0 0 mode_source speed_source rst_source harness
xdut ant tx rx mode speed rst_n vdd vddl 0 trsw_top

.save i(vvdd) i(vvddl) v(xdut.xcore.vhalf) v(xdut.kick)
.csparam t_rx={t_rx}
.csparam t_end={t_end}
.csparam tx_from={t_rx-1u}
.csparam rx_from={t_end-1u}
.csparam kick_limit={vddl/2}
.control
* quiet runs stall at the antenna node with the default truncation tolerance
option trtol=1 klu
tran 1n $&t_end 0 50n
let idd = -(i(vvdd) + i(vvddl))
meas tran idd_tx_a avg idd from=$&tx_from to=$&t_rx
meas tran idd_rx_a avg idd from=$&rx_from to=$&t_end
meas tran kick_max_v max v(xdut.kick) from=$&rx_from to=$&t_end
let idd_tx_ua = idd_tx_a*1e6
let idd_rx_ua = idd_rx_a*1e6
let idd_ua = idd_tx_ua
if idd_rx_ua > idd_tx_ua
  let idd_ua = idd_rx_ua
end

* no figure while the kick still runs, because its current is not the idle current
if kick_max_v < $&kick_limit
  print idd_tx_ua idd_rx_ua idd_ua
else
  echo error: kick still on in the rx window
end
.endc
.end

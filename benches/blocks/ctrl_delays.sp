control delays of the flow's netlist in the macro, for the event-driven view
.include sg13g2_stdcell.spice
.include spice/trsw_core.sp
.include spice/trsw_top.sp
.include benches/harness.sp

* rx to tx at 100 ns, back to rx once the kick has ended, which ends the run
.param t_rise=100n
.param t_fall=3.5u
.param t_end={t_fall+100n}

.csparam half={vddl/2}
.csparam low={0.1*vddl}
.csparam high={0.9*vddl}
.csparam t_rise={t_rise}
.csparam t_fall={t_fall}
.csparam t_end={t_end}

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* controls from vddl logic, 100 ps edges, fast speed so that boost moves
vmode_source mode_source 0 pwl(0 0 {t_rise} 0 {t_rise+100p} {vddl} {t_fall} {vddl} {t_fall+100p} 0)
vspeed_source speed_source 0 {vddl}
vrst_source rst_source 0 {vddl}

* quiet ports
xharness ant tx rx mode speed rst_n 0 0 0 mode_source speed_source rst_source harness
xdut ant tx rx mode speed rst_n vdd vddl 0 trsw_top

.control
* quiet runs stall at the antenna node with the default truncation tolerance
option trtol=1 klu
save v(mode) v(xdut.tx_on) v(xdut.rx_on) v(xdut.xctrl.tx_late) v(xdut.xctrl.rx_late) v(xdut.boost_charge_n)
+ v(xdut.kick_charge_n) v(xdut.boost) v(xdut.kick) v(xdut.boost_high) v(xdut.kick_high)
tran 10p $&t_end 0 0.2n

* each edge from the crossing of the input that causes it, in ns
set edges = ( rise fall )
set starts = ( $&t_rise $&t_fall )
let index = 1
while index <= 2
  set edge = $edges[$&index]
  set start = $starts[$&index]
  meas tran mode_at when v(mode)=half cross=1 td=$start
  meas tran tx_at when v(xdut.tx_on)=half cross=1 td=$start
  meas tran rx_at when v(xdut.rx_on)=half cross=1 td=$start
  meas tran tx_late_at when v(xdut.xctrl.tx_late)=half cross=1 td=$start
  meas tran rx_late_at when v(xdut.xctrl.rx_late)=half cross=1 td=$start
  meas tran fire_at when v(xdut.boost_charge_n)=half fall=1 td=$start
  meas tran fire_end_at when v(xdut.boost_charge_n)=half rise=1 td=$start
  meas tran boost_at when v(xdut.boost)=half rise=1 td=$start
  meas tran kick_at when v(xdut.kick)=half rise=1 td=$start
  meas tran window_at when v(xdut.kick_charge_n)=half fall=1 td=$start
  meas tran sense_end_at when v(xdut.boost_high)=half fall=1 td=$start
  meas tran boost_end_at when v(xdut.boost)=half fall=1 td=$start
  meas tran window_end_at when v(xdut.kick_charge_n)=half rise=1 td=$start
  let {$edge}_tx_ns = (tx_at - mode_at)*1e9
  let {$edge}_rx_ns = (rx_at - mode_at)*1e9
  let {$edge}_tx_late_ns = (tx_late_at - mode_at)*1e9
  let {$edge}_rx_late_ns = (rx_late_at - mode_at)*1e9
  let {$edge}_fire_ns = (fire_at - mode_at)*1e9
  let {$edge}_fire_end_ns = (fire_end_at - mode_at)*1e9
  let {$edge}_boost_ns = (boost_at - mode_at)*1e9
  let {$edge}_kick_ns = (kick_at - mode_at)*1e9
  let {$edge}_window_ns = (window_at - mode_at)*1e9
  let {$edge}_boost_end_ns = (boost_end_at - sense_end_at)*1e9
  let {$edge}_window_end_ns = (window_end_at - sense_end_at)*1e9
  print {$edge}_tx_ns {$edge}_rx_ns {$edge}_tx_late_ns {$edge}_rx_late_ns {$edge}_fire_ns {$edge}_fire_end_ns
  print {$edge}_boost_ns {$edge}_kick_ns {$edge}_window_ns {$edge}_boost_end_ns {$edge}_window_end_ns
  let index = index + 1
end

* the kick ends once, after the rise of mode
meas tran kick_sense_end_at when v(xdut.kick_high)=half fall=1 td=$&t_rise
meas tran kick_end_at when v(xdut.kick)=half fall=1 td=$&t_rise
let kick_end_ns = (kick_end_at - kick_sense_end_at)*1e9
print kick_end_ns

* output edges, 10 to 90 %, after the rise of mode
set outputs = ( xdut.tx_on xdut.rx_on xdut.boost_charge_n xdut.kick_charge_n xdut.boost xdut.kick )
set names = ( tx rx boost_charge kick_charge boost kick )
let index = 1
while index <= 6
  set output = $outputs[$&index]
  set name = $names[$&index]
  meas tran up trig v($output) val=low rise=1 td=$&t_rise targ v($output) val=high rise=1 td=$&t_rise
  meas tran down trig v($output) val=high fall=1 td=$&t_rise targ v($output) val=low fall=1 td=$&t_rise
  let {$name}_rise_edge_ns = up*1e9
  let {$name}_fall_edge_ns = down*1e9
  print {$name}_rise_edge_ns {$name}_fall_edge_ns
  let index = index + 1
end
.endc
.end

control decode testbench
.include sg13g2_stdcell.spice
.include spice/trsw_ctrl.sp
.include spice/trsw_lvl.sp
.include spice/trsw_boost.sp

.csparam rail={vddl}
.csparam half={vddl/2}
.csparam low={0.1*vddl}
.csparam high={0.9*vddl}

* supplies ramp from zero, vdd first
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddl vddl 0 pwl(0 0 1.5u 0 1.6u {vddl})

* inputs, 100 ps edges, one state every 50 ns from 3 us
* states (rst_n mode): 00 01 11 10 11 01 00 10 00
vmode mode_source 0 pwl(0 0 3.05u 0 3.0501u {vddl} 3.15u {vddl} 3.1501u 0 3.2u 0 3.2001u {vddl}
+ 3.3u {vddl} 3.3001u 0)
vrst rst_source 0 pwl(0 0 3.1u 0 3.1001u {vddl} 3.25u {vddl} 3.2501u 0 3.35u 0 3.3501u {vddl}
+ 3.4u {vddl} 3.4001u 0)
rmode mode_source mode 100
rrst rst_source rst_n 100

xdut boost boost_charge_n boost_high kick kick_charge_n kick_high mode rst_n rx_on vddl tx_on vddl 0 trsw_ctrl

* loads as in the macro: the timers, and a shifter on each of tx_on, rx_on and boost
xtimers boost_charge_n kick_charge_n boost_high kick_high vddl 0 trsw_boost
xltx tx_on txh txhb vdd vddl 0 trsw_lvl
xlrx rx_on rxh rxhb vdd vddl 0 trsw_lvl
xlbo boost boosth boostb vdd vddl 0 trsw_lvl
cbus_txh txh 0 3p
cbus_txhb txhb 0 3p
cbus_rxh rxh 0 3p
cbus_rxhb rxhb 0 3p
cbus_boosth boosth 0 3p
cbus_boostb boostb 0 3p
xkick_gate kick_drain kick 0 0 sg13_hv_nmos w=2u l=0.45u
xkick_drain vdd kick_drain 0 rhigh w=0.5u l=34u
cwire_kick kick 0 10f

.control
save v(mode) v(rst_n) v(tx_on) v(rx_on) v(vddl)
tran 0.1n 3.5u 0 0.5n

* truth table, sampled at the end of each state and once before the first change
set times = ( 2.9u 3.045u 3.095u 3.145u 3.195u 3.245u 3.295u 3.345u 3.395u 3.495u )
set tx_expect = ( 0 0 0 1 0 1 0 0 0 0 )
set rx_expect = ( 0 0 0 0 1 0 0 0 1 0 )
let wrong_states = 0
let index = 1
while index <= 10
  set time = $times[$&index]
  set tx_bit = $tx_expect[$&index]
  set rx_bit = $rx_expect[$&index]
  meas tran tx_level find v(tx_on) at=$time
  meas tran rx_level find v(rx_on) at=$time
  if abs(tx_level - $tx_bit*rail) > low
    let wrong_states = wrong_states + 1
    echo wrong tx_on at $time
  end
  if abs(rx_level - $rx_bit*rail) > low
    let wrong_states = wrong_states + 1
    echo wrong rx_on at $time
  end
  let index = index + 1
end
print wrong_states

* delays from the input crossing to the output crossing
set names = ( tx_rise_rst tx_fall_mode rx_rise_mode tx_rise_mode rx_fall_mode tx_fall_rst rx_rise_rst rx_fall_rst )
set inputs = ( rst_n mode mode mode mode rst_n rst_n rst_n )
set outputs = ( tx_on tx_on rx_on tx_on rx_on tx_on rx_on rx_on )
set starts = ( 3.1u 3.15u 3.15u 3.2u 3.2u 3.25u 3.35u 3.4u )
let delay_max_ns = 0
let index = 1
while index <= 8
  set name = $names[$&index]
  set input = $inputs[$&index]
  set output = $outputs[$&index]
  set start = $starts[$&index]
  meas tran input_move when v($input)=half cross=1 td=$start
  meas tran output_move when v($output)=half cross=1 td=$start
  let delay_{$name}_ns = (output_move - input_move)*1e9
  let delay_max_ns = max(delay_max_ns, delay_{$name}_ns)
  print delay_{$name}_ns
  let index = index + 1
end

* output edges at the shifter inputs
meas tran tx_rise_time trig v(tx_on) val=low rise=1 td=3.1u targ v(tx_on) val=high rise=1 td=3.1u
meas tran tx_fall_time trig v(tx_on) val=high fall=1 td=3.15u targ v(tx_on) val=low fall=1 td=3.15u
meas tran rx_rise_time trig v(rx_on) val=low rise=1 td=3.15u targ v(rx_on) val=high rise=1 td=3.15u
meas tran rx_fall_time trig v(rx_on) val=high fall=1 td=3.2u targ v(rx_on) val=low fall=1 td=3.2u
let edge_max_ns = max(max(tx_rise_time, tx_fall_time), max(rx_rise_time, rx_fall_time))*1e9
print delay_max_ns edge_max_ns
.endc

.end

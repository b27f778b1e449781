trswitch function, rx tx rx sequence
.include sg13g2_stdcell.spice
.include spice/trsw_core.sp
* the controller's event-driven view, whose gates cost nothing between edges
.include benches/ctrl_view_delays.sp
.include benches/ctrl_view.sp
.include benches/harness.sp

.param slot={speed > 0.5 ? 1u : 2u}
* the first rx slot only leads into the change, since the operating point is already the settled rx state
.param t_tx=100n
.param t_rx={t_tx+slot}
.param t_end={t_rx+slot}
* 0 dBm available from each port
.param emf=0.6325

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* controls from vddl logic, 100 ps edges
vmode_source mode_source 0 pwl(0 0 {t_tx} 0 {t_tx+100p} {vddl} {t_rx} {vddl} {t_rx+100p} 0)
vspeed_source speed_source 0 {speed*vddl}
vrst_source rst_source 0 {vddl}

* tones only over the last 15 ns of the tx and last rx slots, so the steps can grow in between
.param lead=15n
vgate_tx gate_tx 0 pwl(0 0 {t_rx-lead} 0 {t_rx-lead+100p} 1 {t_rx} 1 {t_rx+100p} 0)
vgate_ant gate_ant 0 pwl(0 0 {t_end-lead} 0 {t_end-lead+100p} 1)
btx tx_source 0 v = {emf}*sin(2*3.14159265*2.4e9*time)*v(gate_tx)
bant ant_source 0 v = {emf}*sin(2*3.14159265*2.4e9*time)*v(gate_ant)
xharness ant tx rx mode speed rst_n ant_source tx_source 0 mode_source speed_source rst_source harness
xdut ant tx rx mode speed rst_n vdd vddl 0 trsw_top_view

.save v(ant) v(rx) v(gate_tx) v(tx_source) v(ant_source) v(xdut.xcore.vhalf) v(ctrl_point)
.csparam t_end={t_end}
.control
option trtol=1 klu
* the 5 ns cap between tones reads the same losses as 1 ns with a fifth fewer points
tran 20p $&t_end 0 5n
write function.raw v(ant) v(rx) v(gate_tx) v(tx_source) v(ant_source) v(ctrl_point)
meas tran vhalf_end_v find v(xdut.xcore.vhalf) at=$&t_end
.endc
.end

trswitch p1db, tx mode, tx to ant in power steps
.include sg13g2_stdcell.spice
.include spice/trsw_core.sp
* the controller's event-driven view, whose gates cost nothing between edges
.include benches/ctrl_view_delays.sp
.include benches/ctrl_view.sp
.include benches/harness.sp

* available power steps in dBm, the first one small-signal
* 10 dBm is already 0.08 dB (typical) to 0.2 dB (slow_cold) into compression, so the reference is -10 dBm.
* P1dB follows the supply, from about 15 dBm at 3.0 V to above 18 dBm at 3.6 V and -40 C, so the compression steps
* move up by 1.5 dB at 3.6 V and down by 1.5 dB at 3.0 V, where the lowest step is 13.5 dBm. The swing
* pumps the off RX arm's channel down in 20 to 35 ns, but at slow_cold the gain still recovers with a time
* constant of about 150 ns, which sets the first dwell. 80 ns dwells read P1dB 0.035 dB high at typical and
* 0.074 dB high at fast_hot. The post refuses steps whose remaining settling would move P1dB by more than
* 0.05 dB.
.param shift={vdd < 3.15 ? -1 : (vdd > 3.45 ? 1 : 0)}
.param p0=-10
.param p1={15+1.5*shift}
.param p2={16.5+1.5*shift}
.param p3={18+1.5*shift}
.param dwell0=20n
.param dwell1=150n
* the later steps start near their settled state
.param dwell2=110n
.param dwell3=70n
.param ramp=1n
.param t_start=2n
.param t1={t_start+dwell0}
.param t2={t1+dwell1}
.param t3={t2+dwell2}
.param t_end={t3+dwell3}

* emf amplitude for an available power in dBm
.func emf(p) {2*sqrt(0.1*pwr(10, p/10))}

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* controls from vddl logic, held in tx mode
vmode_source mode_source 0 {vddl}
vspeed_source speed_source 0 {speed*vddl}
vrst_source rst_source 0 {vddl}

* tone amplitude, stepped
vamp amp 0 pwl(0 0 {t_start} 0 {t_start+ramp} {emf(p0)}
+ {t1} {emf(p0)} {t1+ramp} {emf(p1)} {t2} {emf(p1)} {t2+ramp} {emf(p2)} {t3} {emf(p2)} {t3+ramp} {emf(p3)})
* step index, -1 before the tone
vstep step 0 pwl(0 -1 {t_start} -1 {t_start+ramp} 0 {t1} 0 {t1+ramp} 1 {t2} 1 {t2+ramp} 2 {t3} 2 {t3+ramp} 3)

* tone into the tx port
btx tx_source 0 v = v(amp)*sin(2*3.14159265*2.4e9*time)
xharness ant tx rx mode speed rst_n 0 tx_source 0 mode_source speed_source rst_source harness
xdut ant tx rx mode speed rst_n vdd vddl 0 trsw_top_view

.save v(ant) v(tx_source) v(step) v(xdut.xcore.vhalf)
+ v(xdut.xcore.xatx.n0) v(xdut.xcore.xatx.n1) v(xdut.xcore.xatx.n2) v(xdut.xcore.xatx.n3) v(xdut.xcore.xatx.pgg) v(xdut.xcore.xatx.pgw)
+ v(xdut.xcore.xatx.pcg0) v(xdut.xcore.xatx.pcg1) v(xdut.xcore.xatx.pcg2) v(xdut.xcore.xatx.pcg3)
+ v(xdut.xcore.xatx.pcw0) v(xdut.xcore.xatx.pcw1) v(xdut.xcore.xatx.pcw2) v(xdut.xcore.xatx.pcw3)
+ v(xdut.xcore.xarx.n0) v(xdut.xcore.xarx.n1) v(xdut.xcore.xarx.n2) v(xdut.xcore.xarx.n3) v(xdut.xcore.xarx.pgg) v(xdut.xcore.xarx.pgw)
+ v(xdut.xcore.xarx.pcg0) v(xdut.xcore.xarx.pcg1) v(xdut.xcore.xarx.pcg2) v(xdut.xcore.xarx.pcg3)
+ v(xdut.xcore.xarx.pcw0) v(xdut.xcore.xarx.pcw1) v(xdut.xcore.xarx.pcw2) v(xdut.xcore.xarx.pcw3)
.csparam t_end={t_end}
.control
* XSPICE devices cut trtol to 1 unless xtrtol is set, which doubles the time points, so the default is kept
set xtrtol=7
option klu
* The 10 ps step cap holds gear's damping of the tone, so reltol is looser than the global 1e-4. With a
* 20 ps cap P1dB reads 0.3 dB high at slow_hot, and trapezoidal integration at 20 ps 0.14 dB high.
option reltol=1e-3
tran 10p $&t_end 0 10p
write p1db.raw
.endc
.end

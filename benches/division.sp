trswitch off-stack division at 15 dBm, rx arm in tx mode and tx arm in rx and isolation modes
.include spice/trsw_core.sp
.include benches/harness.sp

.param t_end=10n
* the off tx arm's inner nodes settle more slowly, 0.004 higher shares at 8 ns
.param t_tx_off=16n
* 15 dBm available from the tx port
.param emf={sqrt(8*50*1e-3*10**1.5)}

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* the controller's outputs held as it holds them with no change pending, tx mode first, each mode from its own
* operating point. It is static here and half the transistors, so it is left out.
vtx_on tx_on 0 {vddl}
vrx_on rx_on 0 0
vboost boost 0 0
vkick kick 0 0

* port sources
vtx tx_source 0 sin(0 {emf} 2.4g)
xharness ant tx rx mode speed rst_n 0 tx_source 0 0 0 0 harness
xdut ant tx rx tx_on rx_on boost kick vdd vddl 0 trsw_core

.save v(ant) v(xdut.xarx.n0) v(xdut.xarx.n1) v(xdut.xarx.n2) v(xdut.xarx.n3)
+ v(xdut.xatx.n0) v(xdut.xatx.n1) v(xdut.xatx.n2) v(xdut.xatx.n3)
.csparam t_end={t_end}
.csparam t_tx_off={t_tx_off}
.csparam vddl_v={vddl}
.control
* the 10 ps step cap holds the accuracy, so reltol is looser than the global 1e-4
option reltol=1e-3 klu
tran 10p $&t_end 0 10p
write division.raw v(ant) v(xdut.xarx.n0) v(xdut.xarx.n1) v(xdut.xarx.n2) v(xdut.xarx.n3)

* off tx arm, rx mode, then isolation
alter vtx_on dc = 0
alter vrx_on dc = $&vddl_v
tran 10p $&t_tx_off 0 10p
write division_rx.raw v(xdut.xatx.n0) v(xdut.xatx.n1) v(xdut.xatx.n2) v(xdut.xatx.n3)
alter vrx_on dc = 0
tran 10p $&t_tx_off 0 10p
write division_isolation.raw v(xdut.xatx.n0) v(xdut.xatx.n1) v(xdut.xatx.n2) v(xdut.xatx.n3)
.endc
.end

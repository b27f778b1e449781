trswitch switching, rx to tx and back to rx
.include sg13g2_stdcell.spice
.include spice/trsw_top.sp
.include benches/harness.sp

* 0 dBm available from each port
.param emf=0.6325

* edges, each followed by a settled tail in the new mode
.param hold={speed > 0.5 ? 1u : 1.5u}
.param t_rxtx=40n
.param t_txrx={t_rxtx+hold}
.param t_end={t_txrx+hold}

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* controls from vddl logic, 100 ps edges
vmode_source mode_source 0 pwl(0 0 {t_rxtx} 0 {t_rxtx+100p} {vddl} {t_txrx} {vddl} {t_txrx+100p} 0)
vspeed_source speed_source 0 {speed*vddl}
vrst_source rst_source 0 {vddl}

* tone gates
* The tone runs without a break only across the edge and the boost window. After that it is sampled
* in 2.5 ns bursts (the rf path settles within 1 ns), every 20 or 25 ns while the envelope can still cross
* the 1 dB band and every 100 ns in the tail, because a continuous tone over the whole recharge
* would take far too long to simulate. The hold must stay a multiple of both burst periods.
.param lead=3n
.param burst=2.5n
.param cont={speed > 0.5 ? 80n : 25n}
.param dense={speed > 0.5 ? 20n : 25n}
.param dense_end={speed > 0.5 ? 200n : 800n}
.param sparse=100n
vdense dense 0 pulse(0 1 {t_rxtx+5n} 100p 100p {burst} {dense})
vsparse sparse 0 pulse(0 1 {t_rxtx+50n} 100p 100p {burst} {sparse})
vcont_tx cont_tx 0 pwl(0 0 {t_rxtx-lead} 0 {t_rxtx-lead+100p} 1 {t_rxtx+cont} 1 {t_rxtx+cont+100p} 0)
vcont_ant cont_ant 0 pwl(0 0 {t_txrx-lead} 0 {t_txrx-lead+100p} 1 {t_txrx+cont} 1 {t_txrx+cont+100p} 0)
vspan_dense span_dense 0 pwl(0 0 {t_rxtx+cont} 0 {t_rxtx+cont+100p} 1 {t_rxtx+dense_end} 1 {t_rxtx+dense_end+100p} 0
+ {t_txrx+cont} 0 {t_txrx+cont+100p} 1 {t_txrx+dense_end} 1 {t_txrx+dense_end+100p} 0)
vspan_sparse span_sparse 0 pwl(0 0 {t_rxtx+dense_end} 0 {t_rxtx+dense_end+100p} 1 {t_txrx-20n} 1 {t_txrx-20n+100p} 0
+ {t_txrx+dense_end} 0 {t_txrx+dense_end+100p} 1 {t_end-20n} 1 {t_end-20n+100p} 0)
bsampled sampled 0 v = v(dense)*v(span_dense) + v(sparse)*v(span_sparse)
bgate_tx gate_tx 0 v = v(cont_tx) + v(sampled)*(time < {t_txrx} ? 1 : 0)
bgate_ant gate_ant 0 v = v(cont_ant) + v(sampled)*(time > {t_txrx} ? 1 : 0)

* port sources
btx tx_source 0 v = {emf}*sin(2*3.14159265*2.4e9*time)*v(gate_tx)
bant ant_source 0 v = {emf}*sin(2*3.14159265*2.4e9*time)*v(gate_ant)
xharness ant tx rx mode speed rst_n ant_source tx_source 0 mode_source speed_source rst_source harness
xdut ant tx rx mode speed rst_n vdd vddl 0 trsw_top

.save v(ant) v(rx) v(mode) v(vddl) v(gate_tx) v(gate_ant)
.csparam t_end={t_end}
.control
tran 20p $&t_end 0 1n
write switching.raw v(ant) v(rx) v(mode) v(vddl) v(gate_tx) v(gate_ant)
.endc
.end

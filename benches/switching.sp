trswitch switching, tx to rx and rx to tx, each from a state held past the kick timer
.include sg13g2_stdcell.spice
.include spice/trsw_core.sp
* the controller's event-driven view, whose gates cost nothing between edges
.include benches/ctrl_view_delays.sp
.include benches/ctrl_view.sp
.include benches/harness.sp
.option klu

* 0 dBm available from each port
.param emf=0.6325

* edges, each followed by a settled tail in the new mode
* Edges, burst periods and the holds are whole numbers of tone cycles, so every burst samples the same cycle.
* The first change, from the operating point, only sets up the hold and carries no tone. The two that
* are judged each come after 3 us with no tone, past the kick timer's 2.2 us at every corner, where only
* the holding followers keep vhalf.
.param hold={speed > 0.5 ? 500n : 1.1u}
.param held=3u
.param t_rxtx=40n
.param t_txrx={t_rxtx+held}
.param t_rxtx_held={t_txrx+held}
.param t_end={t_rxtx_held+hold}

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* controls from vddl logic, 100 ps edges
vmode_source mode_source 0 pwl(0 0 {t_rxtx} 0 {t_rxtx+100p} {vddl} {t_txrx} {vddl} {t_txrx+100p} 0
+ {t_rxtx_held} 0 {t_rxtx_held+100p} {vddl})
vspeed_source speed_source 0 {speed*vddl}
vrst_source rst_source 0 {vddl}

* tone gates
* The tone runs without a break from 3 ns before each edge to 32 ns after it at fast speed, past the 30 ns
* limit, and to 5 ns after it at normal speed. After that it is sampled in 2 ns bursts, of which the post
* keeps the one whole cycle after the path has settled. Bursts come every 20 ns up to 65 ns after the edge
* at fast speed, and every 25 ns from 105 to 405 ns at normal speed, past the 400 ns limit, so that a later
* crossing reads as a failing figure. In the tail they come every 200 ns up to 50 ns before the end of the
* hold, with one more 100 ns before the last, so the last two give the steady level and the tail check.
* Each train is a counted pulse, because a free-running pulse source breaks the step in every gap.
.param lead=3n
.param cont={speed > 0.5 ? 32n : 5n}
.param burst=2n
.param dense={speed > 0.5 ? 20n : 25n}
.param dense_first={speed > 0.5 ? 45n : 105n}
.param dense_count={speed > 0.5 ? 2 : 13}
.param sparse=200n
.param sparse_first={speed > 0.5 ? 250n : 450n}
.param sparse_count={floor((hold-50n-sparse_first)/sparse+1.5)}
.param last={hold-150n}

.subckt tone_gate gate edge=0
vcont cont 0 pwl(0 0 {edge-lead} 0 {edge-lead+100p} 1 {edge+cont} 1 {edge+cont+100p} 0)
vdense dense 0 pulse(0 1 {edge+dense_first} 100p 100p {burst} {dense} {dense_count})
vsparse sparse 0 pulse(0 1 {edge+sparse_first} 100p 100p {burst} {sparse} {sparse_count})
vlast last 0 pulse(0 1 {edge+last} 100p 100p {burst} {sparse} 1)
bgate gate 0 v = v(cont) + v(dense) + v(sparse) + v(last)
.ends
xgate_tx gate_tx tone_gate edge={t_rxtx_held}
xgate_ant gate_ant tone_gate edge={t_txrx}

* port sources
btx tx_source 0 v = {emf}*sin(2*3.14159265*2.4e9*time)*v(gate_tx)
bant ant_source 0 v = {emf}*sin(2*3.14159265*2.4e9*time)*v(gate_ant)
xharness ant tx rx mode speed rst_n ant_source tx_source 0 mode_source speed_source rst_source harness
xdut ant tx rx mode speed rst_n vdd vddl 0 trsw_top_view

.save v(ant) v(rx) v(mode) v(vddl) v(gate_tx) v(gate_ant) v(ctrl_point) v(xdut.kick)
.csparam t_end={t_end}
.control
* XSPICE devices cut trtol to 1 unless xtrtol is set, which doubles the time points, so the default is kept
* 2 ns step cap, which moves the settling times by at most 0.09 ns against 1 ns
set xtrtol=7
tran 20p $&t_end 0 2n
write switching.raw v(ant) v(rx) v(mode) v(vddl) v(gate_tx) v(gate_ant) v(ctrl_point) v(xdut.kick)
.endc
.end

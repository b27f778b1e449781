trswitch device stress and isolation across an rx to tx change with 15 dBm at tx, and a short rx pulse
.include sg13g2_stdcell.spice
.include spice/trsw_core.sp
* The flow's netlist, not the event-driven view: the rx peak moves by 0.16 dB when the mode edge moves by
* 5 ps, so change_iso_db follows the view's timing errors of a few ps.
.include spice/trsw_top.sp
.include benches/harness.sp

* 15 dBm available from the tx port, from the rx-mode operating point on
.param emf={sqrt(8*50*1e-3*10**1.5)}
.param t_edge=20n
* every figure peaks within 100 ns of a normal edge at every corner, and the lowest node comes last
* after a fast edge (30 ns in at fast_hot)
* At fast speed an 8 ns rx pulse follows 30 ns after the change, and its second edge comes inside the boost
* window of its first. Every row's figure peaks within 20 ns of the pulse's end at every corner. At normal
* speed no bypass opens, and the run keeps the one change.
.param t_pulse={t_edge+30n}
.param pulse=8n
.param pulse_level={speed > 0.5 ? 0 : vddl}
.param t_end={speed > 0.5 ? t_pulse + pulse + 25n : t_edge + 120n}

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* controls from vddl logic, 100 ps edges
vmode_source mode_source 0 pwl(0 0 {t_edge} 0 {t_edge+100p} {vddl} {t_pulse} {vddl} {t_pulse+100p} {pulse_level}
+ {t_pulse+pulse} {pulse_level} {t_pulse+pulse+100p} {vddl})
vspeed_source speed_source 0 {speed*vddl}
vrst_source rst_source 0 {vddl}

* port sources
vtx tx_source 0 sin(0 {emf} 2.4g)
xharness ant tx rx mode speed rst_n 0 tx_source 0 mode_source speed_source rst_source harness
xdut ant tx rx mode speed rst_n vdd vddl 0 trsw_top

.csparam t_end={t_end}
.control
set arms = ( xatx xarx xash )
set nodes = ( n0 n1 n2 n3 g1 g2 g3 )
set vectors = ( v(vdd) v(vddl) v(mode) v(rx) v(tx_source) )
foreach arm $arms
  foreach node $nodes
    set vectors = ( $vectors v(xdut.xcore.{$arm}.{$node}) )
  end
end

* bypass wells, gates and the bus ends of the bypasses
set bypass_nodes = ( xg pgw pcw0 pcw1 pcw2 pcw3 pgg ngg )
set buses = ( gtx grx gsh ctx crx csh )
foreach arm $arms
  foreach node $bypass_nodes
    set vectors = ( $vectors v(xdut.xcore.{$arm}.{$node}) )
  end
end
foreach bus $buses
  set vectors = ( $vectors v(xdut.xcore.{$bus}) )
end
save $vectors
* the 10 ps step cap holds the accuracy, so reltol is looser than the global 1e-4
option reltol=1e-3 klu
tran 10p $&t_end 0 10p
write stress.raw $vectors
.endc
.end

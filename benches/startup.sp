trswitch start-up, vdd first, vddl first and vdd alone
* 1 Tohm from every node to ground: without it the ramps stall on nodes that float before the supplies rise
.option rshunt=1e12
.include sg13g2_stdcell.spice
.include spice/trsw_core.sp
* the flow's netlist, whose behaviour on the supply ramps is judged here
.include spice/trsw_top.sp
.include benches/harness.sp

.param ramp=10u
.param t_end=230u

* one macro in the harness, its ports quiet
.subckt powered vdd vddl mode_source speed_source rst_source
xharness ant tx rx mode speed rst_n 0 0 0 mode_source speed_source rst_source harness
xdut ant tx rx mode speed rst_n vdd vddl 0 trsw_top
.ends

* supply ramps, the later one of each case starting as the earlier one ends
vvdd_first vdd_first 0 pwl(0 0 {ramp} {vdd})
vvddl_first_late vddl_first 0 pwl(0 0 {ramp} 0 {2*ramp} {vddl})
vvddl_early vddl_early 0 pwl(0 0 {ramp} {vddl})
vvdd_late vdd_late 0 pwl(0 0 {ramp} 0 {2*ramp} {vdd})
vvdd_alone vdd_alone 0 pwl(0 0 {ramp} 0 {2*ramp} {vdd})
vvddl_absent vddl_absent 0 0

* rx mode once vddl is up, so that the arms leave isolation when it arrives
vmode_source mode_source 0 0
vspeed_source speed_source 0 0
vrst_first rst_first 0 pwl(0 0 {ramp} 0 {2*ramp} {vddl})
vrst_early rst_early 0 pwl(0 0 {ramp} {vddl})

xvdd_first vdd_first vddl_first mode_source speed_source rst_first powered
xvddl_first vdd_late vddl_early mode_source speed_source rst_early powered
xvdd_alone vdd_alone vddl_absent mode_source speed_source mode_source powered

.csparam t_end={t_end}
.control
set cases = ( vdd_first vddl_first vdd_alone )
set probes = ( vhalf gtx ctx grx crx gsh csh )
set vectors = ( v(vdd_first) v(vddl_first) v(vdd_late) v(vddl_early) v(vdd_alone) )
foreach case $cases
  foreach probe $probes
    set vectors = ( $vectors v(x{$case}.xdut.xcore.{$probe}) )
  end
end
save $vectors
* steps capped at 100 ns: with 1 us the shifters' switching as vddl ramps stalls at slow_cold, and with 200 ns
* the antenna node stalled at 18 us at slow_cold in one clean-clone run
* gear's truncation tolerance relaxed: at slow_cold and fast_hot the ramps otherwise stall on the arm gates
option trtol=1 klu
tran 100n $&t_end 0 100n
write startup.raw $vectors
.endc
.end

channel bypass resistance in both boost states
* one channel bypass as drawn in trsw_arm_tx, its channel at vdd/2 with 10 mV across it
vvdd vdd 0 {vdd}
.csparam vdd={vdd}
vsource bus 0 {vdd/2}
vdrain node 0 {vdd/2 + 0.01}
vgate gate 0 0
xbypass node gate bus vdd sg13_hv_pmos w=20u l=0.45u ng=4

.control
op
let r_on_ohm = 0.01/abs(i(vdrain))
alter vgate dc = $&vdd
op
let r_off_mohm = 0.01/abs(i(vdrain))/1e6
let r_on_ohm = op1.r_on_ohm
print r_on_ohm r_off_mohm
.endc
.end

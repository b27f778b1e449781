level shifter testbench
.include sg13g2_stdcell.spice
.include spice/trsw_lvl.sp
.include spice/trsw_drv.sp

* supplies ramp from zero, vddl at 20 us
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddl vddl 0 pwl(0 0 20u 0 21u {vddl})

* in high at 30 us, low at 40 us, 100 ps edges into the logic cell
vcontrol control_source 0 pwl(0 0 30u 0 30.0001u {vddl} 40u {vddl} 40.0001u 0)
rcontrol control_source control 100
xgate in control vddl vddl 0 sg13g2_and2_2

xlvl in out outb vdd vddl 0 trsw_lvl

* load as the rx shifter sees it: one driver straight and one reversed, on their own supply
vvdd_load vdd_load 0 pwl(0 0 1u {vdd})
vhalf half_source 0 pwl(0 0 1u {vdd/2})
rhalf half_source vhalf 3
chalf vhalf 0 200p
xdrv out outb 0 xdrv_bypass gbus cbus vdd_load vhalf 0 trsw_drv
xdrv_reversed outb out 0 xdrv_reversed_bypass gbus_reversed cbus_reversed vdd_load vhalf 0 trsw_drv
xcg gbus 0 cap_cmim w=30u l=30u
xcc cbus 0 cap_cmim w=30u l=30u
xcg_reversed gbus_reversed 0 cap_cmim w=30u l=30u
xcc_reversed cbus_reversed 0 cap_cmim w=30u l=30u

.control
save v(vdd) v(vddl) v(control) v(in) v(out) v(outb) vvdd#branch vvddl#branch
tran 10p 45u 0 2n

let full = v(vdd)[length(v(vdd))-1]
let low = v(vddl)[length(v(vddl))-1]
let mid = full/2
let lo = 0.1*full
let hi = 0.9*full
let in_mid = low/2

* vdd alone
meas tran out_alone find v(out) at=19u
meas tran outb_alone find v(outb) at=19u
meas tran out_alone_peak max v(out) from=0 to=20u

* idle currents, in low then in high
meas tran idd_low avg vvdd#branch from=25u to=29.9u
meas tran iddl_low avg vvddl#branch from=25u to=29.9u
meas tran idd_high avg vvdd#branch from=35u to=39.9u
meas tran iddl_high avg vvddl#branch from=35u to=39.9u

* delays from the shifter input
meas tran out_rise trig v(in) val=in_mid rise=1 td=29.9u targ v(out) val=mid rise=1 td=29.9u
meas tran outb_fall trig v(in) val=in_mid rise=1 td=29.9u targ v(outb) val=mid fall=1 td=29.9u
meas tran out_fall trig v(in) val=in_mid fall=1 td=39.9u targ v(out) val=mid fall=1 td=39.9u
meas tran outb_rise trig v(in) val=in_mid fall=1 td=39.9u targ v(outb) val=mid rise=1 td=39.9u
meas tran gate_rise trig v(control) val=in_mid rise=1 td=29.9u targ v(in) val=in_mid rise=1 td=29.9u
meas tran gate_fall trig v(control) val=in_mid fall=1 td=39.9u targ v(in) val=in_mid fall=1 td=39.9u

* edges
meas tran out_rise_edge trig v(out) val=lo rise=1 td=29.9u targ v(out) val=hi rise=1 td=29.9u
meas tran out_fall_edge trig v(out) val=hi fall=1 td=39.9u targ v(out) val=lo fall=1 td=39.9u

let out_alone_v = out_alone
let outb_alone_v = outb_alone
let out_alone_peak_v = out_alone_peak
let idd_in_low_ua = -idd_low*1e6
let iddl_in_low_ua = -iddl_low*1e6
let idd_in_high_ua = -idd_high*1e6
let iddl_in_high_ua = -iddl_high*1e6
let delay_out_rise_ns = out_rise*1e9
let delay_outb_fall_ns = outb_fall*1e9
let delay_out_fall_ns = out_fall*1e9
let delay_outb_rise_ns = outb_rise*1e9
let delay_gate_rise_ns = gate_rise*1e9
let delay_gate_fall_ns = gate_fall*1e9
let out_rise_edge_ns = out_rise_edge*1e9
let out_fall_edge_ns = out_fall_edge*1e9

* both outputs stay high for a moment at each edge; the drivers rely on it to break before make
let overlap_in_rise_ns = (outb_fall - out_rise)*1e9
let overlap_in_fall_ns = (out_fall - outb_rise)*1e9

print out_alone_v outb_alone_v out_alone_peak_v
print idd_in_low_ua iddl_in_low_ua idd_in_high_ua iddl_in_high_ua
print delay_out_rise_ns delay_outb_fall_ns delay_out_fall_ns delay_outb_rise_ns delay_gate_rise_ns delay_gate_fall_ns
print out_rise_edge_ns out_fall_edge_ns overlap_in_rise_ns overlap_in_fall_ns
.endc

.end

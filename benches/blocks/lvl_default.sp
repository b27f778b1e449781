lvl_default
.include sg13g2_stdcell.spice
.include spice/trsw_lvl.sp

* supplies, vdd alone for the first 100 us
vvdd vdd 0 pwl(0 0 10u {vdd})
vvddl vddl 0 pwl(0 0 100u 0 110u {vddl})

* input follows vddl, then low at 130 us and high again at 140 us
vin drive 0 pwl(0 0 100u 0 110u {vddl} 130u {vddl} 130.0001u 0 140u 0 140.0001u {vddl})
rin drive in 100

xlvl in out outb vdd vddl 0 trsw_lvl

* next-stage gates
cload_out out 0 3p
cload_outb outb 0 3p

.control
set wr_singlescale
tran 1n 150u 0 50n
meas tran out_50us find v(out) at=50u
meas tran outb_50us find v(outb) at=50u
meas tran out_100us find v(out) at=100u
meas tran outb_100us find v(outb) at=100u
meas tran idd_absent avg i(vvdd) from=60u to=100u
meas tran vddl_release find v(vddl) when v(out)=1.5 rise=1
meas tran out_in1 find v(out) at=128u
meas tran outb_in1 find v(outb) at=128u
meas tran idd_in1 avg i(vvdd) from=120u to=129u
meas tran iddl_in1 avg i(vvddl) from=120u to=129u
meas tran out_in0 find v(out) at=139u
meas tran outb_in0 find v(outb) at=139u
meas tran idd_in0 avg i(vvdd) from=135u to=139.5u
meas tran iddl_in0 avg i(vvddl) from=135u to=139.5u
let vdd_final = v(vdd)[length(v(vdd))-1]
let lo = 0.1*vdd_final
let hi = 0.9*vdd_final
let mid = 0.5*vdd_final
meas tran out_fall trig v(out) val=hi fall=1 td=129u targ v(out) val=lo fall=1 td=129u
meas tran outb_rise trig v(outb) val=lo rise=1 td=129u targ v(outb) val=hi rise=1 td=129u
meas tran out_rise trig v(out) val=lo rise=1 td=139u targ v(out) val=hi rise=1 td=139u
meas tran outb_fall trig v(outb) val=hi fall=1 td=139u targ v(outb) val=lo fall=1 td=139u
meas tran delay_fall trig v(in) val=0.5 fall=1 td=129u targ v(out) val=mid fall=1 td=129u
meas tran delay_rise trig v(in) val=0.5 rise=1 td=139u targ v(out) val=mid rise=1 td=139u
let idd_vddl_absent_ua = -idd_absent*1e6
let idd_in1_ua = -idd_in1*1e6
let iddl_in1_ua = -iddl_in1*1e6
let idd_in0_ua = -idd_in0*1e6
let iddl_in0_ua = -iddl_in0*1e6
let out_fall_ns = out_fall*1e9
let outb_rise_ns = outb_rise*1e9
let out_rise_ns = out_rise*1e9
let outb_fall_ns = outb_fall*1e9
let delay_fall_ns = delay_fall*1e9
let delay_rise_ns = delay_rise*1e9
print out_50us outb_50us out_100us outb_100us idd_vddl_absent_ua vddl_release
print out_in1 outb_in1 idd_in1_ua iddl_in1_ua out_in0 outb_in0 idd_in0_ua iddl_in0_ua
print out_fall_ns outb_rise_ns out_rise_ns outb_fall_ns delay_fall_ns delay_rise_ns
.endc
.end

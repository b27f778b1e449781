level shifter default state testbench
.include sg13g2_stdcell.spice
.include spice/trsw_lvl.sp
.include spice/trsw_drv.sp

* shifter with its logic cell and its two drivers, as the rx shifter in the top
.subckt stage control out outb vdd vddl vhalf
xgate in control vddl vddl 0 sg13g2_and2_2
xlvl in out outb vdd vddl 0 trsw_lvl
xdrv out outb 0 xdrv_bypass gbus cbus vdd vhalf 0 trsw_drv
xdrv_reversed outb out 0 xdrv_reversed_bypass gbus_reversed cbus_reversed vdd vhalf 0 trsw_drv
xcg gbus 0 cap_cmim w=30u l=30u
xcc cbus 0 cap_cmim w=30u l=30u
xcg_reversed gbus_reversed 0 cap_cmim w=30u l=30u
xcc_reversed cbus_reversed 0 cap_cmim w=30u l=30u
.ends

* vdd alone with three ramp times
vvdd_fast vdd_fast 0 pwl(0 0 100n {vdd})
vvdd_mid vdd_mid 0 pwl(0 0 10u {vdd})
vvdd_slow vdd_slow 0 pwl(0 0 100u {vdd})

* vhalf through the follower's source resistance and decoupling
vhalf_fast half_source_fast 0 pwl(0 0 100n {vdd/2})
vhalf_mid half_source_mid 0 pwl(0 0 10u {vdd/2})
vhalf_slow half_source_slow 0 pwl(0 0 100u {vdd/2})
rhalf_fast half_source_fast half_fast 3
rhalf_mid half_source_mid half_mid 3
rhalf_slow half_source_slow half_slow 3
chalf_fast half_fast 0 200p
chalf_mid half_mid 0 200p
chalf_slow half_slow 0 200p

* vddl and the input rise together at 150 us, then the input toggles and vddl is lost at 180 us
vvddl vddl 0 pwl(0 0 150u 0 151u {vddl} 180u {vddl} 185u 0)
vcontrol control_source 0 pwl(0 0 150u 0 151u {vddl} 165u {vddl} 165.0001u 0 170u 0 170.0001u {vddl} 180u {vddl} 185u 0)
rcontrol control_source control 100

xfast control out_fast outb_fast vdd_fast vddl half_fast stage
xmid control out_mid outb_mid vdd_mid vddl half_mid stage
xslow control out_slow outb_slow vdd_slow vddl half_slow stage

.control
save v(vddl) v(vdd_mid)
foreach ramp fast mid slow
  save v(out_{$ramp}) v(outb_{$ramp})
end
* The latches flip slowly while vddl ramps. Without both trtol=1 and a 5 ns step the transient
* stopped at one of those flips (timestep too small) at some corners.
option trtol=1
tran 10p 200u 0 5n

let full = v(vdd_mid)[length(v(vdd_mid))-1]
let mid = full/2

foreach ramp fast mid slow

  * vdd alone
  meas tran out_alone_{$ramp} find v(out_{$ramp}) at=145u
  meas tran outb_alone_{$ramp} find v(outb_{$ramp}) at=145u
  meas tran out_peak_{$ramp} max v(out_{$ramp}) from=0 to=150u

  * vddl present, input high and toggled
  meas tran release_{$ramp} find v(vddl) when v(out_{$ramp})=mid rise=1 td=149u
  meas tran out_high_{$ramp} find v(out_{$ramp}) at=179u
  meas tran out_low_{$ramp} find v(out_{$ramp}) at=169u

  * vddl lost
  meas tran loss_{$ramp} trig v(vddl) val=0.6 fall=1 td=179u targ v(out_{$ramp}) val=mid fall=1 td=179u
  meas tran out_lost_{$ramp} find v(out_{$ramp}) at=199u
  meas tran outb_lost_{$ramp} find v(outb_{$ramp}) at=199u

end

foreach ramp fast mid slow
  let out_vdd_alone_v_{$ramp} = out_alone_{$ramp}
  let outb_vdd_alone_v_{$ramp} = outb_alone_{$ramp}
  let out_ramp_peak_v_{$ramp} = out_peak_{$ramp}
  let vddl_release_v_{$ramp} = release_{$ramp}
  let out_vddl_high_v_{$ramp} = out_high_{$ramp}
  let out_in_low_v_{$ramp} = out_low_{$ramp}
  let vddl_loss_us_{$ramp} = loss_{$ramp}*1e6
  let out_vddl_lost_v_{$ramp} = out_lost_{$ramp}
  let outb_vddl_lost_v_{$ramp} = outb_lost_{$ramp}
  print out_vdd_alone_v_{$ramp} outb_vdd_alone_v_{$ramp} out_ramp_peak_v_{$ramp} vddl_release_v_{$ramp}
  print out_in_low_v_{$ramp} out_vddl_high_v_{$ramp} vddl_loss_us_{$ramp} out_vddl_lost_v_{$ramp} outb_vddl_lost_v_{$ramp}
end
.endc

.end

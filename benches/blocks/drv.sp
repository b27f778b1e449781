arm driver testbench
.include sg13g2_stdcell.spice
.include spice/trsw_lvl.sp
.include spice/trsw_drv.sp
.include spice/trsw_arm_rx.sp
.include spice/trsw_arm_sh.sp

* rx control path as in the top: the shifter feeds the rx driver and, reversed, the shunt driver
.subckt path control boost boostb vdd vddl vhalf
xgate rx_on control vddl vddl 0 sg13g2_and2_2
xlvl rx_on rxh rxhb vdd vddl 0 trsw_lvl
xdrx rxh rxhb boost bypass_rx grx crx vdd vhalf 0 trsw_drv
xdsh rxhb rxh boost bypass_sh gsh csh vdd vhalf 0 trsw_drv
xarx ant rx grx crx boost boostb bypass_rx vdd 0 trsw_arm_rx
xash rx_sh 0 gsh csh boost boostb bypass_sh vdd 0 trsw_arm_sh
rant ant 0 50
rrx rx 0 50
rsh rx_sh 0 50
.ends

* two copies on their own supplies: normal networks, and the bypasses held on
vvdd_normal vdd_normal 0 pwl(0 0 1u {vdd})
vvddl_normal vddl_normal 0 pwl(0 0 2u 0 3u {vddl})
vhalf_normal half_normal 0 pwl(0 0 1u {vdd/2})
rhalf_normal half_normal vhalf_normal 3
chalf_normal vhalf_normal 0 200p
xnormal control_normal 0 vdd_normal vdd_normal vddl_normal vhalf_normal path

vvdd_fast vdd_fast 0 pwl(0 0 1u {vdd})
vvddl_fast vddl_fast 0 pwl(0 0 2u 0 3u {vddl})
vhalf_fast half_fast 0 pwl(0 0 1u {vdd/2})
rhalf_fast half_fast vhalf_fast 3
chalf_fast vhalf_fast 0 200p
xfast control_fast vdd_fast 0 vdd_fast vddl_fast vhalf_fast path

* rx on at 5 us, off at 15 us, 100 ps edges
vcontrol control_source 0 pwl(0 0 5u 0 5.0001u {vddl} 15u {vddl} 15.0001u 0)
rcontrol_normal control_source control_normal 100
rcontrol_fast control_source control_fast 100

.control
set wr_singlescale
foreach copy normal fast
  save v(control_{$copy}) v(vdd_{$copy}) v(vddl_{$copy}) v(vhalf_{$copy}) vvdd_{$copy}#branch vvddl_{$copy}#branch vhalf_{$copy}#branch
  save v(x{$copy}.rxh) v(x{$copy}.rxhb) v(x{$copy}.grx) v(x{$copy}.crx) v(x{$copy}.gsh) v(x{$copy}.csh)
  save v(x{$copy}.xarx.n0) v(x{$copy}.xash.n0)
  foreach driver xdrx xdsh
    save @n.x{$copy}.{$driver}.xpullup.nsg13_hv_pmos[ids]
    save @n.x{$copy}.{$driver}.xhalf_n.nsg13_hv_nmos[ids]
    save @n.x{$copy}.{$driver}.xhalf_p.nsg13_hv_pmos[ids]
  end
end
tran 10p 18u 0 2n

let full = v(vdd_normal)[length(v(vdd_normal))-1]
let low = v(vddl_normal)[length(v(vddl_normal))-1]
let gate_mid = full/2
let channel_mid = 0.75*full
let channel_63 = full - 0.632*full/2
let channel_37 = full/2 + 0.368*full/2
let control_mid = low/2

foreach copy normal fast

  * vdd alone
  meas tran rxh_vdd_alone_{$copy} find v(x{$copy}.rxh) at=1.9u
  meas tran rxhb_vdd_alone_{$copy} find v(x{$copy}.rxhb) at=1.9u
  meas tran grx_vdd_alone_{$copy} find v(x{$copy}.grx) at=1.9u
  meas tran crx_vdd_alone_{$copy} find v(x{$copy}.crx) at=1.9u
  meas tran gsh_vdd_alone_{$copy} find v(x{$copy}.gsh) at=1.9u
  meas tran csh_vdd_alone_{$copy} find v(x{$copy}.csh) at=1.9u

  * idle supply currents, rx off then rx on
  meas tran idd_off_{$copy} avg vvdd_{$copy}#branch from=4u to=4.9u
  meas tran iddl_off_{$copy} avg vvddl_{$copy}#branch from=4u to=4.9u
  meas tran idd_on_{$copy} avg vvdd_{$copy}#branch from=14u to=14.9u
  meas tran iddl_on_{$copy} avg vvddl_{$copy}#branch from=14u to=14.9u

  * delays from the control input, rx on
  meas tran grx_on_{$copy} trig v(control_{$copy}) val=control_mid rise=1 td=4.9u targ v(x{$copy}.grx) val=gate_mid rise=1 td=4.9u
  meas tran crx_on_{$copy} trig v(control_{$copy}) val=control_mid rise=1 td=4.9u targ v(x{$copy}.crx) val=channel_mid fall=1 td=4.9u
  meas tran gsh_off_{$copy} trig v(control_{$copy}) val=control_mid rise=1 td=4.9u targ v(x{$copy}.gsh) val=gate_mid fall=1 td=4.9u
  meas tran csh_off_{$copy} trig v(control_{$copy}) val=control_mid rise=1 td=4.9u targ v(x{$copy}.csh) val=channel_mid rise=1 td=4.9u

  * rx off
  meas tran grx_off_{$copy} trig v(control_{$copy}) val=control_mid fall=1 td=14.9u targ v(x{$copy}.grx) val=gate_mid fall=1 td=14.9u
  meas tran crx_off_{$copy} trig v(control_{$copy}) val=control_mid fall=1 td=14.9u targ v(x{$copy}.crx) val=channel_mid rise=1 td=14.9u
  meas tran gsh_on_{$copy} trig v(control_{$copy}) val=control_mid fall=1 td=14.9u targ v(x{$copy}.gsh) val=gate_mid rise=1 td=14.9u
  meas tran csh_on_{$copy} trig v(control_{$copy}) val=control_mid fall=1 td=14.9u targ v(x{$copy}.csh) val=channel_mid fall=1 td=14.9u

  * channel charge, 63% of the swing at the arm end
  meas tran rx_channel_on_{$copy} trig v(control_{$copy}) val=control_mid rise=1 td=4.9u targ v(x{$copy}.xarx.n0) val=channel_63 fall=1 td=4.9u
  meas tran sh_channel_on_{$copy} trig v(control_{$copy}) val=control_mid fall=1 td=14.9u targ v(x{$copy}.xash.n0) val=channel_63 fall=1 td=14.9u
  meas tran rx_channel_off_{$copy} trig v(control_{$copy}) val=control_mid fall=1 td=14.9u targ v(x{$copy}.xarx.n0) val=channel_37 rise=1 td=14.9u
  meas tran sh_channel_off_{$copy} trig v(control_{$copy}) val=control_mid rise=1 td=4.9u targ v(x{$copy}.xash.n0) val=channel_37 rise=1 td=4.9u

  * cross conduction: the smaller of the pull-up and vhalf currents
  foreach driver xdrx xdsh
    let pull = abs(@n.x{$copy}.{$driver}.xpullup.nsg13_hv_pmos[ids])
    let half = abs(@n.x{$copy}.{$driver}.xhalf_n.nsg13_hv_nmos[ids] + @n.x{$copy}.{$driver}.xhalf_p.nsg13_hv_pmos[ids])
    let cross_{$driver} = (pull + half - abs(pull - half))/2
    meas tran cross_{$driver}_{$copy} max cross_{$driver} from=4.5u to=18u
  end
  meas tran half_peak_{$copy} max vhalf_{$copy}#branch from=4.5u to=18u
  meas tran half_dip_{$copy} min vhalf_{$copy}#branch from=4.5u to=18u

end

foreach copy normal fast
  let rxh_vdd_alone_v_{$copy} = rxh_vdd_alone_{$copy}
  let rxhb_vdd_alone_v_{$copy} = rxhb_vdd_alone_{$copy}
  let grx_vdd_alone_v_{$copy} = grx_vdd_alone_{$copy}
  let crx_vdd_alone_v_{$copy} = crx_vdd_alone_{$copy}
  let gsh_vdd_alone_v_{$copy} = gsh_vdd_alone_{$copy}
  let csh_vdd_alone_v_{$copy} = csh_vdd_alone_{$copy}
  let idd_rx_off_ua_{$copy} = -idd_off_{$copy}*1e6
  let iddl_rx_off_ua_{$copy} = -iddl_off_{$copy}*1e6
  let idd_rx_on_ua_{$copy} = -idd_on_{$copy}*1e6
  let iddl_rx_on_ua_{$copy} = -iddl_on_{$copy}*1e6
  let delay_grx_on_ns_{$copy} = grx_on_{$copy}*1e9
  let delay_crx_on_ns_{$copy} = crx_on_{$copy}*1e9
  let delay_gsh_off_ns_{$copy} = gsh_off_{$copy}*1e9
  let delay_csh_off_ns_{$copy} = csh_off_{$copy}*1e9
  let delay_grx_off_ns_{$copy} = grx_off_{$copy}*1e9
  let delay_crx_off_ns_{$copy} = crx_off_{$copy}*1e9
  let delay_gsh_on_ns_{$copy} = gsh_on_{$copy}*1e9
  let delay_csh_on_ns_{$copy} = csh_on_{$copy}*1e9
  let delays = vector(8)
  let delays[0] = grx_on_{$copy}
  let delays[1] = crx_on_{$copy}
  let delays[2] = gsh_off_{$copy}
  let delays[3] = csh_off_{$copy}
  let delays[4] = grx_off_{$copy}
  let delays[5] = crx_off_{$copy}
  let delays[6] = gsh_on_{$copy}
  let delays[7] = csh_on_{$copy}
  let delay_max_ns_{$copy} = vecmax(delays)*1e9
  let rx_channel_on_ns_{$copy} = rx_channel_on_{$copy}*1e9
  let sh_channel_on_ns_{$copy} = sh_channel_on_{$copy}*1e9
  let rx_channel_off_ns_{$copy} = rx_channel_off_{$copy}*1e9
  let sh_channel_off_ns_{$copy} = sh_channel_off_{$copy}*1e9
  let cross_rx_ma_{$copy} = cross_xdrx_{$copy}*1e3
  let cross_sh_ma_{$copy} = cross_xdsh_{$copy}*1e3
  let vhalf_sink_peak_ma_{$copy} = half_peak_{$copy}*1e3
  let vhalf_source_peak_ma_{$copy} = -half_dip_{$copy}*1e3
  print rxh_vdd_alone_v_{$copy} rxhb_vdd_alone_v_{$copy} grx_vdd_alone_v_{$copy} crx_vdd_alone_v_{$copy} gsh_vdd_alone_v_{$copy} csh_vdd_alone_v_{$copy}
  print idd_rx_off_ua_{$copy} iddl_rx_off_ua_{$copy} idd_rx_on_ua_{$copy} iddl_rx_on_ua_{$copy}
  print delay_grx_on_ns_{$copy} delay_crx_on_ns_{$copy} delay_gsh_off_ns_{$copy} delay_csh_off_ns_{$copy}
  print delay_grx_off_ns_{$copy} delay_crx_off_ns_{$copy} delay_gsh_on_ns_{$copy} delay_csh_on_ns_{$copy} delay_max_ns_{$copy}
  print rx_channel_on_ns_{$copy} sh_channel_on_ns_{$copy} rx_channel_off_ns_{$copy} sh_channel_off_ns_{$copy}
  print cross_rx_ma_{$copy} cross_sh_ma_{$copy} vhalf_sink_peak_ma_{$copy} vhalf_source_peak_ma_{$copy}
end
.endc

.end

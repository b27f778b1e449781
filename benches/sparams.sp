trswitch s-parameters at 2.4 GHz
.include sg13g2_stdcell.spice
.include spice/trsw_core.sp
.include spice/trsw_top.sp
.include benches/harness.sp

* supplies and controls, held
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vmode_source mode_source 0 {vddl}
vspeed_source speed_source 0 {speed*vddl}
vrst_source rst_source 0 {vddl}

* port sources, 2 V emf so that 1 V is the incident wave
vant ant_source 0 dc 0 ac 0
vtx tx_source 0 dc 0 ac 0
vrx rx_source 0 dc 0 ac 0
xharness ant tx rx mode speed rst_n ant_source tx_source rx_source mode_source speed_source rst_source harness
xdut ant tx rx mode speed rst_n vdd vddl 0 trsw_top

.control
* tx mode: tx to ant, then ant to rx and ant match
alter vtx ac = 2
ac lin 1 2.4g 2.4g
let tx_il_db = -db(v(ant))
let tx_tx_rl_db = -db(v(tx) - 1)
alter vtx ac = 0
alter vant ac = 2
ac lin 1 2.4g 2.4g
let tx_iso_db = -db(v(rx))
let ant_rl_tx_db = -db(v(ant) - 1)

* rx mode: ant to rx and tx, then rx match
alter vmode_source dc = 0
ac lin 1 2.4g 2.4g
let rx_il_db = -db(v(rx))
let ant_rl_rx_db = -db(v(ant) - 1)
let rx_iso_tx_db = -db(v(tx))
alter vant ac = 0
alter vrx ac = 2
ac lin 1 2.4g 2.4g
let rx_rx_rl_db = -db(v(rx) - 1)
op
let vhalf_v = v(xdut.xcore.vhalf)

let tx_il_db = ac1.tx_il_db
let tx_tx_rl_db = ac1.tx_tx_rl_db
let tx_iso_db = ac2.tx_iso_db
let ant_rl_tx_db = ac2.ant_rl_tx_db
let rx_il_db = ac3.rx_il_db
let ant_rl_rx_db = ac3.ant_rl_rx_db
let rx_rx_rl_db = ac4.rx_rx_rl_db
let rx_iso_tx_db = ac3.rx_iso_tx_db
let ant_rl_db = ant_rl_tx_db
if ant_rl_rx_db < ant_rl_tx_db
  let ant_rl_db = ant_rl_rx_db
end
print tx_il_db tx_iso_db ant_rl_db rx_il_db
print ant_rl_tx_db ant_rl_rx_db tx_tx_rl_db rx_rx_rl_db rx_iso_tx_db vhalf_v
.endc
.end

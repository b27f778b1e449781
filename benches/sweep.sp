trswitch s-parameters from 1 to 6 GHz in tx, rx and isolation states
.include sg13g2_stdcell.spice
.include build/merged/trsw_arm_tx.spice
.include build/merged/trsw_arm_rx.spice
.include build/merged/trsw_arm_sh.spice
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

* nine plots in sweep.raw: tx, rx and isolation states, each driven from ant, tx and rx in turn
.control
set appendwrite
* tx state
alter vant ac = 2
ac lin 101 1g 6g
write sweep.raw v(ant) v(tx) v(rx) v(ant_source) v(tx_source) v(rx_source)
alter vant ac = 0
alter vtx ac = 2
ac lin 101 1g 6g
write sweep.raw v(ant) v(tx) v(rx) v(ant_source) v(tx_source) v(rx_source)
alter vtx ac = 0
alter vrx ac = 2
ac lin 101 1g 6g
write sweep.raw v(ant) v(tx) v(rx) v(ant_source) v(tx_source) v(rx_source)
alter vrx ac = 0
* rx state
alter vmode_source dc = 0
alter vant ac = 2
ac lin 101 1g 6g
write sweep.raw v(ant) v(tx) v(rx) v(ant_source) v(tx_source) v(rx_source)
alter vant ac = 0
alter vtx ac = 2
ac lin 101 1g 6g
write sweep.raw v(ant) v(tx) v(rx) v(ant_source) v(tx_source) v(rx_source)
alter vtx ac = 0
alter vrx ac = 2
ac lin 101 1g 6g
write sweep.raw v(ant) v(tx) v(rx) v(ant_source) v(tx_source) v(rx_source)
alter vrx ac = 0
* isolation state
alter vrst_source dc = 0
alter vant ac = 2
ac lin 101 1g 6g
write sweep.raw v(ant) v(tx) v(rx) v(ant_source) v(tx_source) v(rx_source)
alter vant ac = 0
alter vtx ac = 2
ac lin 101 1g 6g
write sweep.raw v(ant) v(tx) v(rx) v(ant_source) v(tx_source) v(rx_source)
alter vtx ac = 0
alter vrx ac = 2
ac lin 101 1g 6g
write sweep.raw v(ant) v(tx) v(rx) v(ant_source) v(tx_source) v(rx_source)
alter vrx ac = 0
.endc
.end

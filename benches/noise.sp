trswitch rx noise figure at 2.4 GHz
.include sg13g2_stdcell.spice
.include spice/trsw_core.sp
.include spice/trsw_top.sp
.include benches/harness.sp

* supplies and controls, held in rx mode
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vmode_source mode_source 0 0
vspeed_source speed_source 0 {speed*vddl}
vrst_source rst_source 0 {vddl}

* ports are noiseless, so the input noise is the switch's and the coil's alone
vant ant_source 0 dc 0 ac 1
xharness ant tx rx mode speed rst_n ant_source 0 0 mode_source speed_source rst_source harness noisy_ports=0
xdut ant tx rx mode speed rst_n vdd vddl 0 trsw_top

.control
noise v(rx) vant lin 1 2.4g 2.4g 1
setplot noise1
let f = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
let rx_nf_db = 10*log10(f)
print rx_nf_db
.endc
.end

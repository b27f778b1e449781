trswitch rx noise figure at 2.4 GHz
.include sg13g2_stdcell.spice
.include spice/trsw_top.sp

.param lcoil=2.7n
.param rcoil={2*3.14159265*2.4g*lcoil/10}

* supplies and controls, held in rx mode
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vmode_source mode_source 0 0
vspeed_source speed_source 0 {speed*vddl}
vrst_source rst_source 0 {vddl}
rmode mode_source mode 100
rspeed speed_source speed 100
rrst rst_source rst_n 100

* ports are noiseless, so the input noise is the switch's and the coil's alone
vant ant_source 0 dc 0 ac 1
rant ant_source ant 50 noisy=0
rtx tx 0 50 noisy=0
rrx rx 0 50 noisy=0

* external coil, q = 10 at 2.4 GHz
lcoil ant coil {lcoil}
rcoil coil 0 {rcoil}

xdut ant tx rx mode speed rst_n vdd vddl 0 trsw_top

.control
noise v(rx) vant lin 1 2.4g 2.4g 1
setplot noise1
let f = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
let rx_nf_db = 10*log10(f)
print rx_nf_db
.endc
.end

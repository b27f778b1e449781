noise of a matched 6.02 dB pi pad at 290 K
vs s 0 dc 0 ac 1
rs s in 50

rshunt1 in 0 150.013814944989
rseries in out 37.49568336639415
rshunt2 out 0 150.013814944989

* the load stands for the next stage, so it must not add noise of its own
rload out 0 50 noisy=0

.temp 16.85

.control
noise v(out) vs lin 1 2.4e9 2.4e9
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end

noise of a matched 10 dB tee pad at 358 K
vs s 0 dc 0 ac 1
rs s in 50

rseries1 in mid 25.974692664795786
rshunt mid 0 35.136418446315325
rseries2 mid out 25.974692664795786

* the load stands for the next stage, so it must not add noise of its own
rload out 0 50 noisy=0

.temp 84.85
.option sqrnoise

.control
noise v(out) vs lin 1 2.4e9 2.4e9
setplot noise1
set filetype=ascii
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end

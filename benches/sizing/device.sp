sg13_hv_nmos figures per width for arm sizing
* 100 um as five 20 um cells of two fingers; gates float at rf behind 100 kohm

* on: gate at vdd, channel at vdd/2
vgon gon_dc 0 {vdd}
rgon gon gon_dc 100k
von don son 0
vson son 0 {vdd/2}
xon don gon son 0 sg13_hv_nmos w=20u l=0.45u ng=2 m=5

* on, both diffusions to substrate
rgsub gsub gon_dc 100k
vnsub nsub 0 dc {vdd/2} ac 1
vbsub bsub 0 0
xsub nsub gsub nsub bsub sg13_hv_nmos w=20u l=0.45u ng=2 m=5

* off: gate at 0 V, channel at vdd
rgoff goff 0 100k
vdoff doff 0 dc {vdd} ac 1
vsoff soff 0 {vdd}
xoff doff goff soff 0 sg13_hv_nmos w=20u l=0.45u ng=2 m=5

* off, both diffusions to substrate
rgoffsub goffsub 0 100k
vnoffsub noffsub 0 dc {vdd} ac 1
vboffsub boffsub 0 0
xoffsub noffsub goffsub noffsub boffsub sg13_hv_nmos w=20u l=0.45u ng=2 m=5

.control
op
let ron_w_ohm_mm = 0.1/@n.xon.nsg13_hv_nmos[gds]
let vth_on = @n.xon.nsg13_hv_nmos[vth]
print ron_w_ohm_mm vth_on
ac lin 1 2.4e9 2.4e9
let omega = 2*pi*2.4e9
* ngspice counts a source's current from its plus node through the source
let coff_ff_um = imag(i(vsoff))/omega*1e13
let csub_on_ff_um = imag(i(vbsub))/omega*1e13
let gsub_on_ms_mm = real(i(vbsub))*1e4
let csub_off_ff_um = imag(i(vboffsub))/omega*1e13
let gsub_off_ms_mm = real(i(vboffsub))*1e4
print coff_ff_um csub_on_ff_um gsub_on_ms_mm csub_off_ff_um gsub_off_ms_mm
.endc
.end

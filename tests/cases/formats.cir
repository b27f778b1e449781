rc low-pass written in every raw format
vin in 0 dc 0.5 ac 1 sin(0.5 0.3 2.4e9)
r1 in out 50
c1 out 0 1p

.control
ac dec 5 1e8 1e10
write ac_binary.raw v(in) v(out) i(vin)
tran 5p 2n
write tran_binary.raw v(in) v(out) i(vin)

set filetype=ascii
setplot ac1
write ac_ascii.raw v(in) v(out) i(vin)
setplot tran1
write tran_ascii.raw v(in) v(out) i(vin)

* appended plots mix both formats
set appendwrite
setplot ac1
write both.raw v(out) i(vin)
set filetype=binary
setplot tran1
write both.raw v(out) i(vin)
.endc
.end

* trsw_lvl
.subckt trsw_lvl in out outb vdd vddl vss

* input complement
xinv inb in vddl vss sg13g2_inv_1

* latch
* The pull-downs outdrive the 1 um latch pmos about 2:1 at ss -40 C with 1.08 V gates. The
* weak pmos also sets the 0.3 ns output overlap that the driver uses to break before make.
xlatchp_nq nq q vdd vdd sg13_hv_pmos w=1u l=0.45u
xlatchp_q q nq vdd vdd sg13_hv_pmos w=1u l=0.45u
xpull_nq nq in vss vss sg13_hv_nmos w=12u l=0.45u ng=2
xpull_q q inb vss vss sg13_hv_nmos w=12u l=0.45u ng=2

* vddl detector
* det is high while vddl is absent and forces q low, so vdd alone gives out low and outb high.
* The long keeper holds det high with no current. The diode-limited leaker restores det if
* vddl drops later and draws about 60 nA from vdd while vddl is present (typical).
xsense det vddl vss vss sg13_hv_nmos w=2u l=1u
xhold det detb vdd vdd sg13_hv_pmos w=0.3u l=20u
xleak_diode leak leak vdd vdd sg13_hv_pmos w=0.3u l=5u
xleak det vddl leak vdd sg13_hv_pmos w=0.3u l=5u
xdetb_n detb det vss vss sg13_hv_nmos w=0.5u l=0.45u
xdetb_p detb det vdd vdd sg13_hv_pmos w=1u l=0.45u

* ramp coupling, det up and detb down while vdd rises
xcdet vdd det cap_cmim w=5u l=5u
xcdetb detb vss cap_cmim w=5u l=5u

* 2 um outdrives the 1 um latch pmos
xforce q det vss vss sg13_hv_nmos w=2u l=0.45u

* output buffers, taper of about 5 into two drivers' inputs
xb1n a1 nq vss vss sg13_hv_nmos w=2u l=0.45u
xb1p a1 nq vdd vdd sg13_hv_pmos w=5u l=0.45u
xb2n a2 a1 vss vss sg13_hv_nmos w=10u ng=2 l=0.45u
xb2p a2 a1 vdd vdd sg13_hv_pmos w=25u l=0.45u ng=3
xb3n out a2 vss vss sg13_hv_nmos w=60u l=0.45u ng=6
xb3p out a2 vdd vdd sg13_hv_pmos w=150u l=0.45u ng=15

xc1n b1 q vss vss sg13_hv_nmos w=2u l=0.45u
xc1p b1 q vdd vdd sg13_hv_pmos w=5u l=0.45u
xc2n b2 b1 vss vss sg13_hv_nmos w=10u ng=2 l=0.45u
xc2p b2 b1 vdd vdd sg13_hv_pmos w=25u l=0.45u ng=3
xc3n outb b2 vss vss sg13_hv_nmos w=60u l=0.45u ng=6
xc3p outb b2 vdd vdd sg13_hv_pmos w=150u l=0.45u ng=15

.ends trsw_lvl

# Arm sizing

The arms are sized from device figures that `make sizing` measures in ngspice at every corner of the sign-off configuration. The runs are `benches/sizing/device.sp` (one 10 um sg13_hv_nmos, on with its gate at VDD and its channel at VDD/2, off with its gate at 0 V and its channel at VDD) and `benches/sizing/gmid.sp` (gm/ID sweeps of the hv nMOS and pMOS). All figures below are from the schematic, run `make sizing` on the committed decks.

## Device figures

| corner | Ron·W (ohm·mm) | Coff/W (fF/um) | Csub on (fF/um) | Csub off (fF/um) | Vth on (V) |
|---|---|---|---|---|---|
| typical | 3.75 | 0.063 | 0.620 | 0.575 | 0.91 |
| slow_cold | 4.44 | 0.066 | 0.653 | 0.597 | 0.99 |
| slow_hot | 6.61 | 0.061 | 0.667 | 0.622 | 0.94 |
| fast_hot | 3.49 | 0.059 | 0.588 | 0.555 | 0.84 |

Csub is the capacitance from one channel node to the substrate per device width, with its loss conductance printed beside it by `make sizing`. The on device has its source at VHALF, so body effect lifts its threshold to about 0.9 V and leaves about 0.7 V of overdrive at 3.3 V.

## Loss bound

An on arm of three devices in series, with its substrate capacitance resonated by the Q = 10 coil and nothing else in the path, gives the least loss and noise figure below at its best width and coil. The noise figure counts every loss at the corner's temperature and refers the source to 290 K.

| corner | bound loss (dB) | bound noise figure (dB) | width (um) | coil (nH) |
|---|---|---|---|---|
| typical | 1.61 | 1.66 | 1200 | 7.25 |
| slow_cold | 1.87 | 1.56 | 1200 | 6.17 |
| slow_hot | 2.47 | 2.90 | 1350 | 4.68 |
| fast_hot | 1.47 | 1.75 | 1200 | 8.33 |

At slow_hot the bound alone exceeds both the 1.8 dB noise figure row and the 1.5 dB TX insertion loss row of the specification. No width, block or coil can bring the switch under those rows with the specified bias, so both rows stand unmet in signoff/pending with their measured figures. No limit was changed.

## Widths

`make sizing` then chooses widths from a lumped ladder (blocks, three on-resistances, substrate capacitance, the off arms and the coil). At typical it proposes RX 1200 um, TX 700 um, shunt 1300 um and a 3.9 nH coil, for 1.94 dB noise figure and 2.59 dB TX loss in the lumped model.

The whole macro on transistors was then run with the `sparams` and `noise` benches at typical, with the arm widths and the coil edited point by point (about twenty points, not scripted in the project). Two results moved the widths away from the lumped choice:

- The off shunt arm's junctions load the RX node through their substrate resistance. At 1300 um they cost 0.6 dB of RX loss, against 0.15 dB budgeted for all off arms together. The off RX series arm alone already gives 36 dB of TX isolation, so the shunt is 120 um. Isolation is then 41 dB at typical.
- With the shunt small, the RX arm at 1000 um and the coil at 2.7 nH give the lowest loss in both paths with ANT return loss above 10 dB in both modes. A 1200 um RX arm with a 3.9 to 5 nH coil gives a lower noise figure (2.07 dB) but leaves ANT return loss at 6 to 7 dB.

| arm | width | blocks | channel feed |
|---|---|---|---|
| TX series | 3 × 700 um | 2 × 12 pF | 9 kohm each end |
| RX series | 3 × 1000 um | 2 × 10 pF | 10 kohm each end |
| RX shunt | 3 × 120 um | 2 × 10 pF | 6 kohm each end |

At typical, with the 2.7 nH coil, the schematic gives an RX noise figure of 2.35 dB, RX loss of 2.95 dB, TX loss of 2.92 dB, TX isolation of 41 dB and ANT return loss of 16.0 dB (`sparams` and `noise` in `signoff run`). The wider boost bypasses added later cost about 0.03 dB of both losses.

## Attempts on the noise figure row

| attempt | run | best figure |
|---|---|---|
| optimum width | `make sizing` | 2.90 dB bound at slow_hot, on arm and coil alone |
| block and coil sizing | whole-macro `sparams` and `noise` at typical, widths and coil edited | 2.07 dB at typical, with ANT return loss failing |
| shared diffusion between stacked devices | not tried yet, because it needs the arm layout | none |

Two of the plan's three attempts are recorded, so the row stays in signoff/pending rather than out of reach.

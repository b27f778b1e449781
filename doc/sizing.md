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

## Loss breakdown

The loss at slow_hot is split by contributor on copies of the macro's netlists, each with one contributor made ideal. `make breakdown` writes this section. It runs the `sparams` and `noise` benches on the macro and on every copy at slow_hot and at typical, together with an AC run that drives each port in turn and gives the three-port S-matrix of each mode. The RX return loss comes from that run, and the figures that both runs make agree within 0.01 dB. All figures come from the schematic at normal speed.

| copy | what is ideal |
|---|---|
| macro | nothing |
| lossless coil | the coil's series resistance is 1 uohm |
| on arm's channel shorted | each device of the on arm is bridged drain to source by 1 mohm and keeps its capacitances (the TX arm for the TX figures, the RX arm for the RX figures) |
| no junctions | every arm device has as, ad, ps and pd near zero, and the wire loads at the arm ends are removed. The gate-edge junction and the channel's own depletion capacitance remain. |
| off arms open | the arms that are off are disconnected from ANT or RX (the RX arm for the TX figures, the TX and shunt arms for the RX figures) |
| ideal blocks | every DC block is an ideal 1 uF capacitor |
| ideal bias | channel feeds, gate resistors and drain-source resistors are noiseless 100 Mohm resistors, and the pMOS bypasses are removed with their resistors |
| on arm and coil alone | all of the above except the on arm's devices and the coil |

Every copy holds the operating point of the macro within 5.2 mV on every arm node and on VHALF in both modes. The change against the macro is given in parentheses.

### slow_hot (ss, 3 V, 85 C, wcs passives)

| copy | TX loss (dB) | RX loss (dB) | RX noise figure (dB) | TX return loss, TX mode (dB) | RX return loss, RX mode (dB) | ANT return loss, TX mode (dB) | ANT return loss, RX mode (dB) |
|---|---|---|---|---|---|---|---|
| macro | 4.11 | 4.06 | 3.72 | 9.02 | 7.41 | 15.38 | 18.09 |
| lossless coil | 3.51 (-0.60) | 3.47 (-0.60) | 3.07 (-0.65) | 8.75 (-0.27) | 7.45 (+0.04) | 12.81 (-2.56) | 14.57 (-3.52) |
| on arm's channel shorted | 1.41 (-2.70) | 1.60 (-2.46) | 1.05 (-2.67) | 9.04 (+0.02) | 8.08 (+0.68) | 10.51 (-4.87) | 10.40 (-7.69) |
| no junctions | 3.45 (-0.66) | 3.09 (-0.97) | 3.55 (-0.17) | 16.80 (+7.78) | 18.95 (+11.54) | 11.80 (-3.57) | 10.92 (-7.17) |
| off arms open | 4.14 (+0.03) | 3.87 (-0.19) | 3.82 (+0.10) | 12.74 (+3.72) | 8.97 (+1.56) | 11.97 (-3.41) | 18.66 (+0.56) |
| ideal blocks | 3.84 (-0.27) | 3.66 (-0.40) | 3.50 (-0.22) | 9.99 (+0.97) | 8.42 (+1.02) | 16.42 (+1.04) | 19.94 (+1.85) |
| ideal bias | 3.95 (-0.16) | 3.87 (-0.19) | 3.60 (-0.12) | 9.38 (+0.36) | 7.77 (+0.37) | 16.13 (+0.76) | 18.81 (+0.72) |
| on arm and coil alone | 3.79 (-0.32) | 3.36 (-0.70) | 3.53 (-0.19) | 15.08 (+6.06) | 11.12 (+3.72) | 11.77 (-3.60) | 23.24 (+5.15) |

### typical (tt, 3.3 V, 27 C, typ passives)

| copy | TX loss (dB) | RX loss (dB) | RX noise figure (dB) | TX return loss, TX mode (dB) | RX return loss, RX mode (dB) | ANT return loss, TX mode (dB) | ANT return loss, RX mode (dB) |
|---|---|---|---|---|---|---|---|
| macro | 2.92 | 2.95 | 2.35 | 10.21 | 8.38 | 16.05 | 16.95 |
| lossless coil | 2.34 (-0.58) | 2.36 (-0.59) | 1.79 (-0.56) | 10.13 (-0.08) | 8.64 (+0.26) | 13.73 (-2.31) | 14.14 (-2.81) |
| on arm's channel shorted | 1.26 (-1.65) | 1.47 (-1.49) | 0.86 (-1.49) | 9.91 (-0.30) | 8.65 (+0.27) | 11.98 (-4.07) | 11.70 (-5.25) |
| no junctions | 2.45 (-0.47) | 2.27 (-0.69) | 2.28 (-0.07) | 25.17 (+14.96) | 18.60 (+10.21) | 13.70 (-2.35) | 12.49 (-4.46) |
| off arms open | 2.89 (-0.03) | 2.74 (-0.21) | 2.40 (+0.05) | 16.04 (+5.84) | 10.34 (+1.95) | 13.80 (-2.25) | 20.56 (+3.60) |
| ideal blocks | 2.66 (-0.26) | 2.58 (-0.37) | 2.21 (-0.14) | 11.86 (+1.65) | 10.14 (+1.75) | 17.47 (+1.42) | 17.64 (+0.68) |
| ideal bias | 2.77 (-0.15) | 2.77 (-0.19) | 2.24 (-0.11) | 10.77 (+0.56) | 8.88 (+0.50) | 17.14 (+1.09) | 17.99 (+1.03) |
| on arm and coil alone | 2.60 (-0.32) | 2.29 (-0.66) | 2.20 (-0.15) | 24.30 (+14.09) | 14.36 (+5.97) | 13.04 (-3.01) | 25.17 (+8.22) |

### Mismatch and dissipation

Each path's transducer loss is split into the reflection at its two ports, 10 log10(1 - |S|²), and what remains. The noise figure of a passive network at one temperature follows its available gain, which is the transducer loss less the mismatch at the output port, so it is this figure, not the transducer loss, that the noise bench should be compared with.

| corner | path | copy | transducer loss (dB) | mismatch at input (dB) | mismatch at output (dB) | loss after input mismatch (dB) | loss of available gain (dB) | noise figure from available gain (dB) |
|---|---|---|---|---|---|---|---|---|
| slow_hot | TX to ANT | macro | 4.11 | 0.58 | 0.13 | 3.53 | 3.98 |  |
| slow_hot | TX to ANT | on arm and coil alone | 3.79 | 0.14 | 0.30 | 3.66 | 3.50 |  |
| slow_hot | ANT to RX | macro | 4.06 | 0.07 | 0.87 | 3.99 | 3.19 | 3.69 |
| slow_hot | ANT to RX | on arm and coil alone | 3.36 | 0.02 | 0.35 | 3.34 | 3.02 | 3.50 |
| typical | TX to ANT | macro | 2.92 | 0.44 | 0.11 | 2.48 | 2.81 |  |
| typical | TX to ANT | on arm and coil alone | 2.60 | 0.02 | 0.22 | 2.58 | 2.38 |  |
| typical | ANT to RX | macro | 2.95 | 0.09 | 0.68 | 2.87 | 2.27 | 2.34 |
| typical | ANT to RX | on arm and coil alone | 2.29 | 0.01 | 0.16 | 2.28 | 2.13 | 2.19 |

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

`make sizing` then chooses widths from a lumped ladder (blocks, three on-resistances, substrate capacitance, the off arms and the coil). At typical it proposes RX 1200 um, TX 700 um, shunt 1300 um and a 3.9 nH coil, for 1.94 dB noise figure and 2.59 dB TX loss in the lumped model. The whole macro on transistors moved the widths away from that choice, because the off shunt arm's junctions load the RX node through their substrate resistance (0.6 dB of RX loss at 1300 um), while the off RX series arm alone gives over 36 dB of TX isolation.

The first macro was sized at typical (TX 700 um, RX 1000 um, shunt 120 um, a 2.7 nH coil). It was then resized for the worst corner with `python3 -m trswitch.breakdown --search`, which runs `sparams` and `noise` at slow_hot on 205 fixed grid points of the three widths, the four series-arm blocks and the coil, and keeps the point with the least worse loss that holds ANT return loss at 10 dB and TX isolation at 25 dB there. The chosen point was then checked at all four corners and with the function bench at typical. The search ran on the previous sizing with 5 kohm rppd channel feeds and the TX arm's compensation applied, and the sizing below is its best point.

| arm | width | blocks | channel feed |
|---|---|---|---|
| TX series | 3 × 840 um | 2 × 12 pF | 5 kohm each end |
| RX series | 3 × 900 um | 2 × 12 pF | 5 kohm each end |
| RX shunt | 3 × 40 um | 2 × 10 pF | 9.5 kohm each end |

The external coil is 2.55 nH. The search lowers loss mostly by a better match at the ports, which costs noise figure, because the noise figure follows the dissipative loss and not the mismatch. Points that lower the noise figure (a wider RX arm or a larger coil) raise the TX loss at typical, and the function row at typical, which is met, has only 0.02 dB to spare. Points checked by hand at typical and slow_hot (`sparams` and `noise`, schematic):

| RX width | TX width | coil | TX loss, typical | noise figure, typical | noise figure, slow_hot |
|---|---|---|---|---|---|
| 900 um | 840 um | 2.55 nH | 2.96 dB | 2.54 dB | 3.96 dB |
| 1000 um | 840 um | 2.55 nH | 3.01 dB | 2.43 dB | 3.79 dB |
| 1000 um | 760 um | 2.55 nH | 3.00 dB | 2.43 dB | 3.80 dB |
| 1000 um | 840 um | 2.7 nH | 3.05 dB | 2.37 dB | 3.72 dB |

Only the first keeps the function row at typical under 3.0 dB (2.98 dB in `signoff run`), so it is the one built.

## Attempts on the loss rows

The noise figure, TX insertion loss and function rows miss at slow_hot with every sizing tried. The device-and-coil bound of `make sizing` is 2.90 dB of noise figure and 2.47 dB of loss there, and the breakdown below shows what the rest of the loss is.

| attempt | run | noise figure, slow_hot | TX loss, slow_hot | function, slow_hot |
|---|---|---|---|---|
| sized at typical (TX 700 um, RX 1000 um, shunt 120 um, 2.7 nH, 10 kohm rhigh feeds) | `signoff run`, schematic, before the switching changes | 3.72 dB | 4.11 dB | 4.11 dB |
| sized at slow_hot by the search above, with the faster networks that the switching rows need | `signoff run`, schematic | 3.96 dB | 4.09 dB | 4.09 dB |
| drawn stack with uncontacted shared diffusion between stacked devices | extracted arms | not run yet | not run yet | not run yet |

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

Every copy holds the operating point of the macro within 4.7 mV on every arm node and on VHALF in both modes. The change against the macro is given in parentheses.

### slow_hot (ss, 3 V, 85 C, wcs passives)

| copy | TX loss (dB) | RX loss (dB) | RX noise figure (dB) | TX return loss, TX mode (dB) | RX return loss, RX mode (dB) | ANT return loss, TX mode (dB) | ANT return loss, RX mode (dB) |
|---|---|---|---|---|---|---|---|
| macro | 4.09 | 4.06 | 3.96 | 8.18 | 8.57 | 14.93 | 22.57 |
| lossless coil | 3.48 (-0.61) | 3.44 (-0.62) | 3.29 (-0.68) | 8.02 (-0.16) | 8.64 (+0.07) | 12.92 (-2.02) | 16.36 (-6.22) |
| on arm's channel shorted | 1.62 (-2.47) | 1.40 (-2.66) | 1.10 (-2.86) | 8.27 (+0.10) | 9.75 (+1.17) | 9.83 (-5.10) | 12.85 (-9.73) |
| no junctions | 3.25 (-0.85) | 3.40 (-0.65) | 3.93 (-0.03) | 18.22 (+10.04) | 22.44 (+13.86) | 12.53 (-2.40) | 9.70 (-12.87) |
| off arms open | 3.96 (-0.13) | 3.99 (-0.06) | 4.15 (+0.19) | 11.39 (+3.21) | 10.41 (+1.83) | 14.76 (-0.17) | 15.31 (-7.26) |
| ideal blocks | 3.81 (-0.28) | 3.74 (-0.31) | 3.78 (-0.18) | 9.08 (+0.90) | 9.62 (+1.05) | 15.31 (+0.38) | 31.82 (+9.25) |
| ideal bias | 3.85 (-0.24) | 3.82 (-0.24) | 3.78 (-0.18) | 8.56 (+0.38) | 9.06 (+0.49) | 15.94 (+1.01) | 20.88 (-1.70) |
| on arm and coil alone | 3.52 (-0.57) | 3.54 (-0.52) | 3.86 (-0.10) | 13.99 (+5.81) | 12.95 (+4.38) | 14.79 (-0.14) | 15.43 (-7.14) |

### typical (tt, 3.3 V, 27 C, typ passives)

| copy | TX loss (dB) | RX loss (dB) | RX noise figure (dB) | TX return loss, TX mode (dB) | RX return loss, RX mode (dB) | ANT return loss, TX mode (dB) | ANT return loss, RX mode (dB) |
|---|---|---|---|---|---|---|---|
| macro | 2.96 | 2.92 | 2.54 | 9.32 | 9.95 | 15.20 | 23.16 |
| lossless coil | 2.36 (-0.60) | 2.31 (-0.61) | 1.95 (-0.58) | 9.37 (+0.05) | 10.32 (+0.37) | 13.39 (-1.81) | 17.39 (-5.76) |
| on arm's channel shorted | 1.47 (-1.50) | 1.30 (-1.62) | 0.91 (-1.62) | 9.10 (-0.23) | 10.38 (+0.43) | 11.28 (-3.91) | 14.71 (-8.44) |
| no junctions | 2.37 (-0.59) | 2.52 (-0.41) | 2.56 (+0.02) | 22.75 (+13.42) | 20.61 (+10.66) | 14.13 (-1.07) | 11.03 (-12.12) |
| off arms open | 2.79 (-0.17) | 2.82 (-0.11) | 2.64 (+0.10) | 13.78 (+4.46) | 12.37 (+2.42) | 16.58 (+1.38) | 17.89 (-5.26) |
| ideal blocks | 2.69 (-0.27) | 2.64 (-0.28) | 2.43 (-0.11) | 10.86 (+1.53) | 11.88 (+1.94) | 15.62 (+0.43) | 23.60 (+0.44) |
| ideal bias | 2.72 (-0.24) | 2.68 (-0.24) | 2.37 (-0.16) | 9.93 (+0.61) | 10.69 (+0.75) | 16.42 (+1.22) | 23.05 (-0.10) |
| on arm and coil alone | 2.42 (-0.54) | 2.42 (-0.50) | 2.43 (-0.11) | 20.92 (+11.59) | 17.93 (+7.98) | 15.83 (+0.63) | 17.03 (-6.13) |

### Mismatch and dissipation

Each path's transducer loss is split into the reflection at its two ports, 10 log10(1 - |S|²), and what remains. The noise figure of a passive network at one temperature follows its available gain, which is the transducer loss less the mismatch at the output port, so it is this figure, not the transducer loss, that the noise bench should be compared with.

| corner | path | copy | transducer loss (dB) | mismatch at input (dB) | mismatch at output (dB) | loss after input mismatch (dB) | loss of available gain (dB) | noise figure from available gain (dB) |
|---|---|---|---|---|---|---|---|---|
| slow_hot | TX to ANT | macro | 4.09 | 0.72 | 0.14 | 3.38 | 3.95 |  |
| slow_hot | TX to ANT | on arm and coil alone | 3.52 | 0.18 | 0.15 | 3.34 | 3.37 |  |
| slow_hot | ANT to RX | macro | 4.06 | 0.02 | 0.65 | 4.03 | 3.41 | 3.93 |
| slow_hot | ANT to RX | on arm and coil alone | 3.54 | 0.13 | 0.23 | 3.42 | 3.32 | 3.83 |
| typical | TX to ANT | macro | 2.96 | 0.54 | 0.13 | 2.42 | 2.83 |  |
| typical | TX to ANT | on arm and coil alone | 2.42 | 0.04 | 0.12 | 2.38 | 2.30 |  |
| typical | ANT to RX | macro | 2.92 | 0.02 | 0.46 | 2.90 | 2.46 | 2.52 |
| typical | ANT to RX | on arm and coil alone | 2.42 | 0.09 | 0.07 | 2.33 | 2.35 | 2.41 |

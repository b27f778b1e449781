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

On the schematic the external coil is 2.55 nH. The search lowers loss mostly by a better match at the ports, which costs noise figure, because the noise figure follows the dissipative loss and not the mismatch. Points that lower the noise figure (a wider RX arm or a larger coil) raise the TX loss at typical, and the function row at typical, which is met, has only 0.02 dB to spare. Points checked by hand at typical and slow_hot (`sparams` and `noise`, schematic):

| RX width | TX width | coil | TX loss, typical | noise figure, typical | noise figure, slow_hot |
|---|---|---|---|---|---|
| 900 um | 840 um | 2.55 nH | 2.96 dB | 2.54 dB | 3.96 dB |
| 1000 um | 840 um | 2.55 nH | 3.01 dB | 2.43 dB | 3.79 dB |
| 1000 um | 760 um | 2.55 nH | 3.00 dB | 2.43 dB | 3.80 dB |
| 1000 um | 840 um | 2.7 nH | 3.05 dB | 2.37 dB | 3.72 dB |

Only the first keeps the function row at typical under 3.0 dB (2.98 dB in `signoff run`), so it is the one built.

On the extracted arms the coil is 2.2 nH. The uncontacted islands take 14 to 21% off the inner nodes' capacitance (Arm layout, Stack diffusion), so less inductance resonates ANT. The coil was stepped on copies of the project with only the harness changed (`signoff sim signoff/trswitch.toml sparams` and `noise`, extracted arms, normal speed):

| coil | TX loss, typical | RX loss, typical | noise figure, typical | TX loss, slow_hot | noise figure, slow_hot | ANT return loss, slow_hot |
|---|---|---|---|---|---|---|
| 2.0 nH | 2.95 dB | 3.04 dB | 2.65 dB | 4.05 dB | 4.07 dB | 18.9 dB |
| 2.2 nH | 2.96 dB | 2.98 dB | 2.47 dB | 4.04 dB | 3.83 dB | 16.2 dB |
| 2.4 nH | 3.01 dB | 2.96 dB | 2.35 dB | 4.08 dB | 3.67 dB | 13.3 dB |
| 2.55 nH | 3.06 dB | 2.98 dB | 2.28 dB | 4.13 dB | 3.59 dB | 11.8 dB |

A larger coil lowers the noise figure but raises the TX loss, and only 2.2 nH keeps the worse path at typical, which the function row at typical judges, under 3.0 dB.

## Attempts on the loss rows

The noise figure, TX insertion loss and function rows miss at slow_hot with every sizing tried. The device-and-coil bound of `make sizing` is 2.90 dB of noise figure and 2.47 dB of loss there, and the breakdown below shows what the rest of the loss is.

| attempt | run | noise figure, slow_hot | TX loss, slow_hot | function, slow_hot |
|---|---|---|---|---|
| sized at typical (TX 700 um, RX 1000 um, shunt 120 um, 2.7 nH, 10 kohm rhigh feeds) | `signoff run`, schematic, before the switching changes | 3.72 dB | 4.11 dB | 4.11 dB |
| sized at slow_hot by the search above, with the faster networks that the switching rows need | `signoff run`, schematic | 3.96 dB | 4.09 dB | 4.09 dB |
| drawn stack with uncontacted shared diffusion between stacked devices, coil retuned to 2.2 nH | `signoff run`, extracted arms | 3.83 dB | 4.04 dB | 4.07 dB |

In the drawn stack the diffusion between stacked devices is one uncontacted island wherever the drain-source resistors allow. That saved 89 and 133 fF on n1 and n2 of the RX arm (632 fF each on the schematic, 543 and 499 fF extracted) and 79 and 122 fF on the TX arm (591 fF, 512 and 469 fF), at typical with the compensation caps taken out (Arm layout, Stack diffusion). The third attempt gains 0.13 dB of noise figure and 0.05 dB of TX loss at slow_hot over the second, and all three rows stay unmet.

The breakdown below, run on the extracted arms, shows what the specified bias leaves at slow_hot. The on arm's channel is the largest contributor: with it shorted, the noise figure falls from 3.83 to 0.98 dB and the TX loss from 4.04 to 1.50 dB, so the overdrive that VDD/2 on the channel leaves at slow_hot, about 0.56 V over the 0.94 V threshold with body effect (Device figures), is what holds both rows out of reach. The coil's Q of 10 comes next (0.73 dB of TX loss, 0.80 dB of noise figure), then the blocks (0.32 dB) and the bias networks (0.19 dB). Junctions, wiring and the off arms mostly move the match: taking any of them away lowers the transducer loss but raises the noise figure, because the coil and the blocks were tuned with them in place.

## Loss breakdown

The loss at slow_hot is split by contributor on copies of the macro's netlists, each with one contributor made ideal. `make breakdown` writes this section. It runs the `sparams` and `noise` benches on the macro and on every copy at slow_hot and at typical, together with an AC run that drives each port in turn and gives the three-port S-matrix of each mode. The RX return loss comes from that run, and the figures that both runs make agree within 0.01 dB. All figures come from the extracted arms (make layout), the other blocks' schematics and the 2.2 nH coil, at normal speed.

| copy | what is ideal |
|---|---|
| macro | nothing |
| lossless coil | the coil's series resistance is 1 uohm |
| on arm's channel shorted | each device of the on arm is bridged drain to source by 1 mohm and keeps its capacitances (the TX arm for the TX figures, the RX arm for the RX figures) |
| no junctions | every arm device has as, ad, ps and pd near zero. The gate-edge junction and the channel's own depletion capacitance remain. |
| off arms open | the arms that are off are disconnected from ANT or RX (the RX arm for the TX figures, the TX and shunt arms for the RX figures) |
| ideal blocks | every DC block is an ideal 1 uF capacitor |
| ideal bias | channel feeds, gate resistors and drain-source resistors are noiseless 100 Mohm resistors, and the pMOS bypasses are removed |
| no wiring capacitance | Magic's wiring capacitors in the three arms are removed |
| on arm and coil alone | ideal blocks and bias, no wiring capacitance and the off arms open: all that is left is the on arm's devices and the coil |

Every copy holds the operating point of the macro within 1.7 mV on every arm node and on VHALF in both modes. The change against the macro is given in parentheses.

### slow_hot (ss, 3 V, 85 C, wcs passives)

| copy | TX loss (dB) | RX loss (dB) | RX noise figure (dB) | TX return loss, TX mode (dB) | RX return loss, RX mode (dB) | ANT return loss, TX mode (dB) | ANT return loss, RX mode (dB) |
|---|---|---|---|---|---|---|---|
| macro | 4.05 | 4.07 | 3.83 | 7.44 | 7.86 | 16.20 | 21.04 |
| lossless coil | 3.32 (-0.73) | 3.33 (-0.74) | 3.04 (-0.80) | 7.28 (-0.16) | 7.95 (+0.09) | 13.17 (-3.03) | 14.65 (-6.39) |
| on arm's channel shorted | 1.50 (-2.54) | 1.33 (-2.73) | 0.98 (-2.86) | 8.32 (+0.88) | 9.44 (+1.58) | 9.98 (-6.22) | 12.89 (-8.15) |
| no junctions | 3.46 (-0.59) | 3.63 (-0.44) | 3.88 (+0.04) | 11.44 (+4.00) | 11.79 (+3.93) | 17.79 (+1.58) | 13.61 (-7.44) |
| off arms open | 4.13 (+0.08) | 4.02 (-0.05) | 4.19 (+0.36) | 10.71 (+3.28) | 10.55 (+2.69) | 12.18 (-4.02) | 12.81 (-8.23) |
| ideal blocks | 3.73 (-0.32) | 3.69 (-0.38) | 3.57 (-0.27) | 8.13 (+0.69) | 8.66 (+0.80) | 16.36 (+0.16) | 32.37 (+11.33) |
| ideal bias | 3.86 (-0.19) | 3.87 (-0.20) | 3.68 (-0.16) | 7.65 (+0.21) | 8.14 (+0.28) | 16.75 (+0.54) | 19.45 (-1.59) |
| no wiring capacitance | 3.57 (-0.48) | 3.75 (-0.32) | 4.17 (+0.34) | 12.54 (+5.10) | 14.60 (+6.74) | 16.07 (-0.14) | 11.20 (-9.85) |
| on arm and coil alone | 3.72 (-0.32) | 3.54 (-0.53) | 4.09 (+0.26) | 22.51 (+15.07) | 23.46 (+15.60) | 8.29 (-7.92) | 8.86 (-12.18) |

### typical (tt, 3.3 V, 27 C, typ passives)

| copy | TX loss (dB) | RX loss (dB) | RX noise figure (dB) | TX return loss, TX mode (dB) | RX return loss, RX mode (dB) | ANT return loss, TX mode (dB) | ANT return loss, RX mode (dB) |
|---|---|---|---|---|---|---|---|
| macro | 2.96 | 2.98 | 2.47 | 8.54 | 9.01 | 15.60 | 21.64 |
| lossless coil | 2.25 (-0.71) | 2.25 (-0.72) | 1.79 (-0.69) | 8.57 (+0.03) | 9.39 (+0.39) | 13.18 (-2.41) | 15.50 (-6.13) |
| on arm's channel shorted | 1.41 (-1.55) | 1.30 (-1.68) | 0.83 (-1.64) | 8.85 (+0.31) | 9.69 (+0.68) | 11.04 (-4.56) | 14.07 (-7.57) |
| no junctions | 2.51 (-0.45) | 2.65 (-0.33) | 2.52 (+0.05) | 13.41 (+4.87) | 13.30 (+4.29) | 21.90 (+6.30) | 16.51 (-5.13) |
| off arms open | 2.94 (-0.03) | 2.87 (-0.10) | 2.70 (+0.23) | 13.02 (+4.48) | 12.32 (+3.31) | 14.07 (-1.53) | 14.96 (-6.68) |
| ideal blocks | 2.67 (-0.30) | 2.63 (-0.35) | 2.29 (-0.18) | 9.70 (+1.16) | 10.48 (+1.47) | 15.49 (-0.11) | 21.98 (+0.35) |
| ideal bias | 2.77 (-0.19) | 2.78 (-0.20) | 2.33 (-0.15) | 8.88 (+0.34) | 9.43 (+0.43) | 16.29 (+0.69) | 21.02 (-0.61) |
| no wiring capacitance | 2.58 (-0.38) | 2.75 (-0.23) | 2.73 (+0.26) | 15.56 (+7.02) | 16.50 (+7.49) | 17.59 (+2.00) | 12.44 (-9.20) |
| on arm and coil alone | 2.69 (-0.27) | 2.55 (-0.42) | 2.63 (+0.15) | 24.29 (+15.75) | 25.55 (+16.54) | 8.93 (-6.67) | 9.59 (-12.05) |

### Mismatch and dissipation

Each path's transducer loss is split into the reflection at its two ports, 10 log10(1 - |S|²), and what remains. The noise figure of a passive network at one temperature follows its available gain, which is the transducer loss less the mismatch at the output port, so it is this figure, not the transducer loss, that the noise bench should be compared with.

| corner | path | copy | transducer loss (dB) | mismatch at input (dB) | mismatch at output (dB) | loss after input mismatch (dB) | loss of available gain (dB) | noise figure from available gain (dB) |
|---|---|---|---|---|---|---|---|---|
| slow_hot | TX to ANT | macro | 4.05 | 0.86 | 0.11 | 3.18 | 3.94 |  |
| slow_hot | TX to ANT | on arm and coil alone | 3.72 | 0.02 | 0.70 | 3.70 | 3.02 |  |
| slow_hot | ANT to RX | macro | 4.07 | 0.03 | 0.78 | 4.04 | 3.29 | 3.80 |
| slow_hot | ANT to RX | on arm and coil alone | 3.54 | 0.60 | 0.02 | 2.94 | 3.52 | 4.06 |
| typical | TX to ANT | macro | 2.96 | 0.65 | 0.12 | 2.31 | 2.84 |  |
| typical | TX to ANT | on arm and coil alone | 2.69 | 0.02 | 0.59 | 2.68 | 2.10 |  |
| typical | ANT to RX | macro | 2.98 | 0.03 | 0.58 | 2.95 | 2.39 | 2.46 |
| typical | ANT to RX | on arm and coil alone | 2.55 | 0.51 | 0.01 | 2.05 | 2.54 | 2.61 |

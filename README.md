# trswitch

trswitch is a transmit/receive switch macro for a 2.4 GHz TDD transceiver on IHP SG13G2. It is a series-shunt SPDT at the antenna pad: a TX series arm joins TX to ANT, and an RX series arm with an RX shunt arm joins ANT to RX. Each arm stacks three sg13_hv_nmos devices with resistive gate bias and DC-biased channels, and every arm end is a cap_cmim block, so no diffusion touches the three RF ports. The bias is positive only. An on arm has its gates at VDD and its channel at VDD/2 (VHALF), and an off arm has its gates at 0 V and its channel at VDD. A 1.2 V to 3.3 V level shifter and an inverter driver set each arm's gate and channel buses in antiphase, a class-AB follower holds VHALF, and the SPEED pin selects a fast mode in which pMOS bypasses short the bias networks of the arm that turns on, for a short window after each mode change. The external shunt coil at ANT (Q = 10) resonates the pad and is its DC path to ground.

```
            blk      TX series arm (3 x 700 um)      blk
   TX o-----||----[M1]----[M2]----[M3]----||-----+
                                                 |
                                                 +----o ANT ---- coil 2.7 nH, Q = 10 ---- VSS
            blk      RX series arm (3 x 1000 um)  |  blk
   RX o--+--||----[M3]----[M2]----[M1]----||-----+
         |  blk      RX shunt arm (3 x 120 um)      blk
         +--||----[M1]----[M2]----[M3]----||----- VSS

   MODE, SPEED, RST_N (VDDL) -> trsw_ctrl -> tx_on, rx_on -> trsw_lvl x2 -> trsw_drv x3 -> gate and channel buses
                                trsw_boost -> boost (SPEED = 1) -> trsw_lvl -> bypass gates
                                           -> kick (both speeds) -> trsw_bias follower current
   trsw_bias: rhigh divider -> class-AB followers -> VHALF
```

## Results

All figures come from the schematic with the kit's models, estimated wire loads and the external coil, from `signoff run signoff/trswitch.toml` unless another run is named. The three arms are drawn, DRC clean and LVS matched, and their own rows on the extracted layouts are in Arm layout, Results, but the macro's benches still simulate the arm schematics. The figures below were run before the arms' estimated wire loads were taken out of their schematics, which LVS requires. Typical is tt, 3.3 V, 27 C. The worst corner is the worst of typical, slow_cold, slow_hot and fast_hot at both speeds.

| row | limit | typical | worst corner | status |
|---|---|---|---|---|
| function (loss at the end of each TDD slot) | at most 3.0 dB | 2.97 dB | 4.11 dB, slow_hot | met at typical, unmet at slow corners |
| RX noise figure | at most 1.8 dB | 2.35 dB | 3.72 dB, slow_hot | unmet |
| TX insertion loss | at most 1.5 dB | 2.92 dB | 4.11 dB, slow_hot | unmet |
| TX isolation | at least 25 dB | 41.0 dB | 39.6 dB, slow_hot | met |
| ANT return loss, worse mode | at least 10 dB | 16.0 dB | 15.2 dB, slow_cold | met |
| input P1dB, normal and fast | at least 15 and 12 dBm | 18.0 dBm | 17.1 dBm, slow_hot | met |
| switching, fast | at most 30 ns | 24.8 ns | 31.7 ns, slow_hot | met at typical and fast_hot only |
| switching, normal | at most 400 ns | 394 ns | 677 ns, slow_cold | met at typical and fast_hot only |
| static current | at most 10 uA | 3.4 uA | typical only | met |
| off-stack share, 20 mismatch samples | at most 0.45 | 0.349 | 0.349 | met |
| start-up | at most 200 us | 33.0 us | 55.2 us, slow_cold | met |
| model agreement, logic bench and flow | | | | not built |

The lowest arm node voltage in the P1dB run up to 15 dBm is +0.05 V at typical and -0.14 V at slow_hot, so the junctions of the on arm are forward-biased by up to 0.14 V at 15 dBm and 3.0 V. The specified bias cannot avoid this (doc/design_review.rst, finding 10).

The receive noise figure and the TX insertion loss miss their rows at every corner. `make sizing` shows that the on arm and the coil alone exceed both rows at slow_hot with the specified bias (doc/sizing.md). Every unmet row is listed in signoff/pending with its figure and reason.

## Ports

| port | kind | description |
|---|---|---|
| ANT | RF | antenna side, with the external coil from ANT to VSS |
| TX | RF | from the power amplifier, 50 ohm |
| RX | RF | to the low-noise amplifier, 50 ohm |
| MODE | input, VDDL | 1 selects TX, 0 selects RX |
| SPEED | input, VDDL | 1 selects fast switching, 0 normal |
| RST_N | input, VDDL | 0 forces isolation |
| VDD | supply | 3.3 V (3.0 to 3.6 V) |
| VDDL | supply | 1.2 V (1.08 to 1.32 V) |
| VSS | ground | substrate and ground |

| RST_N | MODE | state | TX arm | RX arm | shunt arm |
|---|---|---|---|---|---|
| 0 | x | isolation | off | off | on |
| 1 | 1 | TX | on | off | on |
| 1 | 0 | RX | off | on | off |

While VDDL is absent, the shifters hold the isolation state from VDD alone.

## Use

The machine needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 and `signoff`, the project's sign-off command. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

These two commands do all the set-up on a fresh machine. The first runs the switch at typical in RX mode and prints its S-parameters and noise figure, and the second passes the tests.

```
python3 -m pip install numpy scipy scikit-rf matplotlib pytest gdstk && make sim MODE=rx CORNER=typical
python3 -m pip install numpy scipy scikit-rf matplotlib pytest gdstk && make test
```

| target | runs |
|---|---|
| `make sizing` | device figures, gm/ID tables, the loss bound and the arm widths at every corner |
| `make sim MODE=rx CORNER=slow TEMP=-40` | `sparams` (and `noise` for RX) at one corner; CORNER is typical, slow, fast or a sign-off corner name |
| `make p1db SPEED=normal` | the P1dB bench at typical |
| `make switching SPEED=fast` | the switching bench at typical |
| `make test` | the measurement tests |
| `make signoff` | `signoff run signoff/trswitch.toml` |
| `make layout` | draws the three arms into build/gds and runs DRC, LVS and extraction on each |
| `make model`, `make datasheet` | not built yet, and fail |

## Layout of the project

| path | contents |
|---|---|
| spice/ | one block a file: trsw_arm_tx, trsw_arm_rx, trsw_arm_sh, trsw_lvl, trsw_drv, trsw_boost, trsw_bias, trsw_ctrl and trsw_top |
| benches/ | the sign-off benches (sparams, noise, function, switching, p1db, idle, division, startup), the arm benches (arm_rx, arm_tx, arm_sh), the block benches under blocks/ and the sizing decks under sizing/ |
| trswitch/ | the runner (`python3 -m trswitch.sim`), the sizing, the raw-file reader, the measurements and the post scripts of the benches |
| tests/ | pytest tests, their ngspice cases under cases/ and the planted faults under faults/ |
| layout/ | the arm layout script |
| signoff/ | the sign-off configuration, one configuration per drawn arm, the copy of the locked limits and the pending list |
| doc/ | sizing, arm layout, design review and design failures |

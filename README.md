# trswitch

trswitch is a transmit/receive switch macro for a 2.4 GHz TDD transceiver on IHP SG13G2. It is a series-shunt SPDT at the antenna pad: a TX series arm joins TX to ANT, and an RX series arm with an RX shunt arm joins ANT to RX. Each arm stacks three sg13_hv_nmos devices with resistive gate bias and DC-biased channels, and every arm end is a cap_cmim block, so no diffusion touches the three RF ports. The bias is positive only. An on arm has its gates at VDD and its channel at VDD/2 (VHALF), and an off arm has its gates at 0 V and its channel at VDD. A 1.2 V to 3.3 V level shifter and an inverter driver set each arm's gate and channel buses in antiphase, and a class-AB follower holds VHALF. The external shunt coil at ANT (Q = 10) resonates the pad and is its DC path to ground.

The SPEED pin selects one of two switching speeds. At both speeds the arms keep their normal bias networks in steady state, so fast switching costs no loss. With SPEED = 1 a boost window of 13 to 21 ns opens after every mode change. During it the gate bypass of every arm, a pMOS and an nMOS in parallel, shorts that arm's gate bus resistor. It lifts the gates of the arm turning on and takes those of the arm turning off to ground at the same rate, and an arm stops conducting after a smaller gate swing than it needs to start, so the arm turning off is off first for any MODE pattern, even when the arm turning on still has its channel near VDD/2 from a recent change. The channel bypasses of the arm turning on hold all four of its channel nodes to the channel bus, so the gate edge cannot pump the inner stack nodes. An arm turning off inside a window has its channel bus pulled up only weakly until the window closes, because its channel bypasses are still open and a strong pull-up would step its ports by VDD/2.

```
            blk      TX series arm (3 x 840 um)      blk
   TX o-----||----[M1]----[M2]----[M3]----||-----+
                                                 |
                                                 +----o ANT ---- coil 2.2 nH, Q = 10 ---- VSS
            blk      RX series arm (3 x 900 um)   |  blk
   RX o--+--||----[M3]----[M2]----[M1]----||-----+
         |  blk      RX shunt arm (3 x 40 um)       blk
         +--||----[M1]----[M2]----[M3]----||----- VSS

   MODE, SPEED, RST_N (VDDL) -> trsw_ctrl -> tx_on, rx_on -> trsw_lvl x2 -> trsw_drv x3 -> gate and channel buses
                                                                                      -> channel bypass enables
                             trsw_ctrl -> boost (SPEED = 1) -> trsw_lvl -> boost to the drivers and nMOS gate bypasses, boostb to the pMOS ones
                                       -> kick (both speeds) -> trsw_bias follower current
                             trsw_ctrl <-> trsw_boost: charger enables out, sensed RC timers back
   trsw_bias: rhigh divider -> class-AB followers -> VHALF
```

## Results

All figures come from `signoff run signoff/trswitch.toml` in the clean-clone `.ci/run` of 374d9d0 (2026-12-25), on the extracted arms (Magic's netlists with the parallel fingers joined, Arm layout, Extracted netlist), the schematics of the analog blocks, the stock flow's netlist of the control logic without its routing parasitics (in the switching, function and P1dB benches its event-driven view, which carries the netlist's delays at each corner), the kit's models and the external coil, unless another run is named. The model rows come from the model bench, whose transistor runs use the same netlists, and the logic rows from the Icarus testbench and the stock flow (Control logic). Typical is tt, 3.3 V, 27 C. The worst corner is the worst of typical, slow_cold, slow_hot and fast_hot at both speeds.

| row | limit | typical | worst corner | status |
|---|---|---|---|---|
| function (loss at the end of each TDD slot) | at most 3.0 dB | 2.98 dB | 4.06 dB, slow_hot | met at typical (2.984 dB) and fast_hot, unmet at the slow corners |
| RX noise figure | at most 1.8 dB | 2.49 dB | 3.86 dB, slow_hot | unmet |
| TX insertion loss | at most 1.5 dB | 2.96 dB | 4.04 dB, slow_hot | unmet |
| TX isolation | at least 25 dB | 38.5 dB | 37.7 dB, slow_cold | met |
| ANT return loss, worse mode | at least 10 dB | 15.9 dB | 15.5 dB, slow_cold | met |
| input P1dB, normal and fast | at least 15 and 12 dBm | 16.7 dBm | 15.1 dBm, slow_hot | met |
| switching, fast | at most 30 ns | 20.2 ns | 26.3 ns, slow_hot | met |
| switching, normal | at most 400 ns | 242 ns | 334 ns, slow_hot | met |
| static current | at most 10 uA | 3.42 uA | typical only | met |
| off RX arm share, 20 mismatch samples | at most 0.45 | 0.381 | 0.381 | met |
| start-up | at most 200 us | 33.0 us | 55.3 us, slow_cold | met |
| model RX noise figure against the transistors' | at most 0.3 dB | 0.021 dB | 0.029 dB, fast_hot | met |
| TX IIP3 from the model (stretch) | at least 25 dBm | 30.5 dBm | 26.0 dBm, slow_hot | met, printed only |
| logic testbench failures | 0 | 0 | no corners | met |
| logic slack after routing, slow and fast Liberty, 5% derate | at least 0 ns | 1.61 ns | 1.61 ns, slow, setup | met |
| logic routing and DRC violations | 0 | 0 | no corners | met |
| off TX arm share, RX and isolation modes, 20 samples (project row) | at most 0.45 | 0.390 | 0.390 | met |
| isolation across an RX-to-TX change, and at fast speed across an 8 ns RX pulse after it, with 15 dBm at TX (project row) | at least 25 dB | 34.0 dB | 26.8 dB, fast_hot, fast, the pulse | met |
| largest VDS of a stacked device across those changes (project row) | at most 3.0 V | 1.78 V | 1.81 V, slow_cold, normal | met |
| largest gate-to-channel voltage over VDD plus own VDS (project row) | at most 1.0 | 0.98 | 0.98, fast_hot, fast | met |
| largest forward bias of a bypass junction across those changes (project row) | at most 0.3 V | 0.87 V | 0.92 V, slow_cold, fast | unmet |
| model IIP3 against the arms' two-tone runs at 1, 2.4 and 5 GHz, largest error (project row) | at most 1 dB | 0.35 dB | 0.64 dB, fast_hot | met |

The switching rows take the worst of two changes at each corner and speed, TX to RX and then RX to TX, each after a 3 us hold with no tone, past the kick timer, where only the 1.3 uA followers hold VHALF. A first change from the operating point only sets up the hold. In a four-change version of the bench (`signoff run` of 2fee1b4) the held TX-to-RX change read within 0.23 ns of the same change made while the kick timer still ran, and the held RX-to-TX change within 0.25 ns of the one from the operating point, at every corner and speed (Design review, Review of the break-before-make change).

The function row at typical has only 0.016 dB of margin. The series arms were redrawn so that the two ends of each stack never run side by side, which took their off capacitance from 36.9 and 39.3 fF to 18.6 and 18.8 fF at typical (TX and RX) and the worst TX isolation from 31.5 to 37.7 dB (Arm layout). The coil stays at 2.2 nH: a larger one lowers the noise figure at slow_hot but raises the TX loss at typical past the function row's margin (Arm layout, Coil).

The lowest arm node voltage in the P1dB run up to 15 dBm is +0.13 V at typical and -0.07 V at slow_hot, so the junctions of the on arm are forward-biased by up to 0.07 V at 15 dBm and 3.0 V. P1dB follows the supply: at ff, 3.6 V and -40 C, inside the specified ranges, it is 18.57 dBm (`signoff sim signoff/trswitch.toml p1db --corner fast_hot --at temp=-40`, extracted arms). The specified bias cannot avoid this (Design review, finding 10). Across an RX-to-TX change with 15 dBm already at TX, the TX arm's channel is near VDD/2 while the arm does not yet conduct, so its TX-side node carries the whole open-port swing, and it reaches -0.47 V at slow_cold after a normal-speed change and -0.75 V during the fast-speed RX pulse (stress bench). The transmit power should therefore follow the switching time.

The off device's gate is accumulated to the grounded substrate and follows only about a third of its channel's RF. A 0.5 pF cap from the TX arm's TX-side gate to n0 makes that gate follow part of the TX swing, so with 15 dBm at TX in RX mode its gate-to-channel voltage stays within VDD plus its own VDS at every corner. A 1 pF cap held more margin, but from n0 it slowed normal switching and the settling of the compression steps, and from the TX port it lowered P1dB at slow_hot below 15 dBm (Design failures, Bootstrap of the TX-side gate).

The bypass pMOS devices of the arms cannot keep both of their junctions reversed when one end swings by about 3 V around VDD and the other stays on the quiet bus, so they are forward-biased by up to 0.92 V with 15 dBm at TX (slow_cold). Three designs were tried without a fix that keeps the other rows, and the row is listed in signoff/pending (Design review, S3).

VDDL can be lost while VDD stays. `make vddl_loss CORNER=typical` ramps VDDL from 1.2 V to 0 over 6 us in RX mode, holds it off for 10 us and ramps it back over 6 us, with MODE low and RST_N on VDDL (typical, extracted arms). Once VDDL falls below 0.53 V the shifters' detectors put every arm in the isolation state (both series arms off, the shunt arm on), whatever MODE says, and the TX arm never turns on. The shunt arm's charge lifts VHALF to 2.05 V with no kick, and VHALF is back at VDD/2 before VDDL returns. When VDDL returns, the RX arm is on again from 0.81 V of VDDL, but a supply that ramps gives the change detector no edge, so there is no kick either. VHALF then reaches 2.23 V and is within 20 mV of VDD/2 again about 7 us after the arm came back. For those microseconds the on RX arm's channel stands up to 0.58 V above VDD/2 with less overdrive, so the receive path has more loss than in the results above. Every arm ends in the state that its inputs command, so no row covers the case.

The receive noise figure, the TX insertion loss and the function row at the slow corners miss at every sizing tried, the drawn arms included. `make sizing` shows that the on arm and the coil alone exceed the noise figure and TX loss rows at slow_hot with the specified bias, and `make breakdown` splits the rest of the loss by contributor (Arm sizing, Loss breakdown). Every unmet row is listed in signoff/pending with its figure and reason.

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

The machine needs ngspice 45, OpenVAF, Icarus Verilog, KLayout, Magic, OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 and `signoff`, the project's sign-off command. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

In the clean-clone `.ci/run` of 374d9d0 that gave the figures above, the sign-off runs of the macro and its arms printed `signoff runs: 757 s wall, 5279 s cpu` on an 8-core machine (8 AMD EPYC vCPUs) with nothing else running. A clean clone of 26abe4d, the reference of the CPU budget, ran `.ci/run` on the same machine straight after it and printed `signoff runs: 1075 s wall, 7552 s cpu`. The runs cost 0.699 of the reference, which counts as 150 CPU-min, so they come to 105 CPU-min on that scale, over the 100 allowed for the macro and its arms. A later pair on the same benches, a clean clone of 4ca590b and then one of 26abe4d, printed `signoff runs: 689 s wall, 4891 s cpu` and `signoff runs: 1083 s wall, 7614 s cpu`: 0.642, or 96 CPU-min. The two pairs span 96 to 105 CPU-min, so the 4 CPU-min of margin in the later one is inside the spread between runs, and the budget stays listed in signoff/pending. On a 2-core machine as fast per core the sign-off runs would take 41 to 44 minutes of wall time. The earlier pairs are in Design failures, Sign-off runs too long for a 2-core machine.

These two commands do all the set-up on a fresh machine. The first draws and extracts the arms (`make layout`, about a minute), then runs the switch at typical in RX mode on them and prints its S-parameters and noise figure (2.49 dB, as in the sign-off run), and the second passes the tests.

```
python3 -m pip install numpy scipy scikit-rf matplotlib pytest gdstk && make sim MODE=rx CORNER=typical
python3 -m pip install numpy scipy scikit-rf matplotlib pytest gdstk && make test
```

| target | runs |
|---|---|
| `make sizing` | device figures, gm/ID tables, the loss bound and the arm widths at every corner |
| `make sim MODE=rx CORNER=slow TEMP=-40` | `sparams` (and `noise` for RX) at one corner on the extracted arms, drawn first if build/merged lacks them; CORNER is typical, slow, fast or a sign-off corner name, and SCHEMATIC=1 simulates the arm schematics instead |
| `make p1db SPEED=normal` | the P1dB bench at typical, on the extracted arms (SCHEMATIC=1 for the schematics) |
| `make switching SPEED=fast` | the switching bench at typical, on the extracted arms (SCHEMATIC=1 for the schematics) |
| `make vddl_loss CORNER=typical` | VDDL lost and restored in RX mode with VDD held, at one corner on the extracted arms, printing where the arms change state and how VHALF moves |
| `make crossings` | every block bench once at each crossing of process, passives, supply and temperature, outside CI, into doc/crossings.md |
| `make test` | the measurement tests |
| `make signoff` | `signoff run signoff/trswitch.toml` |
| `make breakdown` | the loss at slow_hot and typical on the extracted arms (after `make layout`) with one contributor made ideal at a time, written into doc/sizing.md |
| `make layout` | draws the three arms into build/gds, runs DRC, LVS and extraction on each, and writes the extracted netlists with their parallel fingers joined into build/merged, which the macro's benches simulate |
| `make logic` | the Icarus testbench of the control logic, which prints its failures |
| `make flow` | the control logic through the stock OpenROAD flow, with slack at the slow and fast corners and the violation count; it fails if the routed netlist differs from spice/trsw_ctrl.sp |
| `make netlist` | the flow again, writing its netlist into spice/trsw_ctrl.sp |
| `make view` | the control delays of spice/trsw_ctrl.sp in the macro at each corner, written into benches/ctrl_view_delays.sp for the controller's event-driven view; run it after `make netlist` |
| `make model` | compiles the Verilog-A model into build/model, fits it at every corner from the extracted arms (after `make layout`) with a model card for each corner, runs the compression sweep at both speeds and the two-tone runs from 1 to 6 GHz on the model, and prints the model's IIP3 error against the arms' own two-tone runs at 1, 2.4 and 5 GHz, into doc/model_runs.md and build/model/*.csv |
| `make datasheet` | doc/datasheet.md and its plots from the last sign-off run, an AC sweep from 1 to 6 GHz on the extracted arms at every corner and the model's tables, with the sweep's Touchstone files in build/touchstone |

## Layout of the project

| path | contents |
|---|---|
| spice/ | one block a file: trsw_arm_tx, trsw_arm_rx, trsw_arm_sh, trsw_lvl, trsw_drv, trsw_boost (the one-shot's RC timers), trsw_bias, trsw_core (the shifters, drivers, bias and arms), trsw_top (trsw_ctrl, trsw_boost and trsw_core), and trsw_ctrl, which the stock flow writes |
| rtl/ | the control logic trsw_ctrl in SystemVerilog and its Icarus testbench (Control logic) |
| flow/ | the stock OpenROAD flow's configuration, constraints and slack script for trsw_ctrl |
| benches/ | the shared harness (coil, ports, control resistors), the controller's event-driven view (ctrl_view, with its generated delays ctrl_view_delays), the sign-off benches (sparams, noise, function, switching, p1db, idle, division, startup, stress), the VDDL loss run (vddl_loss), the arm benches (arm_rx, arm_tx, arm_sh, with their shared measurement arm_measure), the block benches under blocks/ and the sizing decks under sizing/ |
| model/ | the Verilog-A model of the switch (Verilog-A model) |
| trswitch/ | the runner (`python3 -m trswitch.sim`), the sizing, the loss breakdown, the crossings run, the control delays of the event-driven view (trswitch.view), the raw-file reader, the measurements, the post scripts of the benches, the model's fit and bench (trswitch.model) and the datasheet generator |
| tests/ | pytest tests, their ngspice cases under cases/ and the planted faults under faults/ |
| layout/ | the arm layout script and the script that draws doc/arms.png |
| signoff/ | the sign-off configuration, one configuration per drawn arm, the copy of the locked limits and the pending list |
| doc/ | the datasheet, sizing and loss breakdown, crossings, arm layout, the model and its runs, design review and design failures |

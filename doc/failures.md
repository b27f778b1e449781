# Design failures

Each entry gives what failed, its cause and the fix.

## Block file read as an element

A block file that began with a title line, as a deck does, broke every bench that included it. ngspice reads the first line of an included file as a netlist line, so the title became an element with unknown nodes. Block files under spice/ now begin with the `.subckt` line or a comment.

## Deck parameter hid the corner's value

A bench that defined `.param speed=0` ran at normal speed whatever the runner passed. A deck's own `.param` is read after the header and wins. Decks take vdd, vddl and speed only from outside.

## Missing Python packages on a fresh machine

The tests failed to import scikit-rf and pytest on a machine that had only ngspice. `.ci/run` now installs numpy, scipy, scikit-rf, matplotlib, pytest and gdstk before the tests.

## Vectors lost between analyses

The first `sparams` deck computed each mode's figures with `let` after its own `ac` run and compared them at the end. Every analysis opens a new plot, so the earlier vectors were not found. The deck now takes each figure from its plot by name (ac1, ac2, ac3).

## Off shunt arm loading the RX node

At 1300 um the off shunt arm cost 0.6 dB of RX loss at typical, because its junction capacitance reaches the substrate through a lossy path. The shunt is now 120 um. TX isolation is 41 dB at typical, which the off RX series arm mostly provides.

## Function bench too slow

The first `function` deck took 13 minutes at fast speed. It ran the transient twice (a netlist `.tran` and a control `run` in batch mode) at a fixed 4 ps step over the whole sequence. The tran now runs once from the control section, the tones are gated on only for the last 15 ns of each slot, and the step may grow to 1 ns in between. A run takes about 50 s at fast speed and 75 s at normal speed.

## Gear damping of the tone

With the default truncation tolerance, gear integration took 14 ps steps through the tone and read the loss about 0.05 dB high. The function deck sets `trtol=1` before the transient, which halves the step inside the tone windows only.

## Normal-speed slot too short

With a 500 ns slot at normal speed, the function bench read 4.4 dB of RX loss at the end of the slot. The RX arm's channel feeds (10 kohm into its blocks and node capacitance) recharge with a 164 ns time constant at typical and 256 ns at slow_cold, above the 130 ns budgeted. The normal slot is now 2 us. The recharge time still threatens the 400 ns switching row.

## Bias generator shifted after a kick

The first bias generator raised its follower current through the diode chain that also sets the reference. VHALF moved 165 mV when the kick ended and was 141 mV off 20 ns after a fast RX to TX edge. The follower is now split into a small holding pair and a large kick pair that share the gate bias and are switched in their drains, so the gates do not move.

## Boost one-shot at power-up and at slow_cold

The first one-shot used a set-reset latch, whose power-up state was undefined, and two delay cells, whose change pulse ended before the timer was sensed at slow_cold (a 1.1 ns window). The timer capacitor is now charged during the change pulse and discharges through the resistor, so it rests empty, and five delay cells set the pulse.

## Operating point at slow_cold

Every bench that starts from the operating point failed at slow_cold. ngspice's first direct Newton iteration ended in NaN at -40 C, and gmin and source stepping then started from that NaN. The simulator option `noopiter` skips the direct iteration, and the operating point then converges through gmin stepping. The sign-off configuration and the runner both set it.

## Start-up transient at slow_cold

The start-up bench stopped with a timestep too small while VDDL ramped at slow_cold, when the step was allowed to grow to 1 us. The step was capped at 200 ns, and the settling times agreed with the uncapped runs at the other corners. The cap is 100 ns since a later stall at the antenna node (below).

## Unsettled P1dB step

At slow_hot the 20 dBm step, 2.2 dB into compression, still moved 0.1 dB over the last third of its 100 ns dwell, and the P1dB post refused the figure. Only the steps up to the first one past 1 dB enter the interpolation, so only they must settle now.

## Boost bypasses loading the path

The pMOS bypasses of all three arms opened together during the boost window. Those of the arms turning off tied their end nodes to VDD with about 100 ohm, and the path lost 2 to 3 dB more while the window was open, so the fast switching time was the window length (48 ns at typical). An 800 ohm resistor in series with each bypass cut the loading to 0.75 dB but delayed turn-on to 108 ns, and a shorter window alone left the arms uncharged at slow_hot (81 ns). Each driver now opens only its own arm's bypasses, and only while that arm is on. The on arm's bypasses are 640 um, because an 80 um pMOS with its channel at VDD/2 is about 1.2 kohm, and the window is 17 to 27 ns (boost bench at four corners). Fast switching is now 24.8 ns at typical and 31.7 ns at the slow corners.

## Start-up ramps stalling on floating nodes

After the bypass change the start-up bench stopped with a timestep too small at typical as VDDL ramped, on nodes that have no DC path before the supplies rise. A 1 Tohm shunt from every node to ground (`rshunt`) lets the ramps through and moves no settling time by more than 0.02 us.

## Quiet ports through a 0 V source

When the benches moved to one shared harness, each quiet port was first grounded through a 0 V source in series with the harness's 50-ohm resistor. The start-up and idle transients then stopped with a timestep too small at the antenna node (idle at 5.8 us, after the TX-to-RX change), where the same circuit with the resistor tied to ground runs through. The harness is now a subcircuit whose port source nodes are its pins, and a deck ties a quiet port's source node to ground. The idle current and start-up times are unchanged (3.42 uA, 33.0 us at typical).

## Channel fed at one end only

A single channel feed at the port end of the TX arm, and at the grounded end of the shunt arm, would have taken the feeds off the antenna and RX nodes. The far block then kept its charge for 130 ns at slow_cold, because the arm is barely on until its channel is close to VDD/2 (about 0.3 V of overdrive at slow_cold), so it cannot carry the far block's charge. Every arm keeps a feed at each end.

## Inner nodes pumped by the gate edge

When an arm turned on, its gates rose before its channel had fallen and lifted the inner nodes n1 and n2 above VDD (5.3 V at fast_hot). The middle device then conducted 12 to 18 ns late, and with RF present the outer devices were overstressed. Every channel node now has a pMOS bypass to the channel bus, opened with the end ones, so n1 and n2 follow the bus from the start of the window.

## nMOS channel bypasses and the VHALF bump

nMOS channel bypasses, whose gate keeps VDD/2 of drive to the end of the swing, discharged the arm's channel within a few nanoseconds. The charge arrived at VHALF faster than the bias generator's followers sink it, VHALF rose 0.25 V, and with the bypass sources at the raised bus the nMOS lost most of their drive. Fast switching at slow_hot became 49.7 ns. The bypasses are pMOS again, at 160 um per end.

## Drop across the VHALF transmission gate

With the boosted charge returning through it, the driver's VHALF transmission gate (240 um nMOS, 100 um pMOS) held the channel bus 0.3 V above VHALF for 10 ns at slow_hot. It is now 600 um and 250 um, and fast switching at slow_hot went from 30.3 ns to 26.9 ns. An ideal VHALF source would save another 1.4 ns.

## Open bypasses load the path

The envelope cannot settle while the channel bypasses are open, because they tie the arm's nodes to the channel bus with a few hundred ohms (1.6 dB of TX loss at slow_hot, 2.5 dB at typical). The fast switching time is therefore the window length plus what is left once it closes. The window was shortened to 13 to 21 ns, and a window closing at 24 to 26 ns left the envelope 1.2 dB low at slow_hot, so it cannot be much shorter.

## Gate network against the path

A 3 kohm gate bus resistor made the gates fast enough for both speeds but cost 0.05 dB on both paths at typical, which took the function row at typical over 3.0 dB. All the on arm's gates carry its channel's RF, so only the bus resistor (plus a third of a gate resistor) loads the path, while the boosted gate edge sees only the gate resistor. The gate resistors are now 1 kohm and the bus resistor 10.7 kohm. The loss returned to its 10 kohm value and fast switching at slow_hot stayed at 26 ns.

## Start-up ramps at slow_cold and fast_hot

After the arm changes the start-up bench stopped with a timestep too small at slow_cold (4.0 us, on a TX arm gate) and fast_hot (15.2 us, at the antenna node). With gear's truncation tolerance relaxed (trtol = 1) it runs at every corner, and the settling times agree with a run whose step is capped at 50 ns (53.31 us at slow_hot both ways).

## Normal switching at slow_cold

Normal switching took 677 ns at slow_cold against 400 ns. The channel feeds were rhigh written as 9 and 10 kohm, which is 11 kohm at typical and 15.9 kohm at slow_cold, and the arm conducts only once its channel has fallen within about 0.3 V of VDD/2. The feeds are now 5 kohm of rppd at each end of both series arms (about 10% spread over the corners), the gates move through 1 kohm and 10.7 kohm, and normal switching is 318 ns at the worst corner.

## Make before break at fast speed

Only the arm turning on had its bypasses opened, so at fast speed the RX arm turning off kept its gates on the normal network while the TX arm turned on, and both series arms conducted for about 20 ns with the RX port at -3 dBm for 15 dBm at TX. The gate bypass of every arm now opens for the whole window, which takes the old arm's gates below its channel within a few nanoseconds, and the stress bench reads at least 35 dB from TX to RX across the change.

## Idle bench on the extracted arms

On the extracted arms the idle bench stopped with a timestep too small at typical, 1.77 us after the change to RX mode, at the antenna node. It is a quiet transient with a 50 ns step cap, and the other long benches already relax gear's truncation tolerance for the same reason (start-up ramps, above). With trtol = 1 it runs and reads 3.42 uA in TX mode and 3.41 uA in RX mode (`signoff sim signoff/trswitch.toml idle --corner typical`), as on the schematic.

## Sign-off time on the extracted arms

With the extracted arms the macro's sign-off run took 212 CPU minutes, which a 2-core machine cannot finish well inside CI's limit. Magic's 318 wiring capacitors per series arm make each Newton iteration about 30% dearer (function bench at typical, 107 s against 81 s without them), and the division, stress and P1dB benches took up to 500 s a run at the global reltol of 1e-4, which drives gear to steps of about 4 ps. These three benches cap the step at 10 ps and run at reltol 1e-3. At typical the division shares agree to 0.0001, the largest VDS to 0.007 V and the RX peak across the change to 0.01 dB; the P1dB bench's small-signal gain moves from -3.083 to -3.068 dB and P1dB from 16.92 to 16.84 dBm. A looser reltol without the step cap is not usable: at 1e-3 with a 1 ns cap gear damps the tone by 0.5 dB (switching bench, steady TX level), so the switching and function benches keep the global 1e-4.

## Start-up transient at the antenna node in a clean-clone run

In a clean-clone CI run the start-up bench stopped with a timestep too small at slow_cold, 18.05 us into the run, at the antenna node of the case where VDD rises first, while the same deck had run through in the sign-off run before it. The step cap is now 100 ns instead of 200 ns. Rerun by hand on the clean clone's decks, every corner runs through and the settling times agree with the earlier run to 0.003 us (55.32 us at slow_cold, 53.29 us at slow_hot, 33.00 us at typical, 17.92 us at fast_hot), and a slow_cold run with 10.01 us ramps gives 55.32 us. A run took 150 to 220 s by hand, five beside each other; the stalled run had taken 143 s to stop at 18 us.

## Sign-off runs too long for a 2-core machine

The sign-off run of the macro took 161 CPU-min on a quiet 8-core machine and 315 on a contended one, against a budget of 110 for the macro and its arms. Device evaluation is about 85% of a run's time and ngspice's default SPARSE 1.3 solver most of the rest, so a run costs about its accepted time points times its Newton iterations. Every transient bench except the P1dB and switching benches (which have entries of their own) was cut as follows, each compared before and after with `signoff sim signoff/trswitch.toml BENCH --corner CORNER` on the extracted arms. The CPU times were taken under different loads from the other runs on the machine, so the accepted time points are the fairer comparison.

| bench | change | figures before | figures after | points a run | CPU a corner |
|---|---|---|---|---|---|
| function | KLU, first RX slot 100 ns instead of a whole slot, its unread antenna tone dropped | 2.9929 and 2.9802 dB typical, 4.0678 and 4.0648 dB slow_hot (speed 0 and 1) | 2.9929 and 2.9801 dB, 4.0678 and 4.0648 dB | 15,777 to 11,364 (normal, typical) | 654 to 294 s (typical) |
| division | KLU, gear's default truncation tolerance under the 10 ps cap | shares 0.3794 and 0.3807 (nominal, typical) | 0.3794 and 0.3806; over 20 samples 0.3798 and 0.3808 | 6,255 to 5,221 | 156 to 80 s a sample |
| division, second cut | the controller left out (below) | 0.3794 and 0.3806 (nominal, typical); over 20 samples 0.3798 and 0.3807 | 0.3793 and 0.3805; over 20 new samples 0.3797 and 0.3809 | 5,221 | 1,772 to 989 s for the 20 samples |
| stress | KLU, default truncation tolerance, normal run ends 120 ns after the edge instead of 150 ns | see below | see below | 21,120 to 14,095 (normal, typical) | 663 to 280 s (typical) |
| startup | KLU | 33.00 us typical | 33.00 us | 4,048 | 251 to 225 s |
| idle | KLU | 3.4186 uA typical | 3.4186 uA | 1,577 | 54 to 32 s |

The control logic is half of the macro's transistors: 194 in the stock flow's netlist of trsw_ctrl and 24 in the boost timers, against 165 in the shifters, drivers, bias generator and arms. It is static in the division bench, whose modes are each held from their own operating point. trsw_top is therefore split into the controller, the boost timers and trsw_core, which holds the shifters, drivers, bias generator and arms with the same devices and wiring, and the division bench drives trsw_core alone with tx_on, rx_on, boost and kick held at the levels the controller gives with no change pending (its operating point at typical gives them within 0.1 uV of the rails in TX mode, RX mode and isolation). The sparams, noise, idle, function, stress and startup benches on the split top gave the clean-clone figures at typical to the printed digits. The mismatch samples draw their numbers in netlist order, so the 20 samples are new draws. The CPU of the 20 samples is the user time of `signoff sim`, taken under different loads.

The P1dB bench could not take the same cut. A copy of its typical run with the controller held read the same P1dB (16.664 dBm, every step's gain within 0.0001 dB) in 314 s instead of 563 s, with the same 44,232 points. But the P1dB rows are set at both speeds, SPEED reaches only the controller, and signoff refuses a deck that never uses {speed}, so the deck keeps the controller. A copy with the controller co-simulated from its RTL in Icarus (d_cosim) began from an operating point with every controller output low, so the macro would start in isolation with its timers charged and change to TX mode at the first step; it was not taken. Steps capped at 15 and 20 ps read 0.096 and 0.207 dB high at typical (gear stays at second order, and ngspice's maxord does not raise it), and reltol 2e-3 saved 3% of the Newton iterations and read 0.018 dB high; none was taken.

The operating point of the function bench is already the settled RX state, so the first RX slot only has to lead into the change, and the antenna tone of that slot was never read. The division shares are ratios of peaks, which the truncation tolerance does not move, and a 20 ps cap saved nothing, because gear's error control already holds the step below 10 ps. Shortening the division windows moved the shares by up to 0.0006 and was not taken.

The stress bench's row figures at every corner were read from runs with the old 150 ns window (KLU and the default truncation tolerance) and again with the window cut in the post-processing. Every figure that a row reads is the same from 120 ns after the normal edge on, and the new deck reads them at typical. Against the old deck at typical the default truncation tolerance moves the largest VDS from 2.0901 to 2.0891 V and the change isolation from 32.784 to 32.781 dB, and leaves the gate ratio at 1.1066. The fast run keeps its 50 ns, because the lowest node at fast_hot comes 30 ns after the fast edge. One per-device figure that no row reads moves with the shorter window: the off RX arm's largest gate-to-channel voltage at normal speed (3.559 to 3.314 V at typical), because the arm's gates keep falling while its channel recharges to VDD.

| corner | vds_max_v, normal and fast | gate_ratio, normal and fast | change_iso_db, normal and fast |
|---|---|---|---|
| typical | 2.0891, 1.8143 | 0.9839, 1.1066 | 34.230, 32.781 |
| slow_cold | 2.1302, 1.8527 | 0.9848, 1.1150 | 35.061, 33.647 |
| slow_hot | 2.1107, 1.7481 | 1.0091, 1.1339 | 33.570, 32.317 |
| fast_hot | 2.0320, 1.7768 | 0.9810, 1.0975 | 31.631, 31.505 |

On one 8-core machine on 2026-12-24, with nothing else running, `.ci/run` on clean clones printed 22,990 s of CPU (3,316 s wall) for the sign-off runs before these cuts, and 14,328 and 16,012 s (1,990 and 2,242 s wall) in two runs after them and the longer P1dB dwells, 0.62 and 0.70 of the old. The second run gave the same figures, and every bench in it took 5 to 15% longer, which is the machine's own drift. The old runs took 161 CPU-min on the quiet machine of the first figure, so this machine is about 2.4 times slower, and the new runs come to 100 to 112 CPU-min there, against 110. The longer P1dB dwells added 1,200 to 1,700 s here (two runs before them printed 13,148 and 12,667 s). A run's CPU time also grows by about a third when eight runs share the machine, against one or two. After the division bench dropped the static controller, a clean clone printed 13,993 s (1,977 s wall), and a clean clone of the benches before the cuts, run straight after it on the same machine, printed 21,690 s (3,076 s wall). That is 0.645, or about 104 CPU-min on the quiet machine, against 110. It is a scaled figure: the quiet machine was not available. In that pair the division bench's runs took 943 s of wall time in all, against 2,157 s in the run before the split. The P1dB bench is 43% of the runs' summed wall time (5,708 of 13,370 s), and its cut is blocked as told above.

## Switching bench cost

The switching bench took about 780 s of CPU a run at normal speed and 660 s at fast speed at typical and slow_hot, with eight runs sharing eight cores, and 679 s and 526 s when the same decks were rerun at typical two at a time. Inside the tone gear takes steps of about 11 ps, so each 2.5 ns burst cost about 230 accepted points and the continuous tone about 84 points a nanosecond. The bursts came every 20 or 25 ns up to 200 or 800 ns after each edge, well past the 1 dB crossing, and the free-running pulse trains behind the burst gates broke the step in every gap, which took a 100 ns gap from about 120 to about 290 points.

The deck now samples the tone only where a figure needs it. The continuous tone ends 32 ns after each edge at fast speed, past the 30 ns limit, and 5 ns after it at normal speed. At normal speed the bursts come every 25 ns from 105 to 405 ns after the edge, on the old grid and past the 400 ns limit, so a later crossing reads as a failing figure. At fast speed two bursts follow the continuous tone. In the tail a burst comes every 200 ns, with one more 100 ns before the last, so the tail check still compares two samples 100 ns apart against 0.25 dB. Every gate is a counted pulse train. The bursts are 2 ns long, and the post reads the one whole cycle after the first 1.2 ns of each. The hold is 500 ns at fast speed and 1.1 us at normal speed. In the raw files of the old runs at typical and slow_hot, a steady level taken 450 ns (fast) or 1050 ns (normal) after the edge moves the settling times by at most 0.01 ns and 0.13 ns and the steady levels by at most 0.011 dB, and one cycle per burst moves the settling times by at most 0.09 ns. The deck solves with KLU. A hand run of an earlier form of the new deck without KLU gave the same figures to the printed digits at typical at both speeds, with 15562 against 15564 points and 5% more CPU. The global reltol (1e-4) and the 1 ns step cap are unchanged.

The tone's own history moves the normal-speed times by a few tenths of a nanosecond. Without the burst at 105 ns, where the arm does not yet conduct at slow_hot, RX to TX read 309.44 ns instead of 309.13 ns there and TX to RX 320.19 ns instead of 319.97 ns, so the dense grid still starts at 105 ns. At fast_hot the arm already conducts at 105 ns (5 dB below its steady level), and the crossings at 173 and 180 ns lie well inside the grid.

The figures below come from `signoff sim signoff/trswitch.toml switching --corner CORNER` on the extracted arms with the other blocks as schematics, before and after the change. The CPU of a run is the wall time of its ngspice process, which runs on one thread. The runs after the change shared the machine with other simulations, and an earlier form of the deck with the same normal-speed tone took 233 s at typical in one run and 269 s in another.

| corner, speed | deck | settle_ns | rxtx_ns | txrx_ns | tx_steady_dbv | rx_steady_dbv | tail_drift_db | points | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| typical, fast | before | 19.871 | 19.871 | 19.738 | -13.008 | -13.006 | 0.0003 | 26675 | 665 |
| typical, fast | after | 19.873 | 19.873 | 19.735 | -13.005 | -13.008 | 0.0146 | 9920 | 147 |
| typical, normal | before | 231.16 | 222.26 | 231.16 | -13.007 | -13.006 | 0 | 34135 | 781 |
| typical, normal | after | 231.34 | 222.72 | 231.34 | -13.008 | -13.006 | 0.0014 | 14418 | 212 |
| slow_hot, fast | before | 25.684 | 25.684 | 25.379 | -14.080 | -14.091 | 0.0002 | 26953 | 659 |
| slow_hot, fast | after | 25.674 | 25.674 | 25.367 | -14.088 | -14.101 | 0.028 | 9909 | 179 |
| slow_hot, normal | before | 319.99 | 308.66 | 319.99 | -14.080 | -14.092 | 0.0001 | 34486 | 777 |
| slow_hot, normal | after | 319.97 | 309.13 | 319.97 | -14.082 | -14.095 | 0.0028 | 14461 | 236 |
| slow_cold, fast | after | 25.531 | 25.531 | 25.345 | -13.302 | -13.277 | 0.0194 | 9964 | 169 |
| slow_cold, normal | after | 312.92 | 301.67 | 312.92 | -13.292 | -13.273 | 0.0021 | 14538 | 244 |
| fast_hot, fast | after | 16.440 | 16.440 | 16.350 | -12.890 | -12.921 | 0.0033 | 9920 | 162 |
| fast_hot, normal | after | 180.43 | 172.88 | 180.43 | -12.890 | -12.919 | 0.0010 | 14419 | 213 |

## Model IIP3 away from 2.4 GHz

The model's compression was a current at ANT driven by V(ant), fitted to the arms' two-tone runs at 2.4 GHz. Away from 2.4 GHz the coil no longer resonates the pad, so V(ant) falls and the model's products collapsed, while the arms' do not. At typical the model read 42.0, 30.0 and 41.1 dBm of IIP3 at 1, 2.4 and 5 GHz (Model runs of the earlier `make model`), where the arms' two-tone runs read 31.9, 30.1 and 32.9 dBm, and the datasheet showed the model's curve as the switch's. Hand runs of the extracted TX arm alone between ideal sources at typical showed that the products come from its channel. At 2.4 GHz its third-order current grows about as the cube of the channel voltage and 2.6 times from no common-mode swing to 0.47 V of it, while a common-mode drive of the arm and a drive of the off RX arm at ANT give a few microamperes. The compression now lowers the TX channel's conductance with its own voltage and with its potential against the substrate, fitted at 1 and 2.4 GHz and checked at 5 GHz (Verilog-A model, Equations and Fit). In `signoff sim signoff/trswitch.toml model` the model now reads 31.8, 30.1 and 33.2 dBm at typical against the arms' 31.9, 30.1 and 32.8 dBm, and the largest error is 0.34, 0.50, 0.75 and 0.62 dB at typical, slow_cold, slow_hot and fast_hot (row model_iip3_agreement, at most 1 dB).

## Two-tone step at 5 GHz

The arms' two-tone run read 32.93 dBm of IIP3 at 5 GHz and typical with the 10 ps step of the 2.4 GHz runs, which is 20 points a period. A 5 ps step read 32.84 dBm and a 2.5 ps step 32.82 dBm. The step is now a fortieth of the centre's period in whole picoseconds, 5 ps at 5 GHz.

## Transfer deck with one point

The first run of the new fit stopped on a transfer to ant with one value. ngspice gives a single point for `ac lin 2` between two frequencies, so the upper product had no transfer. The deck now asks for three points and keeps the outer two.

## Fifth-order term held at zero at the slow corners

With every compression term held non-negative, the fit stopped at k_sb5 = 0 at slow_cold and slow_hot, and the model's IIP3 missed the arms' by 1.05 and 1.13 dB, at the fit points as well as at 5 GHz. At these corners the arms' IIP3 falls by only 0.3 to 0.8 dB from 6 to 10 dBm a tone (2.3 dB at typical), so the fifth-order term of the substrate share is negative there. k_sb5 now takes either sign, a softplus floor keeps the substrate share from turning negative far beyond the fitted range, and a Gauss-Newton step that does not improve the fit is halved, because the full step overshot the 10 dBm point at slow_cold. The errors are now 0.50 and 0.75 dB.

## Unconverged P1dB figure

The same P1dB decks gave 16.42, 16.50, 16.59 and 16.72 dBm at slow_cold in four runs on two hosts, and on this machine 16.898 dBm at typical and 16.575 dBm at slow_cold (`signoff sim signoff/trswitch.toml p1db`, extracted arms). The figure was not a converged measurement.

- The reference step at 10 dBm was not small-signal. Against a -10 dBm step in the same transient its gain was already 0.08 dB lower at typical and 0.20 dB lower at slow_cold (0.016 dB at 0 dBm), so the bench read the point 1.1 to 1.2 dB into compression. The -10 dBm step reads the TX loss of the `sparams` bench (2.963 and 3.247 dB) 0.03 dB high, which is gear's damping at the 10 ps step.
- The steps were not settled, and the check let them through. The swing pumps the off RX arm's channel down with a time constant of 20 to 35 ns, and at slow_cold the on arm's channel follows through its feeds in about 100 ns. At typical the 15 dBm step still fell 0.035 dB over the last third of its dwell. The check allowed 0.05 dB of gain a step, which is 0.2 to 0.28 dB of P1dB on a curve that falls 0.18 to 0.27 dB per dB above 15 dBm.
- The straight line from the compressed reference across 3 dB turned every 0.01 dB of gain at 10, 15 or 18 dBm into about 0.05 dB of P1dB. Halving the step and reltol moved the figure by 0.06 dB at slow_cold (16.513 dBm, a copy of the deck up to 18 dBm).

The spread between hosts itself was not reproduced here. The runs at both speeds, whose control logic differs, agree to 0.0001 dB on this machine.

The bench now steps from -10 dBm (20 ns) through 15, 16.5 and 18 dBm (70, 110 and 70 ns), which brackets P1dB at every corner, and runs with KLU. The post reads P1dB against the -10 dBm gain, through the parabola of the three compression steps, and estimates what is left of each step's settling from the drifts over the last two thirds of its dwell as a geometric series. The figure is refused if these remainders, carried through the interpolation, would move it by more than 0.05 dB, or if P1dB lies outside 15 to 18 dBm, where the steps cannot bracket it. min_node_v is read over the last third of each step and is unchanged (0.1361 V at typical, 0.0180 V at slow_cold, -0.0502 V at slow_hot). Above 15 dBm the compression curve is nearly straight, so the parabola and a straight line differ by at most 0.02 dB.

The figures after the change come from `signoff sim signoff/trswitch.toml p1db --corner X` on the extracted arms, identical at both speeds, and the halved runs from a copy of its run folder with a 5 ps step and reltol 5e-4.

| corner | before | after | after, step and reltol halved |
|---|---|---|---|
| typical | 16.898 dBm | 16.590 dBm | 16.560 dBm |
| slow_cold | 16.575 dBm | 15.616 dBm | 15.535 dBm |
| slow_hot | 16.5 dBm (sign-off run) | 15.237 dBm | |
| fast_hot | 17.8 dBm (sign-off run) | 17.715 dBm | |

The figure falls by 0.31 dB at typical and 0.96 dB at slow_cold, almost all of it from the small-signal reference. The margin to the 15 dBm row is now 0.24 dB at slow_hot. The halved runs read 0.03 and 0.08 dB lower. A 20 ps step is not usable. At slow_hot it reads 15.49 dBm with gear and 15.33 dBm with trapezoidal integration, against 15.19 dBm at 10 ps and 15.15 dBm at 5 ps (reltol 5e-4 and 2.5e-4, with dwells of 90, 75 and 70 ns).

A copy of the deck, run by hand from a copy of the run folder on the extracted arms, held 16 dBm for 2 us at slow_cold after the -10 dBm step, with the 10 ps step and reltol 1e-4. The gain was -4.3625 dB after 70 ns and -4.3591 dB after 110 ns (VHALF 1.4990 and 1.4991 V), and -4.3475 dB at 2 us (VHALF 1.4979 V). The 0.012 dB still to come after the longest dwell would raise P1dB by about 0.06 dB, so the bench errs low by about that much at slow_cold. At the bench's reltol of 1e-3 the same hold drifted three times as fast (-4.3577 dB and 1.4991 V at 110 ns, -4.3211 dB and 1.4936 V at 2 us). That creep of the slow bias nodes comes from the Newton tolerance, because it halves at 5e-4 and falls to a third at 1e-4, and it adds less than 0.005 dB of gain over the bench's 272 ns.

Run side by side at typical, the old deck took 622 s of CPU and the new one 438 s (31104 against 27232 time points). The new bench costs 0.70 of the old one, not the third that was aimed at, because the settling sets the dwells and the 10 ps step cannot grow. In the four sign-off corners a run took 355 to 405 s of CPU with both speeds running together.

Once the arms were drawn alike on every build (Arms drawn differently on each build), the clean-clone run refused the figure at slow_cold: what was left of the settling would have moved it by 0.096 dB. At slow_cold the gain at 15 and 16.5 dBm still rises by about 0.0015 dB every 10 ns at the end of the 70 and 110 ns dwells, a recovery with a time constant of about 150 ns. The dwells of those two steps are now 150 and 200 ns, and the run is 442 ns long instead of 272 ns. Runs of copies of the clean-clone run folders at speed 0, on the arms as now drawn:

| corner | 70 and 110 ns | 150 and 200 ns | settling shift | 150 and 200 ns, step and reltol halved |
|---|---|---|---|---|
| typical | 16.684 dBm | 16.664 dBm | 0.004 dB | 16.630 dBm |
| slow_cold | refused (0.096 dB; 15.719 dBm) | 15.763 dBm | 0.025 dB | 15.669 dBm |
| slow_hot | 15.340 dBm | 15.351 dBm | 0.037 dB | |
| fast_hot | 17.843 dBm | 17.816 dBm | 0.016 dB | |

The halved runs read 0.034 dB (typical) and 0.094 dB (slow_cold) lower, so the figure repeats within 0.1 dB with no room to spare at slow_cold, and the 10 ps step errs high there by about that much, against 0.76 dB of margin. The 2 us hold above puts what is left after the 200 ns dwell at under 0.012 dB of gain, which would raise the figure. The longer dwells make the P1dB bench cost about 1.6 times the 272 ns run, and more than the old deck.

## Arms drawn differently on each build

The clean-clone `.ci/run` of 2026-12-24 read P1dB 0.058 to 0.072 dB lower than the runs of the same deck in Unconverged P1dB figure (16.532 against 16.590 dBm at typical, 15.165 against 15.237 dBm at slow_hot), and the model's IIP3 error at fast_hot 0.586 against 0.619 dB. `signoff sim` of the deck at typical repeated each figure on its own extraction (16.532 dBm on the clean clone's, 16.590 dBm on the one of the earlier runs), so the two extractions differed: the arm generator drew some 50 of the 39,850 shapes of each arm differently whenever Python's hash seed changed, which moves up to 1.5 fF between the bypass nets, vdd and vss. A bank's local nets (the bypass gates and wells) all tie on the track order, and the sort took them from a set, whose order follows the hash seed. Every build, on every host, therefore simulated a slightly different drawn arm. The same cause may account for part of the host-to-host spread of the old P1dB bench, which was not rerun to show it.

The tie is now broken by the net's name, and tests/test_layout.py draws the arms under three hash seeds and requires the same shapes. On the arms as now drawn the same deck read 16.684 dBm at typical and 15.340 dBm at slow_hot, so three draws that differ only in these tracks span 0.15 dB of P1dB, while the small-signal rows moved by less than 0.01 dB and the largest VDS across a change by 0.03 V. Compression from 15 dBm up depends on the parasitics of the channel bypasses' gates and wells, which ties it to the open item on the bypass junctions.

## P1dB steps short of the fast corners

At ff, 3.6 V and -40 C, a corner inside the specified supply and temperature ranges but not one of the sign-off corners, P1dB lay above the top step of 18 dBm, so the post stopped with "gain never falls by 1 dB" and both P1dB rows read "not measured". At slow_hot the 15 dBm step was already 0.94 dB down, so a P1dB much below 15 dBm could not have been bracketed either. P1dB follows the supply more than the process: 15.35 dBm at 3.0 V (slow_hot) against 18.46 dBm at 3.6 V and -40 C.

The three compression steps now move with the supply: 13.5, 15 and 16.5 dBm at 3.0 V, 15, 16.5 and 18 dBm at 3.3 V, and 16.5, 18 and 19.5 dBm at 3.6 V, so over the supply range the steps reach from below 15 dBm to above 18 dBm. A gain that stays within 1 dB up to the top step, and would stay there once what is left of every step's settling has come, gives the top step as a lower bound (in_p1db_above_dbm and in_p1db_dbm), which meets the rows. A step whose last third drifts by more than 0.002 dB without settling is refused (design review, finding 26).

The first compression step holds for 150 ns at every supply, because at typical and fast_hot the gain there still falls by about 0.006 dB every 20 ns at 130 ns. The later steps start near their settled state. At 3.3 and 3.6 V they hold for 110 and 70 ns, where the gain of the top step moves by less than 0.002 dB after 70 ns. At 3.0 V, where the 15 and 16.5 dBm steps recover with a time constant of about 150 ns, they hold for 150 and 100 ns. The run is 352 ns long at 3.3 and 3.6 V and 422 ns at 3.0 V, against 442 ns for the old steps.

The figures below are identical at both speeds. The old steps are the clean-clone run of 26abe4d on this machine. The event-driven view with 150 ns on every step comes from `signoff sim signoff/trswitch.toml p1db --corner CORNER` on the extracted arms, and the final dwells from reruns of copies of those run folders with the dwells changed (the same deck as now committed); the ff run is `--corner fast_hot --at temp=-40` of the committed deck.

| corner | old steps, netlist | new steps, netlist, 150 ns dwells | view, 150 ns dwells | view, final dwells | settling shift, final dwells |
|---|---|---|---|---|---|
| typical | 16.664 dBm | 16.669 dBm | 16.669 dBm | 16.676 dBm | 0.007 dB |
| slow_cold | 15.763 dBm | not run | 15.753 dBm | 15.747 dBm | 0.036 dB |
| slow_hot | 15.351 dBm | 15.352 dBm | 15.345 dBm | 15.342 dBm | 0.031 dB |
| fast_hot | 17.816 dBm | not run | 17.800 dBm | 17.811 dBm | 0.012 dB |
| ff, 3.6 V, -40 C | not measured, above 18 dBm | not run | 18.442 dBm | 18.457 dBm | 0.012 dB |

At ff, 3.6 V and -40 C the 150 ns steps read 0.48, 0.87 and 1.33 dB of compression at 16.5, 18 and 19.5 dBm. With 80 ns on every step the same corner read 18.491 dBm, and typical and fast_hot 0.035 and 0.074 dB high, so the first step keeps its 150 ns.

## Controller evaluated at every RF time step

In the switching, function, P1dB and stress transients the controller's 194 transistors were evaluated at every time step, although the controller moves only at a MODE edge and at the ends of its timers. These benches now simulate the event-driven view of doc/logic.md (Event-driven view) in its place. The first view runs took as long as before at switching: ngspice lowers the truncation tolerance to 1 whenever an XSPICE device is present ("Reducing trtol to 1 for xspice 'A' devices"), which doubled the accepted time points (25,793 against 14,419 at normal speed, typical). A disconnected d_inverter alone did the same to a transistor deck, and `set xtrtol=7` restores the default, so the switching and P1dB decks set it. The function deck already ran with trtol=1.

Each bench was run with the netlist and with the view by `signoff sim signoff/trswitch.toml BENCH --corner CORNER` on the extracted arms, the P1dB bench in its new form (P1dB steps short of the fast corners) with both controllers. The CPU is the user time of each command for both speeds of one corner, with four to eight runs sharing an 8-core machine.

| bench, corner | figure | netlist, normal and fast | view, normal and fast | CPU, netlist and view |
|---|---|---|---|---|
| switching, typical | settle_ns | 231.41, 19.874 | 231.31, 19.831 | 207 and 96 s |
| switching, slow_hot | settle_ns | 319.98, 25.678 | 319.91, 25.585 | 207 and 104 s |
| function, typical | worst_loss_db | 2.9936, 2.9808 | 2.9935, 2.9808 | 175 and 108 s |
| function, slow_hot | worst_loss_db | 4.0685, 4.0655 | 4.0685, 4.0655 | 178 and 103 s |
| p1db, typical | in_p1db_dbm | 16.669, 16.669 | 16.669, 16.669 | 714 and 330 s |
| p1db, slow_hot | in_p1db_dbm | 15.352, 15.352 | 15.345, 15.345 | 690 and 359 s |
| stress, typical | change_iso_db | 34.239, 32.796 | 34.115, 32.885 | 171 and 74 s |
| stress, slow_hot | change_iso_db | 33.586, 32.330 | 33.549, 32.183 | 165 and 79 s |

Every switching, function and P1dB figure stays within the tolerances set for the view (0.5 ns fast and 2 ns normal switching, 0.02 dB for losses and P1dB), and the TX and RX losses of the function bench within 0.0001 dB. The stress bench's change isolation moved by 0.04 to 0.15 dB, against 0.02 dB, while its largest VDS moved by at most 0.003 V and its gate ratio by at most 0.0006. The netlist run itself moves the change isolation by 0.163 and 0.034 dB when the MODE edge is 5 ps later (34.402 and 32.830 dB at typical), because the largest one-cycle RX power depends on where in the RF cycle the arms change, and the view's crossings lag by up to one 10 ps step. The stress bench therefore keeps the netlist. The idle and startup benches keep it too, because its leakage and its behaviour on the supply ramps are what they judge.

The function deck now caps its step at 5 ns instead of 1 ns between the tone windows. Reruns of copies of the typical run folders read the same TX, RX and worst losses to the printed digits at both speeds (2.9935 and 2.9808 dB), with 10,886 against 13,838 points at normal speed and 37 against 45 s of CPU. The same cap in the switching deck cut its points by 9% but not its CPU (56 against 55 s at normal speed, typical), because the longer steps took more Newton iterations, so it was not taken.

The division bench's TX-mode run, which gives off_stack_share, now ends at 10 ns instead of 20 ns; its last five cycles still come long after the coil (a time constant of about 1.3 ns) has taken the tone. Over the 20 samples of `signoff sim signoff/trswitch.toml division --corner CORNER` the worst share moved from 0.3797 to 0.3801 at typical and from 0.3884 to 0.3886 at slow_hot. The RX-mode and isolation runs, which give tx_arm_share, keep their 16 ns: at 8 ns the worst share read 0.3848 against 0.3809 at typical and 0.3949 against 0.3907 at slow_hot, because the off TX arm's inner nodes are still settling.

On one 8-core machine with nothing else running, `signoff sim signoff/trswitch.toml BENCH` of each bench in turn took, in user and system CPU for all its corners and speeds, 767 s (function), 437 s (division), 802 s (switching) and 2,592 s (P1dB) for the benches of 26abe4d, and 389, 341, 495 and 1,655 s with the view and 150 ns P1dB dwells, before the function cap and the shorter P1dB dwells. Against a sum of the other benches' runs taken the same way, that looked short of the 0.65 aimed at, so the function cap and the shorter P1dB dwells were added. The sum of single benches left out the planted faults' runs and the checks around the simulations, and it came to 6,608 s for 26abe4d against the 7,964 s that `.ci/run` printed below, so that estimate was pessimistic. Then clean clones ran `.ci/run` back to back on that machine: 26abe4d printed `signoff runs: 1133 s wall, 7964 s cpu` and 243b78d `671 s wall, 4692 s cpu`, which is 0.589. Every row's figure moved by at most 0.016 dB (P1dB at slow_cold), 0.10 ns (switching, normal and fast) and 0.0005 (off_stack_share), and the other rows' figures not at all.

## Channel bypasses off the swinging nodes

With 15 dBm available at TX in RX mode, the off TX arm's channel bypasses are forward-biased on every cycle, because one n-well between a node that swings about 3 V around VDD and the quiet channel bus cannot keep both of its junctions reversed. The first change left out every channel bypass on a node that swings while its arm is off: n0, n1 and n2 of the TX arm and the antenna-side n0 of the RX arm, with the TX arm's 160 um bypass at n3 kept. On the arm schematics at slow_cold (`signoff sim signoff/trswitch.toml stress --corner slow_cold --schematic`) the largest forward bias in the RX-mode lead fell from 0.849 to 0.015 V, and n0 stood at 2.88 V instead of 2.69 V at the edge. But with nothing holding n2, the gate edge pumped it again, and M3's VDS reached 3.31 V across the fast change against the 3.0 V of stress_vds. It was not taken.

## Split inner channel bypasses

The second change kept the TX arm's bypasses at n1 and n2 as two pMOS in series, each of 160 um with its own gate and well resistors, and left out the n0 bypasses of the TX and RX arms. The largest forward bias in the RX-mode lead fell to 0.604 V, at n1, and M3's VDS stayed at 1.99 V. Without the end bypasses at n0, however, each block's charge has to pass through a stack that barely conducts until its channel nears VDD/2, and fast switching at slow_hot took 150.6 ns against 30 ns (26.1 ns before, `switching --corner slow_hot --schematic`). It was not taken.

Neither change moved the figure much, because the largest forward bias over the stress bench comes from the mode change itself. The table gives the largest forward bias of each group of junctions at slow_cold, on the extracted arms before any change.

| junctions | when | normal speed | fast speed |
|---|---|---|---|
| off TX arm, channel bypasses at n0 to n2 | RX-mode lead | 0.868 V | 0.868 V |
| TX arm, channel bypasses at n0 to n3 | 1 to 3 ns after the edge | 0.920 V | 0.920 V |
| RX arm, gate bypass at xg | 1.6 ns after the edge | 0.683 V | 0.683 V |
| shunt arm, channel bypasses | 2 to 4 ns after the edge | 0.578 V | 0.631 V |
| on TX arm, gate bypass at xg | end of the run, still rising | 0.527 V | 0.665 V |

The RX arm's gate bus falls within a nanosecond and drags the gate bypass's well down through its junction, while xg still stands near VDD behind 10.7 kohm. In TX mode the on arm's gates, and so xg, carry the channel's RF around VDD, which no well at VDD can keep reversed.

## Bootstrap of the TX-side gate

The off TX arm's TX-side gate is accumulated to the grounded substrate and follows only about a third of n0, so M1's gate-to-n0 voltage exceeds VDD plus its own VDS (row stress_gate). A 1 pF cap_cmim from g1 to n0 took M1's gate-to-n0 voltage at slow_hot to 3.58 V on the schematic (4.80 V on the extracted arms before), and the row to 0.971, now set by M2. It also added 4.5 pC to the gate charge that the 20 um gate bypass must move within the boost window, and fast switching at slow_hot took 57.7 ns against 30 ns (normal switching 371 ns). A 0.5 pF bootstrap with the TX arm's gate bypass doubled to 40 um read 0.984, 0.979, 0.985 and 0.992 at typical, slow_cold, slow_hot and fast_hot and kept fast switching at 26.0 ns, but the wider gate bypass loads the on arm's gates and raised the TX loss by 0.004 dB at slow_hot and typical (4.034 to 4.038 dB and 2.908 to 2.912 dB), and normal switching at slow_hot from 343.4 to 350.0 ns. The 1 pF bootstrap alone left the TX loss unchanged. Neither was taken at first, because the drawn arms read 0.05 to 0.07 more than the schematic. With the nMOS gate bypass of the next entries, which takes an off arm's gates down as fast as the pMOS lifts them, the 1 pF bootstrap with the doubled gate bypass kept fast switching at slow_hot to 26.0 ns on the redrawn extracted arms (1 pF alone 43.5 ns, 0.75 pF doubled 25.9 ns but a ratio of 1.002, 0.5 pF alone 26.3 ns and 1.022), and read 0.886, 0.859, 0.990 and 0.906 at typical, slow_cold, slow_hot and fast_hot, fast speed (copies of the stress run folders with the extracted arms and the new devices added by hand). That one was drawn first. In the whole sign-off run of the drawn arms, however, the P1dB post refused its typical run: the gain kept falling through every compression step, and what was left of the settling would have moved P1dB by 0.055 dB against the bench's 0.05 dB. Normal switching at slow_hot also rose from 320 to 356 ns, because n0's bias step when the arm changes state reached g1. Taken from the arm's port a instead, on the TX side of the block, the cap settled (0.039 dB) and normal switching came back to 326 ns, but the next sign-off run read P1dB 14.84 dBm at slow_hot against 15 dBm: the bootstrap compresses the on arm early. On copies of that slow_hot P1dB run, which still had the TX arm's gate bypass at 40 um, P1dB read 14.84 dBm with the 1 pF cap to a, 15.12 dBm with it to n0, 15.29 dBm with 0.5 pF to n0 and 15.58 dBm with no bootstrap, and at typical 0.5 pF to n0 read 17.00 dBm with the steps settled (0.028 dB). The design keeps 0.5 pF to n0 with the gate bypass back at 20 um, which reads 15.14 dBm at slow_hot in the clean-clone `.ci/run` of 374d9d0, 0.14 dB over the row. In that run stress_gate is met at every corner, 0.98 at worst (fast_hot, fast speed) and 0.89 at slow_hot. Copies of a slow_hot stress run with 0.5 pF and the 20 um gate bypass added by hand had read 1.022, and 1.12 without a bootstrap (extracted arms with the nMOS gate bypass). Those copies ended after the single change and lacked the drawn cap's wiring, which the sign-off run has.

## Channel lifted inside a boost window

With 15 dBm at TX, a TX, RX, TX sequence with an 8 ns RX pulse read 19.3 dB of change isolation at typical (stress deck with the mode source changed, old floorplan, extracted arms). The RX arm, turned off inside its own window, still had its channel bypasses open, because their gates follow bypassb through rhigh for several nanoseconds. The driver's 33 ohm pull-up then lifted its channel by VDD/2 within a nanosecond, and the step reached the RX port through the 12 pF block as a 0.3 V pulse. After the step the tone alone read 34.4 dB. The pull-up of an arm turning off is now a 4 um device until the window closes, and the 33 ohm path (two 400 um devices in series, one gated by boost) returns after it. The same sequence then read 33.4 dB, and a single change 32.9 dB as before.

## Gates stalled by the pMOS gate bypass

A sweep of the RX pulse from 1 to 24 ns at fast_hot then read 24.8 dB at 16 ns. The TX arm, off for only 16 ns, still had its channel near VHALF and conducted as soon as its gates rose, while the RX arm's gates stalled at 2.2 to 2.5 V. The pMOS gate bypass stops conducting about one threshold above its bus, and more with its well at VDD, so the rest of the fall went through the 10.7 kohm bus resistor. Every arm now also has an nMOS gate bypass, opened by boosth through rhigh, which takes the gates of an arm turning off to ground as fast as the pMOS lifts those of the arm turning on. The pulse then read 26.5, 31.7 and 31.7 dB at fast_hot for 8, 16 and 24 ns, and 33.5 and 27.2 dB at typical for 8 and 12 ns (old floorplan, extracted arms with the nMOS added by hand).

## Gate rise delayed by a fixed time

Before the nMOS gate bypass, holding every arm's gate bus low for 5 ns after the arm's own turn-on (an ideal delay on a copy) fixed the fast_hot sweep (30.4 to 32.0 dB), but fast switching at slow_hot took 45.8 ns against 25.9 ns, because the gates then finished rising after the 13 ns window had closed. It was not taken.

## Sign-off CPU of the mended arms

The clean-clone `.ci/run` of 55f61dc printed `signoff runs: 787 s wall, 5487 s cpu`, and that of 26abe4d, straight before it on the same quiet 8-core machine, `1090 s wall, 7694 s cpu`: 0.713 of the reference, 107 CPU-min against 100. The mended arms have about 10% more elements than the first drawing (349 against 318 capacitors and 43 against 39 instances in the TX arm's merged netlist), so every transient costs more. The switching bench then judged only its two held changes (a first version also judged the change from the operating point), the stress bench's pulse run ended 25 ns after the pulse instead of 40 ns (every row's figure peaks within 20 ns of it at every corner), and the P1dB steps at 3.0 V took the dwells of the other supplies (P1dB within 0.021 dB, settling shift 0.029 dB at slow_cold and slow_hot). The clean clone of 374d9d0 then printed `757 s wall, 5279 s cpu`, and 26abe4d straight after it `1075 s wall, 7552 s cpu`: 0.699, 105 CPU-min, still over. A later pair with the same benches, 4ca590b and then 26abe4d, printed `689 s wall, 4891 s cpu` and `1083 s wall, 7614 s cpu`: 0.642, 96 CPU-min. The spread between the two pairs is larger than that margin, so the budget is still listed in signoff/pending.

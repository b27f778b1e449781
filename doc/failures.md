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

The start-up bench stopped with a timestep too small while VDDL ramped at slow_cold, when the step was allowed to grow to 1 us. The step is now capped at 200 ns, and the settling times agree with the uncapped runs at the other corners.

## Unsettled P1dB step

At slow_hot the 20 dBm step, 2.2 dB into compression, still moved 0.1 dB over the last third of its 100 ns dwell, and the P1dB post refused the figure. Only the steps up to the first one past 1 dB enter the interpolation, so only they must settle now.

## Internal stack nodes pumped by the gate edge

When an arm turns on, its gates rise before its channel has fallen, and the gate capacitance lifts the inner nodes n1 and n2 to about 4.9 V at 3.3 V. The middle device stays off until the end nodes have fallen below the gate by a threshold. This delays every turn-on, most at normal speed, and the inner nodes exceed VDD for some nanoseconds. Not fixed yet.

## Boost bypasses loading the path

The pMOS bypasses of all three arms opened together during the boost window. Those of the arms turning off tied their end nodes to VDD with about 100 ohm, and the path lost 2 to 3 dB more while the window was open, so the fast switching time was the window length (48 ns at typical). An 800 ohm resistor in series with each bypass cut the loading to 0.75 dB but delayed turn-on to 108 ns, and a shorter window alone left the arms uncharged at slow_hot (81 ns). Each driver now opens only its own arm's bypasses, and only while that arm is on. The on arm's bypasses are 640 um, because an 80 um pMOS with its channel at VDD/2 is about 1.2 kohm, and the window is 17 to 27 ns (boost bench at four corners). Fast switching is now 24.8 ns at typical and 31.7 ns at the slow corners.

## Start-up ramps stalling on floating nodes

After the bypass change the start-up bench stopped with a timestep too small at typical as VDDL ramped, on nodes that have no DC path before the supplies rise. A 1 Tohm shunt from every node to ground (`rshunt`) lets the ramps through and moves no settling time by more than 0.02 us.

## Start-up stalled on a 0 V port source

When the benches moved to one shared harness, the start-up deck first grounded each port through a 0 V source in series with the harness's 50-ohm resistor. The transient stopped with a timestep too small at the antenna node at 16 us. The start-up subcircuit now takes the port source nodes as ports and the deck ties them to ground, which is the circuit it had before, and the settling time is unchanged (33.0 us at typical).

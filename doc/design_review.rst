Design review
=============

The plan was reviewed before design work, and a second set of cases was raised later on the plan and the specification. Each finding below has its failing case, its severity, the fix or the reason for none, and the test or run that covers it. Figures are from the schematic at typical unless a corner is named or they are marked as from the extracted arms, which every bench of ``signoff run signoff/trswitch.toml`` simulates since the arms were drawn.

Plan findings
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - Fixed fast bias networks at SPEED = 1 load the RF path by several tenths of a dB in steady TX or RX.
     - high
     - The arms keep their normal networks at both speeds. pMOS bypasses close only during the boost window that trsw_boost opens after each change.
     - ``sparams`` and ``noise`` at speed 0 and 1 at every corner in the sign-off read the same figures at both speeds. ``switching`` at speed 1 shows the cost of the window itself (case 2 below).
   * - 2
     - RX to TX dumps about 114 pC into VHALF, which a divider with decoupling cannot absorb, so the on arms lose their overdrive.
     - high
     - VHALF comes from a class-AB follower whose current is raised after each change (case 4 below).
     - ``benches/blocks/bias.sp`` at four corners: VHALF within 47 mV of VDD/2 20 ns after a fast RX to TX edge at slow_cold. ``function`` prints VHALF at the end.
   * - 3
     - The off RX stack puts 60 to 70% of its voltage on the ANT-side device.
     - high
     - cap_cmim across the ANT-side device (about three node capacitances) and the middle device (about one).
     - ``division`` with 20 mismatch samples at typical: worst share 0.349 against 0.45. Single runs at slow_cold, slow_hot and fast_hot read 0.338 to 0.361.
   * - 4
     - SPEED without a level shifter leaves the bypass pMOS on at fast_hot with SPEED = 0.
     - medium
     - A third trsw_lvl carries boost at VDD levels, and the bypass gates sit at VDD through rhigh when boost is low.
     - ``noise`` at speed 0 at every corner. The operating-point reading of each bypass resistance in both states has not been run yet.
   * - 5
     - VDD without VDDL lets each shifter latch settle at random, possibly with both series arms on.
     - medium
     - Each trsw_lvl has a VDD-domain detector that forces the isolation sense while VDDL is absent.
     - ``benches/blocks/lvl_default.sp`` at typical, slow_cold and fast_hot: outputs in the isolation sense for 100 ns, 10 us and 100 us VDD ramps. ``startup`` judges VDD alone.
   * - 6
     - Ron·W times the on arm's substrate capacitance bounds the loss of arm and coil above the plan's share.
     - high
     - None within the specified bias. The bound is measured first and the arms are sized at the optimum.
     - ``make sizing``: the bound is 2.90 dB of noise figure at slow_hot, above the 1.8 dB row, which stays in signoff/pending.
   * - 7
     - A noise budget kept in loss units at 290 K understates the noise figure at 85 C.
     - medium
     - The noise bench computes the figure with every resistor at the corner temperature and the source referred to 290 K.
     - ``noise`` and ``sparams`` at every corner. On the first sizing the noise figure was 3.72 dB at slow_hot and 2.11 dB at slow_cold (3.83 and 2.21 dB on the extracted arms). The suggested comparison with the RX insertion loss does not test the finding, because that loss includes the port mismatch and reads above the noise figure at both corners (4.03 and 3.22 dB).
   * - 8
     - A 5 pF shunt block alone exceeds the shunt arm's 12-ohm allocation, so isolation falls short.
     - high
     - The finding held for the plan. The whole-macro runs later shrank the shunt to 120 um (94 ohm), because its junctions cost 0.6 dB of RX loss at 1300 um, and the off RX series arm gives most of the isolation. Both shunt blocks are 10 pF.
     - ``sparams``: TX isolation 41 dB at typical, judged at every corner.
   * - 9
     - 5 pF TX blocks overrun the TX loss share.
     - medium
     - TX blocks are 12 pF, the value case 2 below allows, with 9 kohm feeds.
     - ``sparams`` at every corner, ``switching`` at speed 0.
   * - 10
     - At 3.0 V and 15 dBm the on arm's nodes swing about 0.3 V below ground, which the specification does not allow.
     - medium
     - None without easing a requirement or changing the specified bias. The datasheet states the reverse-bias limit with the run's figures (Specification conflicts).
     - ``p1db`` prints min_node_v, the lowest arm node up to 15 dBm: +0.14 V at typical, +0.02 V at slow_cold and -0.05 V at slow_hot on the extracted arms (-0.14 V at slow_hot on the first sizing). The finding holds.
   * - 11
     - Benches that wait for a divider-fed VHALF would need millions of time points per power step.
     - medium
     - The follower settles VHALF in nanoseconds. The function bench gates its tones to the measurement windows, so the steps grow in between. P1dB uses a small-signal step and three compression steps, each held until the bias nodes settle, and the fine compression sweep and the 1 to 6 GHz two-tone runs run on the Verilog-A model (``make model``).
     - ``.ci/run`` prints its wall time. ``make model`` took 2.5 minutes on two workers for all four corners.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - An open boost transmission gate clamps the on arm's gate swing above VDD + 0.7 V and takes the off arm's diffusion below ground at 15 dBm.
     - high
     - The bypasses are pMOS only, with their gates and n-wells fed through rhigh so that they follow the RF.
     - ``p1db`` includes the bypass gate and well nodes of both the on TX arm and the off RX arm in min_node_v. P1dB is 15.3 dBm or more at every corner on the extracted arms (15.35 dBm at slow_hot, the worst), so the bypasses do not compress the arm early.
   * - 2
     - A 7 ns boost time constant into 42 pF of TX arm needs 167 ohm to VHALF, which loads a 50-ohm path by 1.2 dB, so the envelope cannot settle inside the window.
     - high
     - TX blocks are 12 pF. The first build showed the case in a new form: every arm's bypasses opened together, and those of the arms turning off tied the path to VDD, so the envelope sat 2 to 3 dB low until the window closed. Each driver opens the channel bypasses of its own arm only while that arm is on. The inner nodes have bypasses too, the driver's VHALF transmission gate is 2.5 times wider, and the window is 13 to 21 ns (boost bench at four corners), because the envelope settles only once it closes.
     - ``switching`` at speed 1: 25.4 ns at slow_hot, the worst corner, against 30 ns (extracted arms; 26.0 ns on the schematic).
   * - 3
     - No planned run holds the RF rows to the extracted arms, so a schematic noise figure of 1.75 dB could pass while the drawn switch has 1.90 dB.
     - high
     - The three arms are drawn, and signoff/trswitch.toml names their extracted netlists, so every bench of the macro's configuration, against the same limits, runs on the extracted arms and the other blocks' schematics.
     - ``signoff run signoff/trswitch.toml``: noise figure 3.83 dB and TX loss 4.04 dB at slow_hot on the extracted arms (3.96 and 4.09 dB on the schematic). The wiring across the off stacks lowers the worst TX isolation from 38.6 to 31.5 dB, still met.
   * - 4
     - A follower with 1.5 uA quiescent sinks only about 7 uA at 50 mV of error, so VHALF stays over 100 mV high after a mode change.
     - high
     - trsw_boost raises kick for 1.6 to 2.2 us after every change at both speeds, which switches in a large follower pair. The holding pair keeps 1.3 uA at typical.
     - ``benches/blocks/bias.sp`` at four corners: worst error 43 mV after the settling times, static current 3.2 uA at typical.

Findings on the built circuit
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 12
     - The off TX arm had no compensation. With 15 dBm at TX in RX mode, its TX-side device held 93% of the stack's voltage and its gate-to-n0 voltage reached 5.2 V at typical and 3.0 V.
     - high
     - The TX arm carries cap_cmim across its TX-side and middle devices, scaled from the RX arm's by width. The gate of an off device is accumulated to the grounded substrate and follows only about a third of the TX port's swing, so its gate-to-n0 voltage stayed above VDD plus its own share (4.80 V at slow_hot against 3.0 V plus 1.23 V, extracted arms). A 1 pF cap from g1 to the arm's port a now makes the TX-side gate follow the TX swing, with the TX arm's pMOS gate bypass doubled to keep fast switching (Design failures, Bootstrap of the TX-side gate).
     - ``division`` in RX and isolation modes, 20 mismatch samples: worst TX-arm share 0.390 against 0.45 (row tx_arm_share). ``stress`` rows stress_vds (1.81 V worst) and stress_gate (0.98 worst against 1.0), extracted arms, in the sign-off run of this change.
   * - 13
     - The gate edge pumped the inner stack nodes of the arm turning on above VDD (5.3 V at fast_hot), which delayed conduction by 12 to 18 ns and took M1's VDS to 4.22 V with 15 dBm at TX.
     - high
     - Every channel node (n0 to n3) has a pMOS bypass to the channel bus, opened on the arm turning on for the whole window, so n1 and n2 follow the bus while the gates rise.
     - ``stress`` at every corner and both speeds: largest VDS 2.13 V against 3.0 V (row stress_vds, extracted arms). ``switching`` at both speeds.
   * - 14
     - At fast speed RX to TX made before it broke: both series arms conducted for about 20 ns and the RX port peaked at -3 dBm with 15 dBm at TX.
     - medium
     - The gate bypass of every arm opens for the whole window, from the boost shifter's outputs. Its pMOS lifts the gates of the arm turning on, and since the break-before-make change its nMOS takes those of the arm turning off to ground at the same rate (finding 18).
     - ``stress``: the available power less the largest one-cycle RX power across the change, row change_isolation (at least 25 dB): 31.8 dB (fast_hot, fast speed) worst for the single change and 26.8 dB with the RX pulse, extracted arms, in the sign-off run of this change.
   * - 15
     - Loss contributors: the Q = 10 coil, port mismatch, bypasses and compensation, and a wider TX arm raising TX loss at slow_hot because nothing resonates the TX port.
     - note
     - The arms were resized for slow_hot by a counted search (TX 840 um, RX 900 um, shunt 40 um, 12 pF series blocks, a 2.55 nH coil on the schematic and 2.2 nH on the extracted arms). The rows stay unmet with three attempts, all recorded in the arm sizing notes; the third, the drawn stack after extraction, reads 3.83 dB of noise figure and 4.04 dB of TX loss at slow_hot.
     - ``make breakdown`` (loss by contributor at slow_hot and typical, in the arm sizing notes), ``sparams`` and ``noise`` in ``signoff run``.
   * - 16
     - An independent Bosma computation from the three-port S-matrix agreed with the noise bench (2.34 and 3.69 dB against 2.35 and 3.72 dB).
     - note
     - None needed.
     - ``make breakdown`` also estimates the noise figure from the available gain of its three-port run: 3.69 dB against the noise bench's 3.72 dB at slow_hot on the earlier sizing.

Review of the switching sequence
--------------------------------

The change to the switching sequence (gate bypass on both arms, channel bypasses on every channel node of the arm turning on, rppd feeds, a wider VHALF transmission gate, a shorter window and the TX arm's compensation) was read and simulated on a copy by a reviewer who had no part in it, before it was committed to the main line. The reviewed version had a 3 kohm gate bus and 6 to 9.5 kohm feeds, and its first two findings were mended in the version that landed.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The function row at typical read 3.04 to 3.05 dB against 3.0 dB, because the faster feeds and gate bus load both paths.
     - high
     - 1 kohm gate resistors with a 10.7 kohm bus resistor, 5 kohm feeds, and the arms resized for slow_hot with a 2.55 nH coil.
     - ``function_typical`` in ``signoff run``: 2.99 dB on the extracted arms (2.98 dB on the schematic).
   * - S2
     - The start-up bench stopped with a timestep too small at slow_cold (18.1 us, antenna node), while the circuit settles in 55.3 us with a 20 ns step.
     - medium
     - The start-up bench relaxes gear's truncation tolerance (trtol = 1), and the quiet ports are tied to ground instead of a 0 V source.
     - ``startup`` at every corner: 55.3 us worst.
   * - S3
     - RX mode with 15 dBm at TX, slow_cold: the drain-to-well junctions of the off TX arm's channel bypasses are forward-biased on every cycle (0.84 V at n0, 0.63 V at n1), and the channel settles at 2.57 V instead of 3.0 V. The parasitic vertical PNP is not in the model.
     - medium
     - None found. No pMOS between a node that swings about 3 V around VDD and the quiet channel bus can keep both junctions reverse-biased from one well. Three attempts are recorded: nMOS channel bypasses, too weak with the raised bus; no bypass on the nodes that swing, which let the gate edge pump n2 to a VDS of 3.31 V; and split inner bypasses without the end ones, which made fast switching 150.6 ns (Design failures, nMOS channel bypasses, Channel bypasses off the swinging nodes and Split inner channel bypasses). The nMOS gate bypass of finding 18 adds an n+ junction at xg, which the off TX arm's gate swing forward-biases too. Listed in signoff/pending.
     - ``stress`` prints the largest forward bias of any bypass junction over its run, the pMOS wells and the nMOS gate bypass's n+ nodes (row bypass_junctions, at most 0.3 V): 0.92 V at slow_cold, extracted arms, in the sign-off run of this change. A 400 ns RX-mode run at slow_cold reads 0.05 V less than the bench's 20 ns lead. The division still holds (0.390 against 0.45).
   * - S4
     - Mode changes with 15 dBm at TX take the TX arm's n0 below ground (-0.65 V at slow_cold, fast speed, TX to RX; -0.51 V at normal speed, RX to TX), less than before the change (-0.89 V).
     - low
     - None. It is the specification's bias conflict (plan finding 10) during the change, and the transmit power should follow the switching time.
     - ``stress`` prints min_node_v at every corner (-0.42 V worst on the first drawing of the arms, -0.58 V on the schematic). On the redrawn arms it reads -0.47 V at slow_cold after the normal-speed change and -0.75 V during the fast-speed RX pulse.
   * - S5
     - The TX arm's compensation lowers RX-mode isolation from ANT to TX from 64.9 to 40.4 dB at typical, so with 15 dBm at TX in RX mode the RX port sees -28.7 dBm instead of -47.8 dBm at slow_cold.
     - note
     - None needed. No row covers it, and -28.7 dBm is far below any LNA damage level.
     - ``sparams`` prints rx_iso_tx_db.

Checked and found sound by the reviewer: make before break in both directions at both speeds at fast_hot and slow_cold with 15 dBm at TX (RX port at most -20.0 dBm, against -12.4 dBm before); the largest VDS across those changes (2.15 V, against 4.48 V before); the rppd spread (6.08 kohm typical, 6.74 kohm slow_hot); four changes 10 ns apart and a 1 ns mode pulse; RST_N to isolation and back and SPEED changed inside a window at fast_hot with 15 dBm at TX; identical sparams and noise at both speeds at slow_hot. The reviewer also found the gates of the arm turning off below its channel only 7 ns after a fast edge, not within a few nanoseconds as proposed, with isolation held throughout, and two stale comments in trsw_boost and trsw_drv, which were mended.

Review of the finished SPDT
---------------------------

After the arms were drawn and the model, logic and datasheet were built, a reviewer who had no part in them read the netlists, benches, model and documents and ran short simulations on a copy, always on the extracted arms. A clean-clone CI run and a held-out Bosma computation from the macro's three-port S-matrix (3.80 against 3.83 dB at slow_hot, 2.46 against 2.47 dB at typical) were read beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 17
     - The model's IIP3 away from 2.4 GHz was 8 to 10 dB above the transistors' (42.0, 30.0 and 41.1 dBm against 31.9, 30.1 and 32.9 dBm at 1, 2.4 and 5 GHz, typical), because its compression was one current at ANT, which the coil shunts off resonance.
     - high
     - The compression now lowers the on TX arm's channel conductance, driven by the channel's own voltage and its potential against the substrate, and is fitted from the arms' two-tone runs at 1 and 2.4 GHz. The 5 GHz run is a check only.
     - ``model`` at every corner prints the model's IIP3 against the arms' at 1, 2.4 and 5 GHz (row model_iip3_agreement, at most 1 dB): 0.32 dB at typical and 0.73 dB worst, at slow_hot and 5 GHz, in the clean-clone ``.ci/run`` of 2026-12-24. ``make model`` tabulates both in Model runs, and the datasheet shows the arms' points beside the model's curve.
   * - 18
     - SPEED = 1 with 15 dBm at TX: a TX, RX, TX sequence with an 8 ns RX pulse gives 25.1 dB of change isolation at typical (32.8 dB for one change), because the TX arm's channel is still at VDD/2 when its gates rise again.
     - medium
     - Runs on copies found two causes (Design failures, Channel lifted inside a boost window and Gates stalled by the pMOS gate bypass). An arm turned off inside a window still had its channel bypasses open, and the 33 ohm pull-up lifted its channel by VDD/2 into the ports. The channel bus of an arm turning off now has only a 4 um pull-up until the window closes. And the pMOS gate bypass could not take an arm's gates below about 2.2 V, so a recently turned-off arm, still primed, conducted before the other arm broke. Every arm now also has an nMOS gate bypass, so gates fall as fast as they rise, and an arm breaks after a smaller swing than it needs to make. The change was read and simulated on a copy by a reviewer before it was built (Review of the break-before-make change).
     - ``stress`` at fast speed adds an 8 ns RX pulse 30 ns after the RX-to-TX change, the width that read lowest at fast_hot in a sweep of 4 to 20 ns (below); change_isolation reads the whole run at every corner: 26.8 dB worst, at fast_hot, fast speed (31.8 dB for the single change there), extracted arms, in the sign-off run of this change. Sweep of the pulse width on copies of the stress folders of an earlier run with the 1 pF bootstrap of finding 12, whose 8 ns figures are within 0.06 dB of the final design's (extracted arms, fast speed): fast_hot 34.9, 28.8, 26.8, 28.4, 34.5, 38.6, 36.0 and 35.4 dB for 4, 6, 8, 10, 12, 14, 16 and 20 ns; typical 36.5, 33.3, 37.5, 30.6, 27.8, 28.6, 33.2 and 36.9 dB; slow_hot 40.3, 36.2, 32.6, 36.3, 40.3, 35.1, 31.0 and 35.3 dB.
   * - 19
     - VDDL lost in RX mode takes VHALF from 1.651 to 2.02 V with no kick, still 1.744 V after 3.5 us, although every arm reaches isolation without contention.
     - low
     - None needed: every arm ends in the state its inputs command. The README says what a user sees.
     - ``make vddl_loss CORNER=typical`` (benches/vddl_loss.sp, extracted arms): isolation below 0.53 V of VDDL, VHALF up to 2.05 V while VDDL is off, the RX arm back from 0.81 V with no kick, VHALF up to 2.23 V and within 20 mV of VDD/2 about 7 us later.
   * - 20
     - The drawn series arms' wiring more than doubles their off capacitance (39.3 and 36.9 fF against 16.8 and 15.8 fF), which lowers TX isolation from 38.6 to 31.5 dB and loads the antenna node.
     - medium
     - Redrawn so that the stack's ends never run side by side: n0 strips contacted and leaving upward over the upper half of each finger, n3 strips over the lower half and downward, and everything that follows n0 (n1, n2, g1, g2) on the n0 side (Arm layout, Floorplan). The off_capacitance rows are tightened from 60 fF to 23 fF (TX) and 25 fF (RX). The coil was retuned on the redrawn arms and stays at 2.2 nH, because a larger one raises the TX loss at typical, where the function row has little margin (Arm layout, Coil).
     - ``signoff run`` of each arm configuration: off capacitance 18.6 fF (TX) and 18.8 fF (RX) at typical, 20.0 and 20.2 fF at slow_cold worst, extracted. ``sparams`` tx_iso_db in the sign-off run of this change: 38.5 dB at typical, 37.7 dB at slow_cold worst.
   * - 21
     - P1dB repeated only within 0.3 dB across hosts (16.42 to 16.72 dBm at slow_cold), and the dwell was not shown to cover slow drift.
     - medium
     - The bench's reference step at 10 dBm was already 0.08 to 0.20 dB compressed, its steps were not settled, and a straight line across 3 dB amplified both. It now reads compression against a -10 dBm step, brackets P1dB with steps at 15, 16.5 and 18 dBm through a parabola, and refuses the figure if the steps' remaining settling would move it by more than 0.05 dB. At slow_cold the gain recovers with a time constant of about 150 ns, so the 15 and 16.5 dBm steps are held for 150 and 200 ns. The figure is now 16.66 dBm at typical and 15.35 dBm at slow_hot, 0.35 dB above the row.
     - ``p1db`` at every corner in the clean-clone ``.ci/run`` of 2026-12-24. Reruns of copies of its typical and slow_cold folders with the step and reltol halved read 0.034 and 0.094 dB lower. A 16 dBm tone held for 2 us at slow_cold moved the gain by 0.012 dB and VHALF by 1.2 mV after 110 ns, so less is left after the 200 ns dwell, and what is left raises the figure. The figure also moved by up to 0.15 dB from one build to the next, because the arm generator drew the bypass nets' tracks in an order that followed Python's hash seed; the arms are now drawn alike under any seed, which tests/test_layout.py checks (Design failures, Unconverged P1dB figure and Arms drawn differently on each build).
   * - 22
     - ``make sim MODE=rx CORNER=typical`` simulated the arm schematics with the coil tuned for the extracted arms and printed 2.77 dB against the signed-off 2.47 dB.
     - low
     - ``make sim``, ``make p1db`` and ``make switching`` simulate the extracted arms, drawing them first when build/merged lacks them, and SCHEMATIC=1 selects the schematics.
     - ``make sim MODE=rx CORNER=typical`` prints 2.4726 dB (2.7748 dB with SCHEMATIC=1). tests/test_sim.py checks that the extracted netlists replace the arm schematics and that missing ones fail.
   * - 23
     - CI had no room for the SP4T on a 2-core machine: 161 CPU-min of sign-off runs on a quiet 8-core machine and 315 on a contended one, against a 120-minute limit.
     - high
     - Every long transient bench was cut with its figures shown unchanged at typical and its worst corner (Design failures, Sign-off runs too long for a 2-core machine, Switching bench cost, and the P1dB entry). KLU solves every transient. The division bench drives the macro's analog part (trsw_core) with the static controller's outputs held.
     - ``.ci/run`` prints the sign-off runs' wall and CPU time. On one 8-core machine with nothing else running, the clean clone of the figures printed 13,993 s of CPU (1,977 s wall) for the sign-off runs, and a clean clone with the benches before the cuts, run straight after it, printed 21,690 s. That is 0.645 of the old cost, about 104 CPU-min on the quiet machine of the 161 CPU-min figure, against 110. The figure is scaled, not measured on that machine (Design failures, Sign-off runs too long for a 2-core machine).

Review of the cut CI, the converged P1dB and the refitted model
---------------------------------------------------------------

After the CI cut, the P1dB convergence and the model's refit, a reviewer who had no part in them read the diffs of the benches, posts and model and ran short simulations on a copy of the extracted arms (the P1dB bench at ff, 3.6 V and -40 C, and the arms' and the model's two-tone at 6 GHz, slow_hot). Two clean-clone CI runs on one quiet 8-core machine, of the commit reviewed and of the benches before the cuts, gave the CPU figures. CPU figures are now given on the scale of that pair, on which the commit reviewed (26abe4d) counts as 150 CPU-min.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 24
     - The sign-off runs of 26abe4d printed 8988 s of CPU (1330 s wall) on the reviewer's quiet 8-core machine, which on a 2-core machine as slow would take 75 minutes for the SPDT alone, so trsw4 could not be added. The controller, 218 of the macro's 383 transistors, was evaluated at every step of every RF transient although it moves only at a MODE edge.
     - high
     - The switching, function and P1dB benches simulate an event-driven view of trsw_ctrl (XSPICE gates and bridges with the delays and edges of the flow's netlist at each corner) and set xtrtol=7, because XSPICE devices otherwise lower the truncation tolerance to 1. The stress, idle and startup benches keep the netlist (Control logic, Event-driven view). The function deck caps its step at 5 ns between the tone windows, the P1dB steps after the first hold for less where they settle sooner, and the division bench's TX-mode run ends at 10 ns.
     - Each changed bench with the netlist and with the view at typical and slow_hot, both speeds (Design failures, Controller evaluated at every RF time step): switching within 0.10 ns, function within 0.0001 dB, P1dB within 0.007 dB, and with the final dwells within 0.016 dB of the old steps (slow_cold); the 5 ns cap left the function losses unchanged to the printed digits, and the shorter TX-mode run moved off_stack_share by 0.0004 over 20 samples. The stress bench's change isolation moved by up to 0.15 dB and moves by 0.16 dB when the MODE edge moves by 5 ps on the netlist alone, so that bench keeps the netlist. tests/test_ctrl_view.py checks the view against rtl/trsw_ctrl.sv. Back to back on one quiet 8-core machine, clean clones running ``.ci/run`` printed ``signoff runs: 1133 s wall, 7964 s cpu`` for 26abe4d and ``671 s wall, 4692 s cpu`` for the commit with the view and the cuts (243b78d), 0.589 of the reference or 88 CPU-min on its scale, and every row's figure moved by at most 0.016 dB (P1dB, slow_cold), 0.10 ns (switching) and 0.0005 (shares).
   * - 25
     - At ff, 3.6 V and -40 C P1dB lay above the top step of 18 dBm, so the post stopped with "gain never falls by 1 dB" and both P1dB rows read "not measured". slow_hot's 15 dBm step was already 0.94 dB down, so a P1dB below 15 dBm could not be read either.
     - high
     - The compression steps follow the supply: 13.5, 15 and 16.5 dBm at 3.0 V, 15, 16.5 and 18 dBm at 3.3 V, and 16.5, 18 and 19.5 dBm at 3.6 V, held for 150, 110 and 70 ns after the -10 dBm reference. The steps at 3.0 V were first held for 150, 150 and 100 ns, where the later steps recovered more slowly on the first drawing of the arms; on the redrawn arms copies of the slow_cold and slow_hot runs with the shorter dwells read P1dB within 0.021 dB and settling shifts of 0.029 dB, so every supply now uses the same dwells. A gain that stays within 1 dB up to the top step gives the top step as a lower bound (in_p1db_above_dbm), which meets the rows.
     - ``p1db`` at the four corners: 16.676 dBm at typical, 15.747 at slow_cold, 15.342 at slow_hot and 17.811 at fast_hot, both speeds, in the clean-clone ``.ci/run`` of 243b78d, against 16.664, 15.763, 15.351 and 17.816 dBm with the old steps in that of 26abe4d, with settling shifts of 0.007 to 0.036 dB (Design failures, P1dB steps short of the fast corners). ``signoff sim signoff/trswitch.toml p1db --corner fast_hot --at temp=-40`` (ff, 3.6 V, -40 C) reads 18.457 dBm at both speeds, between the 18 and 19.5 dBm steps, with a settling shift of 0.012 dB. tests/test_post.py reads a P1dB above the top step as the lower bound.
   * - 26
     - left_to_settle counted any ratio of the last third's drift to the middle third's outside 0 to 0.75 as 0.75, so a drift that grew or reversed was charged three times its last third and passed.
     - medium
     - A step whose last third drifts by more than 0.002 dB must have a ratio from 0 to 0.75, or the post refuses it as not settling. Below that floor the ratio still counts as 0.75.
     - tests/test_post.py: a growing, a steady and a reversing drift above the floor are refused, and below it they are charged three times the last third. At the four sign-off corners every step passes, with settling shifts of 0.007 to 0.036 dB.
   * - 27
     - Two-tone at 6 GHz, slow_hot, 6 dBm a tone: arms 28.37 dBm, model 27.33 dBm, -1.04 dB against the 1 dB of model_iip3_agreement, which checks only 1, 2.4 and 5 GHz while the datasheet plots the model to 6 GHz.
     - high
     - Not built yet. The row is to cover every published centre, or the published range is to be cut to the checked centres. Listed in signoff/pending.
     - The model bench's agreement row over the published centres, once built.
   * - 28
     - The model's compression is fitted at 6 and 10 dBm a tone only. Its P1dB is 18.96 dBm at fast_hot against the macro's 17.82 dBm, and the datasheet's compression plot and P1dB table come from it.
     - high
     - Not built yet. The compression is to be fitted to single-tone points up to and past P1dB, with a model P1dB agreement row. Listed in signoff/pending.
     - A model_p1db_agreement row at every corner, once built.

Checked and found sound by that reviewer: the switching bench's sampled windows, the division bench's held controller levels against rtl/trsw_ctrl.sv, KLU only in transient decks, trsw_core's devices and wire loads against the old trsw_top, and the 5 GHz two-tone figures, which it reproduced exactly. It also found tx_iip3 (24.97 dBm at slow_hot, a stretch row) missing from signoff/pending, where it is now listed.

Review of the break-before-make change
--------------------------------------

The change of finding 18 (the weak pull-up inside a window and the nMOS gate bypass) was read and simulated on a copy, on the arm schematics, by a reviewer who had no part in it, before it was drawn and committed to the main line. It tried MODE pulses of both polarities, changes into and out of isolation, SPEED falling inside a window and both slow corners, with 15 dBm at TX.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - The nMOS gate bypass puts an n+ junction on the substrate at xg, which the old design did not have. In RX mode with 15 dBm at TX the off TX arm's xg swings to -0.51 V at fast_hot and -0.59 V at slow_cold on every cycle, beyond the 0.3 V of bypass_junctions, and no row saw it.
     - medium
     - The stress post counts the nMOS gate bypass's n+ nodes (xg and the gate bus) against the substrate in bypass_forward_v. With the bootstrap of finding 12 the TX arm's xg swings further. It stays under the pMOS bypasses' forward bias, and the row stays unmet (S3).
     - ``stress``, row bypass_junctions: 0.92 V worst, extracted arms, in the sign-off run of this change.
   * - B2
     - The nMOS gate bypass's gate oxide was not checked: in TX mode at fast_hot the on TX arm's xg swings from 2.30 to 4.88 V while its gate rests near 0 V, 4.59 V gate to drain.
     - low
     - The stress post applies the stress_gate rule to both gate bypasses of every arm and prints the largest ratio (gate_bypass_ratio). It is printed only, because the row covers the stacked devices.
     - ``stress``: gate_bypass_ratio at most 0.63 at every corner and speed, extracted arms, in the sign-off run of this change.
   * - B3
     - The planned 8 ns pulse was not the worst width at typical: 30.6 dB at 10 ns and 29.0 dB at 14 ns on the schematic, against 35.4 dB for one change.
     - low
     - The pulse was swept on the drawn arms at three corners. The widths differ by corner, and the lowest figure of the sweep is the 8 ns pulse at fast_hot, which the bench holds.
     - Sweep on copies of the sign-off run's folders (finding 18): the lowest figure is 26.8 dB, at fast_hot and 8 ns.
   * - B4
     - The held changes in the switching bench are judged only by their settling time. held_steady_shift_db and tail_drift_db have no row, and each segment settles against its own final level.
     - low
     - None. tail_drift_db is the post's check that each segment has settled, and the post refuses a drift above 0.25 dB. held_steady_shift_db was dropped with the bench's unheld changes (below).
     - ``switching``: tail_drift_db at most 0.034 dB, in the sign-off run of this change; held_steady_shift_db at most 0.0057 dB in the sign-off run of 2fee1b4.
   * - B5
     - ``make layout`` failed on the reviewed commit, because the arms were not yet drawn with the gbypass port.
     - note
     - The nMOS gate bypass, its gbypass port and, in the TX arm, the bootstrap cap are drawn (Arm layout).
     - ``make layout`` and the arms' ``signoff run``, which pass.

Checked and found sound by the reviewer, on the arm schematics: change isolation of at least 28.97 dB over every pattern tried (RX pulses of 8 to 16 ns at typical and slow_cold, TX pulses of 8 to 24 ns at fast_hot, changes into isolation and back, SPEED falling 2 and 6 ns after an edge); the off TX arm's channel bus, held only by the weak pull-up during a window, sagging to 3.43 V against 3.53 V in steady state and recovering when the window closes; fast switching at slow_cold, 26.08 ns; and the steady state at slow_hot against the commit before (TX loss 4.041 against 4.034 dB, noise figure 4.268 against 4.265 dB, TX isolation 38.93 against 38.81 dB).

The review of the cut CI noted that no change was measured from a state held longer than the kick timer, where VHALF is held only by the 1.3 uA followers. The switching bench now judges two changes, TX to RX and RX to TX, each after 3 us with no tone, past the kick timer's 1.8 to 2.2 us, and the post refuses the run if the kick is still on at either edge. A first change from the operating point only sets up the hold. The switching rows read at most 26.3 ns at fast speed and 334 ns at normal speed, both at slow_hot. A first version of the bench also judged the change from the operating point and a TX-to-RX change inside the kick timer. In its sign-off run (2fee1b4) the held TX-to-RX change read within 0.23 ns of the one inside the kick timer, and the held RX-to-TX change within 0.25 ns of the one from the operating point, at every corner and speed, so those two were left out to hold the CPU budget. The stress bench's 20 ns lead before the change was also checked against a 60 ns lead on copies of its folders from a run with the 1 pF bootstrap of finding 12 (fast_hot and slow_cold at fast speed, typical at normal speed): the largest VDS, the gate ratio and the change isolation moved by at most 0.002 V, 0.0001 and 0.12 dB.


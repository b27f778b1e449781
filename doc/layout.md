# Arm layout

The three arms (trsw_arm_tx, trsw_arm_rx and trsw_arm_sh) are drawn by layout/arms.py with gdstk. The bias devices, blocks, compensation and bootstrap caps and taps are the kit's KLayout PCells (nmosHV, pmosHV, cmim, rhigh, rppd, ptap1, ntap1), placed and wired at explicit coordinates. Every size is taken from the tables at the top of the script: the bias sizes that the arms share, and one entry per arm. `make layout` writes build/gds/CELL.gds for each arm, runs the drc, lvs and pex checks of its configuration (signoff/trsw_arm_rx.toml and the other two), and writes the extracted netlist that the macro's benches simulate (below). doc/arms.png is drawn from those GDS files by `python3 layout/picture.py`.

![The three arms, drawn from their GDS files](arms.png)

## Floorplan

The stack is one row of 10 um fingers with the A block above it and the B block below it. The row repeats the period n0 g1 n1 g2 n2 g3 n3 g3 n2 g2 n1 g1 n0, so each period holds two fingers of every stacked device and the row is symmetric about every n0 and n3 strip. The two ends of the stack never run side by side. Each n0 strip is contacted and covered with Metal1 over the upper half of its finger only and leaves the row upward, and each n3 strip is contacted over the lower half and leaves downward, so the Metal1 of neighbouring n0 and n3 strips never faces along the row. The n0 strips meet Metal3 straps above the row, which join a Metal3 to Metal5 bus under the bottom plates of the A block. The n3 strips meet a Metal3 to TopMetal1 bus that joins the top plates of the B block. The series current therefore crosses each finger on a diagonal, and the buses are as long as the row.

The TX arm carries a 0.5 pF bootstrap cap from g1 to n0 (18.3 um square) on the n0 side, to the right of the A block. Its bottom plate stands on the n0 bus and joins it on Metal5. Its top plate reaches the g1 trunk over a TopMetal1 link that runs above the bus, and the g1 trunk rises to meet it. The cap and its link stay at least 17 um from anything on n3.

At 2.4 GHz the compensation caps tie n0, n1 and n2 together, so a capacitance from n3 to any of them, or to the g1 and g2 gates that follow them, adds almost in full to the arm's off capacitance. In an ac run on a copy of an extracted TX arm (not kept), taking out 11 fF from n1 to n3 lowered the off capacitance by 7 fF, while taking out the 9 fF from n0 to n1 lowered it by less than 0.1 fF. The drawing therefore keeps n1, n2, g1 and g2 on the n0 side. The g1 and g2 gates are contacted above the row, between the contact tabs of the n1 and n2 islands, and their lines run on Metal2 above the row with the island lines, in the order n1, g1, g2, n2 from the row outward at a 1 um pitch. The stubs there alternate at 0.37 um and are 0.16 um wide except at their vias. The g3 gates are contacted below the row, and the g3 line is the only line that the n3 strips cross.

A ptap ring surrounds the row. The bias devices stand in one row to the right, with a channel of Metal2 tracks above and below it and a column of Metal3 trunks between the ring and the devices. The devices on n3 (its drain-source resistor, its feed and its bypass) stand at the right end of the bias row, and the n3 bypass is mirrored, so that n3 is routed below the devices along a short track and n0 above them. In the channel below the devices the quiet tracks (cbus, gbus, the bypass lines, vdd and the gate lines) lie between n3 and the n1 and n2 tracks. The ports are labelled in the top cell: a on TopMetal1, b on Metal5, gbus, cbus, gbypass, gbypassb, cbypassb and vdd on their Metal3 trunks, and vss on the ring. signoff writes the extracted netlist with the schematic's port order (a b gbus cbus gbypass gbypassb cbypassb vdd vss), which the macro relies on when it instantiates the arms.

The gate bypasses stand together in the bias row. The pMOS (20 um in four fingers) comes first with its gate and well resistors and its own NWell and ntap. The nMOS (20 um in four fingers) follows with its gate resistor to gbypass. It is drawn in the same frame as the pMOS without the well, and its body is the substrate, tied by a ptap1 under its sources.

Each arm's table lists the channel nodes that carry a pMOS bypass (`channel_bypasses`, all four by default). A node left out of the list loses its bypass with its gate and well resistors, and the schematic must lose the same three devices. Drawn with n1 left out of the RX arm and n0 out of the TX arm, against schematics reduced to match, both passed drc and lvs (copies, not kept).

Each block is two cap_cmim side by side, because one cap may not exceed 75 x 75 um (MIM.g). The PCell insets its top plate on large caps, so the script covers both plates of a block with TopMetal1 and Metal5 to join them.

### Floorplans tried

Each variant was drawn with the script and measured by `signoff sim signoff/trsw_arm_tx.toml arm --corner typical` (and the same for the RX arm) on its extracted layout, at typical. The variants were measured without drc and lvs. The drawn floorplan and the one from abutted PCells pass both.

| variant | trsw_arm_tx off capacitance | trsw_arm_rx off capacitance |
|---|---|---|
| previous floorplan, every strip contacted over the whole finger, gate lines above and island lines below | 36.9 fF | 39.3 fF |
| strips contacted over the half nearer their own bus, lines as before | 24.6 fF | 26.1 fF |
| as above, with the island tabs and lines on the n0 side and every gate contacted on the n3 side | 20.7 fF | 21.9 fF |
| as above, with the n3 pads 0.5 um further from the g1 line | 20.0 fF | 21.2 fF |
| as above (pads as before), with the contacted halves 2 um apart | 19.7 fF | 20.9 fF |
| as above, with the contacted halves 4 um apart | 18.7 fF | 19.9 fF |
| g1 and g2 contacted on the n0 side and g3 on the n3 side | 18.3 fF | 19.4 fF |
| as above, with the contacted halves 1 um apart | 17.8 fF | 18.9 fF |
| as above (halves meeting), with the strips' Metal1 0.16 um wide in the row | 18.2 fF | 19.3 fF |
| as above (0.21 um Metal1), with the devices on n3 at the end of the bias row | 18.2 fF | 19.3 fF |
| as above, with the quiet tracks between n3 and the n1 and n2 tracks (drawn) | 17.8 fF | 19.0 fF |
| as drawn, with the n1 and n2 trunks moved away from n3 as well | 17.9 fF | 19.0 fF |
| as drawn, from abutted PCells (`shared` False) | not run | 29.9 fF |

Contacted halves further apart gain about 0.5 fF per um, but they lengthen the uncontacted part of each strip, so the halves meet at the middle of the finger.

The halves add series resistance that Magic does not extract. A resistive model of one finger chain (the strip and islands as silicided diffusion at 7 ohm/sq, taken from the kit's rsil sheet resistance, contacts at 17 ohm from the kit's ITF, Metal1 at 0.11 ohm/sq, and the channel from the schematic's on-resistance) puts it at about 0.45 ohm on each series arm, 3% at typical and 1.7% at slow_hot. With it the TX arm would be about 27.4 ohm at slow_hot against its 28.6 ohm row.

## Stack diffusion

Between stacked devices the inner diffusion is one uncontacted island, 0.29 um wide, drawn by the script from the kit's layers because the nmosHV PCell contacts every strip. Each island keeps a DC path through a contacted tab above the row, reached through a 0.15 um neck that stays 0.07 um clear of the gate heads or end caps on either side (Gat.d). Setting `shared` to False in an arm's table draws the stack from abutted nmosHV PCells instead, with every strip contacted over the whole finger.

The islands take 14 to 21% off the inner nodes' capacitance. The table gives the capacitance of n1 and n2 of the off arm at 2.4 GHz and typical, with the compensation caps taken out and every other node held (an ac run on copies of the arm netlists of the previous floorplan, not kept in the project, and not rerun).

| arm | n1, schematic | n1, extracted | n2, schematic | n2, extracted |
|---|---|---|---|---|
| trsw_arm_rx | 632 fF | 543 fF | 632 fF | 499 fF |
| trsw_arm_tx | 591 fF | 512 fF | 591 fF | 469 fF |

With the stacks of the previous floorplan drawn from abutted PCells instead, and everything else the same, the macro on the extracted arms lost 0.15 dB of TX loss and 0.12 dB of RX loss at typical (`sparams`, 2.55 nH coil, not rerun), so the islands are kept.

## Extracted netlist

Magic writes every finger as a device of its own, about 350 in each series arm, which would make the long transients several times slower than on the schematic. trswitch.fingers joins the fingers that lie between the same nets with the same sizes and junction areas (drain and source may be swapped) into one instance with m, keeps every parasitic capacitor, and writes build/merged/CELL.spice. signoff/trswitch.toml names that netlist as each arm's extracted view, and signoff checks that it matches the schematic and holds Magic's capacitance. Each arm comes to 16 instances.

## Layout fault

tests/faults/missing_strip_via.patch leaves out the via from one n0 strip's Metal1 to its Metal2 pad, a slip that a designer drawing the strips could make. The finger's source is then cut from n0, and the lvs check of signoff/trsw_arm_rx.toml fails on the patched copy.

## Results

The arm rows come from `signoff run signoff/trsw_arm_rx.toml` and the other two, on the extracted layouts of the floorplan above with the nMOS gate bypass and, in the TX arm, the bootstrap cap. All three end in SIGNOFF PASS, DRC clean and LVS matched, and for the RX arm the layout fault is caught. The schematic columns are from `signoff sim signoff/trsw_arm_rx.toml arm --schematic` (and the other two) at the same corners. The limits are the project's own: the on-resistance of three devices of the arm's width at 8.0 ohm·mm (make sizing measured at most 6.6 ohm·mm at any corner), and for the series arms an off capacitance about 20% over the worst corner of the arms as first drawn in this floorplan, before the gate bypass and bootstrap were added.

| arm | row | limit | typical | slow_cold | slow_hot | fast_hot | schematic, typical | schematic, slow_hot |
|---|---|---|---|---|---|---|---|---|
| trsw_arm_rx | on_resistance (ohm) | at most 26.7 | 14.58 | 17.06 | 25.42 | 13.71 | 14.40 | 25.29 |
| trsw_arm_rx | off_capacitance (fF) | at most 25 | 18.8 | 20.2 | 18.7 | 17.2 | 16.6 | 16.4 |
| trsw_arm_tx | on_resistance (ohm) | at most 28.6 | 15.49 | 18.13 | 26.99 | 14.56 | 15.29 | 26.82 |
| trsw_arm_tx | off_capacitance (fF) | at most 23 | 18.6 | 20.0 | 18.6 | 17.1 | 16.0 | 15.7 |
| trsw_arm_sh | on_resistance (ohm) | at most 600 | 284 | 335 | 496 | 265 | 277 | 480 |
| trsw_arm_sh | off_capacitance (fF) | at most 5 | 0.51 | 0.52 | 0.48 | 0.49 | 0.64 | 0.58 |

The extracted off capacitance of the series arms is 11 to 21% over the schematic's at every corner, most of it from n3 to the islands and gates beside it in the row. With the previous floorplan it was 36.9 fF (TX) and 39.3 fF (RX) at typical. The extracted on-resistance of the series arms is 0.5 to 1.3% over the schematic's, and the uncontacted strip halves add about 0.45 ohm more that is not extracted (Floorplans tried).

The bootstrap raises the TX arm's extracted off capacitance at typical by 0.8 fF, from 17.8 fF in the sign-off run before it was drawn to 18.6 fF, while the schematic's rises by 0.2 fF. It ties g1 to n0, so part of the 2.7 fF that Magic finds between g1 and n3 now counts. The layout before the bootstrap, drawn and extracted again with `signoff extract`, has the same 2.7 fF from g1 to n3, so the cap and its link add no wiring beside n3. A 1 pF cap, drawn first from g1 to n0 and then from g1 to a, was not kept (Design failures, Bootstrap of the TX-side gate).

The macro's rows on the extracted arms of the previous floorplan come from `signoff run signoff/trswitch.toml` with the 2.2 nH coil; the schematic column is the same run on the arm schematics before drawing, with their estimated wire loads and a 2.55 nH coil. The redrawn columns come from the clean-clone `.ci/run` of 55f61dc, on the arms as drawn here with the nMOS gate bypass and the bootstrap cap, and the same coil.

| row | schematic, worst | previous, typical | previous, worst | redrawn, typical | redrawn, worst |
|---|---|---|---|---|---|
| function (dB) | 4.09, slow_hot | 2.99 | 4.07, slow_hot | 2.98 | 4.06, slow_hot |
| RX noise figure (dB) | 3.96, slow_hot | 2.47 | 3.83, slow_hot | 2.49 | 3.86, slow_hot |
| TX insertion loss (dB) | 4.09, slow_hot | 2.96 | 4.04, slow_hot | 2.96 | 4.04, slow_hot |
| TX isolation (dB) | 38.6, slow_cold | 32.3 | 31.5, slow_hot | 38.5 | 37.7, slow_cold |
| ANT return loss (dB) | 14.3, slow_cold | 15.6 | 15.2, slow_cold | 15.9 | 15.5, slow_cold |
| input P1dB (dBm) | 17.7, slow_cold | 16.8 | 16.5, slow_cold | 16.7 | 15.1, slow_hot |
| off RX arm share | 0.353 | 0.380 | 0.380 | 0.381 | 0.381 |
| off TX arm share | 0.360 | 0.381 | 0.381 | 0.390 | 0.390 |
| isolation across RX to TX (dB) | 35.2, fast_hot | 32.8 | 31.5, fast_hot | 34.0 | 31.8, fast_hot |

The previous columns' P1dB comes from an earlier version of the P1dB bench. With the present bench the first drawing read 15.34 dBm at slow_hot (clean-clone `.ci/run` of 820cb88), and the redrawn arms read 15.12 dBm there, lower because of the bootstrap cap (Design failures, Bootstrap of the TX-side gate). The isolation across RX to TX is the single change; the stress bench's RX pulse at fast speed reads 26.8 dB at fast_hot.

### Coil

The coil was retuned on the redrawn arms, before the nMOS gate bypass and the bootstrap cap were drawn (`signoff sim signoff/trswitch.toml sparams` and `noise` at speed 0 with `lcoil` changed in a copy of the harness). A larger coil lowers the noise figure at slow_hot but raises the TX loss at typical, where the function row has only a few hundredths of a dB of margin (it reads about 0.03 dB over the TX loss), so the coil stays at 2.2 nH.

| coil | NF typical / slow_hot | TX loss typical / slow_hot | RX loss typical / slow_hot | TX isolation, worst | ANT return loss, worst |
|---|---|---|---|---|---|
| 2.0 nH | 2.67 / 4.09 dB | 2.93 / 4.02 dB | 3.03 / 4.16 dB | 37.6 dB, slow_cold | 18.0 dB, slow_hot |
| 2.2 nH | 2.49 / 3.85 dB | 2.93 / 4.01 dB | 2.95 / 4.05 dB | 37.6 dB, slow_cold | 15.7 dB, slow_cold |
| 2.4 nH | 2.36 / 3.68 dB | 2.98 / 4.04 dB | 2.93 / 4.00 dB | 37.7 dB, slow_cold | 12.9 dB, slow_cold |
| 2.6 nH | 2.26 / 3.57 dB | 3.04 / 4.10 dB | 2.94 / 3.99 dB | 37.8 dB, slow_cold | 11.1 dB, slow_cold |


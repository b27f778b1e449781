# Arm layout

The three arms (trsw_arm_tx, trsw_arm_rx and trsw_arm_sh) are drawn by layout/arms.py with gdstk. The bias devices, blocks, compensation caps and taps are the kit's KLayout PCells (nmosHV, pmosHV, cmim, rhigh, rppd, ptap1, ntap1), placed and wired at explicit coordinates. Every size is taken from the tables at the top of the script: the bias sizes that the arms share, and one entry per arm. `make layout` writes build/gds/CELL.gds for each arm, runs the drc, lvs and pex checks of its configuration (signoff/trsw_arm_rx.toml and the other two), and writes the extracted netlist that the macro's benches simulate (below). doc/arms.png is drawn from those GDS files by `python3 layout/picture.py`.

![The three arms, drawn from their GDS files](arms.png)

## Floorplan

The stack is one row of 10 um fingers with the A block above it and the B block below it. The row repeats the period n0 g1 n1 g2 n2 g3 n3 g3 n2 g2 n1 g1 n0, so each period holds two fingers of every stacked device and the row is symmetric about every n0 and n3 strip. The n0 strips leave the row upward on Metal1 and meet Metal3 straps above the gate lines, which join a Metal3 to Metal5 bus under the bottom plates of the A block. The n3 strips leave downward in the same way to a Metal3 to TopMetal1 bus that joins the top plates of the B block. The series path therefore crosses the row along the fingers, and the buses are as long as the row.

The gate lines (g1, g2, g3) run on Metal2 above the row and the island lines (n2, n1) below it, 2 um apart. A ptap ring surrounds the row. The bias devices stand in one row to the right, with a channel of Metal2 tracks above and below it and a column of Metal3 trunks between the ring and the devices. The devices on the n3 side are mirrored, so that n0 is routed above the bias row and n3 below it. The ports are labelled in the top cell: a on TopMetal1, b on Metal5, gbus, cbus, gbypassb, cbypassb and vdd on their Metal3 trunks, and vss on the ring.

Each block is two cap_cmim side by side, because one cap may not exceed 75 x 75 um (MIM.g). The PCell insets its top plate on large caps, so the script covers both plates of a block with TopMetal1 and Metal5 to join them.

## Stack diffusion

Between stacked devices the inner diffusion is one uncontacted island, 0.29 um wide, drawn by the script from the kit's layers because the nmosHV PCell contacts every strip. Each island keeps a DC path through a contacted tab below the row, reached through a 0.15 um neck that stays 0.07 um clear of both gate end caps (Gat.d). Setting `shared` to False in an arm's table draws the stack from abutted nmosHV PCells instead, with every inner strip contacted.

The islands take 14 to 21% off the inner nodes' capacitance. The table gives the capacitance of n1 and n2 of the off arm at 2.4 GHz and typical, with the compensation caps taken out and every other node held (an ac run on copies of the arm netlists, not kept in the project).

| arm | n1, schematic | n1, extracted | n2, schematic | n2, extracted |
|---|---|---|---|---|
| trsw_arm_rx | 632 fF | 543 fF | 632 fF | 499 fF |
| trsw_arm_tx | 591 fF | 512 fF | 591 fF | 469 fF |

With the stacks drawn from abutted PCells instead, and everything else the same, the macro on the extracted arms lost 0.15 dB of TX loss and 0.12 dB of RX loss at typical (`sparams`, 2.55 nH coil), so the islands are kept.

## Extracted netlist

Magic writes every finger as a device of its own, about 350 in each series arm, which would make the long transients several times slower than on the schematic. trswitch.fingers joins the fingers that lie between the same nets with the same sizes and junction areas (drain and source may be swapped) into one instance with m, keeps every parasitic capacitor, and writes build/merged/CELL.spice. signoff/trswitch.toml names that netlist as each arm's extracted view, and signoff checks that it matches the schematic and holds Magic's capacitance. Each series arm comes to 14 instances.

## Layout fault

tests/faults/missing_strip_via.patch leaves out the via from one n0 strip's Metal1 to its Metal2 pad, a slip that a designer drawing the strips could make. The finger's source is then cut from n0, and the lvs check of signoff/trsw_arm_rx.toml fails on the patched copy.

## Results

The arm rows come from `signoff run signoff/trsw_arm_rx.toml` and the other two, on the extracted layouts; all three end in SIGNOFF PASS, DRC clean and LVS matched. The schematic columns are from `signoff sim signoff/trsw_arm_rx.toml arm --schematic` (and the other two) at the same corners. The limits are the project's own: the on-resistance of three devices of the arm's width at 8.0 ohm·mm (make sizing measured at most 6.6 ohm·mm at any corner), and an off capacitance that still leaves 3 dB over the isolation rows.

| arm | row | limit | typical | slow_cold | slow_hot | fast_hot | schematic, typical | schematic, slow_hot |
|---|---|---|---|---|---|---|---|---|
| trsw_arm_rx | on_resistance (ohm) | at most 26.7 | 14.59 | 17.08 | 25.44 | 13.72 | 14.39 | 25.27 |
| trsw_arm_rx | off_capacitance (fF) | at most 60 | 39.3 | 41.2 | 39.4 | 37.2 | 16.8 | 16.5 |
| trsw_arm_tx | on_resistance (ohm) | at most 28.6 | 15.51 | 18.15 | 27.03 | 14.57 | 15.29 | 26.85 |
| trsw_arm_tx | off_capacitance (fF) | at most 60 | 36.9 | 38.7 | 37.1 | 35.0 | 15.8 | 15.5 |
| trsw_arm_sh | on_resistance (ohm) | at most 600 | 285 | 335 | 497 | 265 | 276 | 480 |
| trsw_arm_sh | off_capacitance (fF) | at most 5 | 1.09 | 1.11 | 1.06 | 1.07 | 0.71 | 0.64 |

Wiring across the off stack, mostly between the Metal1 of neighbouring n0 and n3 strips in the row, more than doubles the off capacitance of the series arms; the on-resistance rises by 1 to 2%.

The macro's rows on the extracted arms come from `signoff run signoff/trswitch.toml` with the 2.2 nH coil; the schematic column is the same run on the arm schematics before drawing, with their estimated wire loads and a 2.55 nH coil.

| row | schematic, worst | extracted, typical | extracted, worst |
|---|---|---|---|
| function (dB) | 4.09, slow_hot | 2.99 | 4.07, slow_hot |
| RX noise figure (dB) | 3.96, slow_hot | 2.47 | 3.83, slow_hot |
| TX insertion loss (dB) | 4.09, slow_hot | 2.96 | 4.04, slow_hot |
| TX isolation (dB) | 38.6, slow_cold | 32.3 | 31.5, slow_hot |
| ANT return loss (dB) | 14.3, slow_cold | 15.6 | 15.2, slow_cold |
| input P1dB (dBm) | 17.7, slow_cold | 16.8 | 16.5, slow_cold |
| off RX arm share | 0.353 | 0.380 | 0.380 |
| off TX arm share | 0.360 | 0.381 | 0.381 |
| isolation across RX to TX (dB) | 35.2, fast_hot | 32.8 | 31.5, fast_hot |

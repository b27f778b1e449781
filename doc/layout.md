# Arm layout

The three arms (trsw_arm_tx, trsw_arm_rx and trsw_arm_sh) are drawn by layout/arms.py with gdstk. The bias devices, blocks, compensation caps and taps are the kit's KLayout PCells (nmosHV, pmosHV, cmim, rhigh, rppd, ptap1, ntap1), placed and wired at explicit coordinates. Every size is taken from one table per arm at the top of the script. `make layout` writes build/gds/CELL.gds for each arm and runs the drc, lvs and pex checks of its configuration (signoff/trsw_arm_rx.toml and the other two).

## Floorplan

The stack is one row of 10 um fingers with the A block above it and the B block below it. The row repeats the period n0 g1 n1 g2 n2 g3 n3 g3 n2 g2 n1 g1 n0, so each period holds two fingers of every stacked device and the row is symmetric about every n0 and n3 strip. The n0 strips leave the row upward on Metal1 and meet Metal3 straps above the gate lines, which join a Metal3 to Metal5 bus under the bottom plates of the A block. The n3 strips leave downward in the same way to a Metal3 to TopMetal1 bus that joins the top plates of the B block. The series path therefore crosses the row along the fingers, and the buses are as long as the row.

The gate lines (g1, g2, g3) run on Metal2 above the row and the island lines (n2, n1) below it, 2 um apart. A ptap ring surrounds the row. The bias devices stand in one row to the right, with a channel of Metal2 tracks above and below it and a column of Metal3 trunks between the ring and the devices. The devices on the n3 side are mirrored, so that n0 is routed above the bias row and n3 below it. The ports are labelled in the top cell: a on TopMetal1, b on Metal5, gbus, cbus, bypassb and vdd on their Metal3 trunks, and vss on the ring.

Each block is two cap_cmim side by side, because one cap may not exceed 75 x 75 um (MIM.g). The PCell insets its top plate on large caps, so the script covers both plates of a block with TopMetal1 and Metal5 to join them.

## Stack diffusion

Between stacked devices the inner diffusion is one uncontacted island, 0.29 um wide, drawn by the script from the kit's layers because the nmosHV PCell contacts every strip. Each island keeps a DC path through a contacted tab below the row, reached through a 0.15 um neck that stays 0.07 um clear of both gate end caps (Gat.d). Setting `shared` to False in an arm's table draws the stack from abutted nmosHV PCells instead, with every inner strip contacted.

| arm | stack | on-resistance (ohm) | on-arm capacitance to ground (fF) | off capacitance (fF) |
|---|---|---|---|---|
| trsw_arm_rx | uncontacted islands | 13.71 | 1940 | 42.4 |
| trsw_arm_rx | abutted PCells | 13.85 | 2029 | 39.5 |
| trsw_arm_tx | uncontacted islands | 18.16 | 1462 | 13.7 |
| trsw_arm_tx | abutted PCells | 18.27 | 1529 | 4.30 |
| trsw_arm_sh | uncontacted islands | 97.52 | 481 | 2.60 |
| trsw_arm_sh | abutted PCells | 97.64 | 492 | 0.95 |

These figures are from the extracted layouts at typical, drawn once each way. They come from an ac run on the two-port admittance of each arm at 2.4 GHz with the arm bench's bias, which the project does not keep, and the on-arm capacitance to ground is the imaginary part of the sum of the four admittances over omega. The islands lower the capacitance that the coil must resonate by about 4.5%, while the contacted inner strips of the PCells shield n0 from n3 and give the lower off capacitance.

## Results

The arm rows come from `signoff run signoff/trsw_arm_rx.toml` and the other two, on the extracted layouts. The schematic figures are from `signoff sim ... arm --schematic` at the same corners.

| arm | row | limit | typical | slow_cold | slow_hot | fast_hot | schematic, typical | schematic, slow_hot |
|---|---|---|---|---|---|---|---|---|
| trsw_arm_rx | on_resistance (ohm) | at most 21.0 | 13.71 | 16.01 | 23.86 | 12.93 | 13.51 | 23.74 |
| trsw_arm_rx | off_capacitance (fF) | at most 61.0 | 42.4 | 44.5 | 42.6 | 40.1 | 17.9 | 17.7 |
| trsw_arm_tx | on_resistance (ohm) | at most 30.0 | 18.16 | 21.31 | 31.82 | 17.03 | 18.02 | 31.73 |
| trsw_arm_tx | off_capacitance (fF) | at most 16.3 | 13.68 | 13.90 | 13.50 | 13.42 | 0.43 | 0.35 |
| trsw_arm_sh | on_resistance (ohm) | at most 175 | 97.5 | 114.9 | 171.2 | 91.0 | 95.8 | 168.6 |
| trsw_arm_sh | off_capacitance (fF) | at most 2.8 | 2.60 | 2.63 | 2.55 | 2.56 | 0.32 | 0.25 |

Every arm is DRC clean and LVS matched. The on-resistance of the RX and TX arms misses its bound at slow_hot on the schematic as well, so the miss belongs to the devices at 2.4 GHz and stands in signoff/pending.

The off capacitance rises well above the schematic's because wiring couples the channel nodes across the off stack, while the schematic's inner nodes are shunted to the substrate so strongly that little passes through the devices themselves. The largest wiring capacitances of the extracted arms (`signoff extract`) are listed below. Most of the n0 to n3 coupling is between the Metal1 of neighbouring n0 and n3 strips in the row.

| arm | n0 to n3 (fF) | n1 to n3 (fF) | n2 to n3 (fF) | n0 to vss (fF) | n3 to vss (fF) | b to vss (fF) |
|---|---|---|---|---|---|---|
| trsw_arm_rx | 15.1 | 14.1 | 13.8 | 138 | 107 | 56 |
| trsw_arm_tx | 10.5 | 8.5 | 9.8 | 119 | 80 | 67 |
| trsw_arm_sh | 1.8 | 1.6 | 2.0 | 87 | 51 | 56 |

The n0 and b capacitance to vss is mostly the Metal5 bottom plates of the blocks, which the schematics place on n0 at the A end and on b at the B end. Magic extracts each rhigh and rppd body as a floating node, so their few fF of body capacitance are not seen by the other nets.

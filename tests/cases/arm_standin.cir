* stand-in arm: 13 ohm and 20 fF in series from a to b, with 1 pF from each end to vss
.subckt standin a b gbus cbus gbypass gbypassb cbypassb vdd vss
rseries a mid 13
cseries mid b 20f
cshunta a vss 1p
cshuntb b vss 1p
rgbus gbus vss 1meg
rcbus cbus vss 1meg
rgbypass gbypass vss 1meg
rgbypassb gbypassb vss 1meg
rcbypassb cbypassb vss 1meg
rvdd vdd vss 1meg
.ends

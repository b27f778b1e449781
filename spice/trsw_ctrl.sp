* trsw_ctrl
.subckt trsw_ctrl mode rst_n tx_on rx_on vddl vss

* decode
* x2 cells drive a shifter input (inv_1 and a 12 um hv gate) and the one-shot inputs with edges under 0.3 ns
xtx tx_on mode rst_n vddl vss sg13g2_and2_2
xrx rx_on mode rst_n vddl vss sg13g2_nor2b_2

.ends trsw_ctrl

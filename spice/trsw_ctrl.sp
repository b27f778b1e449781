* trsw_ctrl
.subckt trsw_ctrl mode rst_n tx_on rx_on vddl vss

* decode, x2 cells drive the shifter and boost inputs
xtx tx_on mode rst_n vddl vss sg13g2_and2_2
xrx rx_on mode rst_n vddl vss sg13g2_nor2b_2

.ends trsw_ctrl

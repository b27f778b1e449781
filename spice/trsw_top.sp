.subckt trsw_top ant tx rx mode speed rst_n vdd vddl vss

* logic, vddl domain
* trsw_ctrl is the stock flow's netlist, so its ports are in that netlist's order
xctrl boost boost_charge_n boost_high kick kick_charge_n kick_high mode rst_n rx_on speed tx_on vddl vss trsw_ctrl
xboost boost_charge_n kick_charge_n boost_high kick_high vddl vss trsw_boost

* shifters, drivers, bias and arms
xcore ant tx rx tx_on rx_on boost kick vdd vddl vss trsw_core
.ends

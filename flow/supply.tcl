# global_connect passes over dont_touch instances, so the delay cells are released while their
# supply pins are joined to the grid's nets
set delay_cells [get_cells {tx_delay_* rx_delay_*}]
unset_dont_touch $delay_cells
global_connect
set_dont_touch $delay_cells

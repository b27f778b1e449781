# The delay chains set the change pulse, and the resizer would otherwise remove or resize them as buffers.
set_dont_touch [get_cells {tx_delay_* rx_delay_*}]

.subckt harness ant tx rx mode speed rst_n ant_source tx_source rx_source mode_source speed_source rst_source
+ noisy_ports=1

* external coil, q = 10 at 2.4 GHz
.param lcoil=2.2n
.param rcoil={2*3.14159265*2.4g*lcoil/10}
lcoil ant coil {lcoil}
rcoil coil 0 {rcoil}

* controls from vddl logic through 100 ohm
rmode mode_source mode 100
rspeed speed_source speed 100
rrst rst_source rst_n 100

* 50-ohm ports
* A quiet port takes 0 as its source node: a 0 V source in series stalls the transient at the antenna node.
rant ant_source ant 50 noisy={noisy_ports}
rtx tx_source tx 50 noisy={noisy_ports}
rrx rx_source rx 50 noisy={noisy_ports}
.ends

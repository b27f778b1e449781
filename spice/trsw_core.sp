.subckt trsw_core ant tx rx tx_on rx_on boost kick vdd vddl vss

* shifters default to isolation while vddl is absent
xltx tx_on txh txhb vdd vddl vss trsw_lvl
xlrx rx_on rxh rxhb vdd vddl vss trsw_lvl
xlbo boost boosth boostb vdd vddl vss trsw_lvl

* the shunt driver takes the rx shifter reversed
* each driver opens its arm's channel bypasses only while boosted and on
* boosth and boostb open every arm's gate bypass, so the arm turning off loses its gates as fast as the other gains them
xdtx txh txhb boosth bypass_tx gtx ctx vdd vhalf vss trsw_drv
xdrx rxh rxhb boosth bypass_rx grx crx vdd vhalf vss trsw_drv
xdsh rxhb rxh boosth bypass_sh gsh csh vdd vhalf vss trsw_drv

xbias vdd vhalf kick vss trsw_bias

* arms
xatx tx ant gtx ctx boosth boostb bypass_tx vdd vss trsw_arm_tx
xarx ant rx grx crx boosth boostb bypass_rx vdd vss trsw_arm_rx
xash rx vss gsh csh boosth boostb bypass_sh vdd vss trsw_arm_sh

* wire load est, bus runs of about 300 um
cwg1 gtx vss 40f
cwg2 grx vss 40f
cwg3 gsh vss 40f
cwc1 ctx vss 40f
cwc2 crx vss 40f
cwc3 csh vss 40f
cwb1 bypass_tx vss 40f
cwb2 bypass_rx vss 40f
cwb3 bypass_sh vss 40f
cwb4 boostb vss 120f
cwh vhalf vss 80f
.ends

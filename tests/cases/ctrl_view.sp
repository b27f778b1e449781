controller view through every input state twice, in counting order, 10 ns each
.temp 27
.param vddl=1.2
.include benches/ctrl_view_delays.sp
.include benches/ctrl_view.sp

* inputs as binary counter bits, kick_high the lowest
vkick_high kick_high 0 pulse(0 {vddl} 10n 100p 100p 9.9n 20n)
vboost_high boost_high 0 pulse(0 {vddl} 20n 100p 100p 19.9n 40n)
vspeed speed 0 pulse(0 {vddl} 40n 100p 100p 39.9n 80n)
vmode mode 0 pulse(0 {vddl} 80n 100p 100p 79.9n 160n)
vrst_n rst_n 0 pulse(0 {vddl} 160n 100p 100p 159.9n 320n)

xctrl boost boost_charge_n boost_high kick kick_charge_n kick_high mode rst_n rx_on speed tx_on vddl 0 trsw_ctrl_view
vvddl vddl 0 {vddl}

.control
tran 10p 640n 0 10p
write ctrl_view.raw v(tx_on) v(rx_on) v(boost_charge_n) v(kick_charge_n) v(boost) v(kick)
.endc
.end

trsw_arm_sh on-resistance and off capacitance at 2.4 GHz
* the arm under the shared measurement
.subckt arm_dut a b gbus cbus gbypassb cbypassb vdd vss
xarm a b gbus cbus vss gbypassb cbypassb vdd vss trsw_arm_sh
.ends
.include benches/arm_measure.sp

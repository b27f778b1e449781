# Control logic

The control logic of the macro is the block trsw_ctrl, written in SystemVerilog in rtl/trsw_ctrl.sv. It decodes MODE and RST_N into the two arm states and holds every digital gate of the boost one-shot. The two RC timers of the one-shot and their sense cells are analog and stay in spice/trsw_boost.sp. trsw_ctrl drives the timers' charger enables and reads back the sensed timer levels. The block runs from VDDL, which the top connects to the cells' VDD pin.

The block goes through the PDK's stock OpenROAD flow, and the flow's own netlist (write_cdl) is committed as spice/trsw_ctrl.sp. The idle, startup, stress, sparams and noise benches simulate that netlist. The switching, function and P1dB transients simulate an event-driven view of it, whose delays and edges are measured on the netlist in the macro at each corner (Event-driven view).

## Ports

| port | direction | description |
|---|---|---|
| mode | input | MODE pin, 1 selects TX |
| rst_n | input | RST_N pin, 0 forces isolation |
| speed | input | SPEED pin, 1 lets boost rise |
| boost_high | input | boost timer, sensed by a buf_1 in trsw_boost |
| kick_high | input | kick timer, sensed by a dlygate4sd3_1 in trsw_boost |
| tx_on | output | TX state, to its level shifter |
| rx_on | output | RX state, to its level shifter |
| boost_charge_n | output | enable of the boost timer's einvn_8 charger, low active |
| kick_charge_n | output | enable of the kick timer's einvn_4 charger, low active |
| boost | output | boost window, to its level shifter |
| kick | output | kick, to the bias generator |
| VDD, VSS | supply | VDDL and ground of the macro |

## Decode

| rst_n | mode | tx_on | rx_on | state |
|---|---|---|---|---|
| 0 | x | 0 | 0 | isolation |
| 1 | 1 | 1 | 0 | TX |
| 1 | 0 | 0 | 1 | RX |

## One-shot

Each of tx_on and rx_on passes through a chain of five sg13g2_dlygate4sd3_1 cells. The change pulse is high while either state differs from its delayed copy, so every change of tx_on or rx_on gives one pulse of about 2 ns. While the pulse is high, boost_charge_n is low and the einvn_8 fills the boost timer. The window is open while the pulse or the sensed boost timer is high, and it closes when the timer has decayed below the buf_1 threshold, 13 to 21 ns after the pulse over the corners. The boost timer must be sensed full before the pulse ends, otherwise the window opens twice.

| output | function |
|---|---|
| boost_charge_n | low during the change pulse |
| kick_charge_n | low while the window is open |
| boost | SPEED and the window |
| kick | the window or the sensed kick timer |

boost follows SPEED during a window, so SPEED raised inside a window opens boost until the window closes. kick does not depend on SPEED. The kick timer is charged for the whole window and decays for about 2 us after it, so kick stays high from the change until about 2 us after the last window. A change inside a window starts a new pulse and extends the window.

The ten delay cells are instanced by name in the SystemVerilog, because synthesis reduces a delay written in RTL to a wire, and the flow's resizer removes buffers. The flow holds them with set_dont_touch from the start of floorplanning (flow/preserve.tcl). global_connect passes over dont_touch instances, so flow/supply.tcl releases them while their supply pins are joined after the power grid is built. The flow script fails if any of the ten is missing from the final netlist.

## Testbench

rtl/tb/trsw_ctrl_tb.sv is a self-checking Icarus testbench. `make logic` (python3 -m trswitch.logic) compiles it with the RTL and the PDK's sg13g2_stdcell.v and sg13g2_udp.v, runs it and prints `failures = N`, the sum of the mismatches and the reset unknowns. It exits non-zero if Icarus is missing, the sources do not compile, the delay cells are not annotated or a summary line is missing. The same testbench runs on the routed netlist (6_final.v) inside the flow script.

The PDK's cell models have zero delay, which gives the change pulse no width and makes the result depend on the simulator's event order. In a zero-delay run of an earlier form of this testbench, the routed netlist failed 2043 checks while the RTL passed. The testbench is therefore compiled with specify blocks enabled (-gspecify, not -gno-specify), and rtl/tb/trsw_ctrl_delay.sdf gives each delay cell its typical Liberty delay of 0.39 ns (1.20 V, 25 C, from OpenSTA on the routed block). Every other cell switches at once. The pulse width over the corners is judged in ngspice by the boost block bench (change_pulse_ns).

The testbench models the two timers. The boost timer is sensed full 0.5 ns after its charger is enabled and empty 17 ns after the charger lets go. The kick timer is sensed full 5 ns after its charger is enabled and empty 2000 ns after. The expected sequence is worked out from the inputs alone, with a 1.95 ns delayed copy of the decoded state. All six outputs are compared with it every nanosecond, half-way between input edges.

The reset test holds RST_N low with MODE and SPEED unknown and counts any unknown or floating output after 5 ns. The sequence then covers:

- MODE moved under reset, which must not fire
- isolation to TX and TX to RX at normal speed, with kick and no boost
- SPEED raised outside a window, then RX to TX and TX to RX at fast speed
- a change 8 ns into a window and a reset 12 ns later
- SPEED dropped and raised again inside a window, and dropped just after one
- RX to isolation and back
- a 1 ns MODE pulse and a 2 ns RST_N pulse
- a window opened at normal speed with SPEED raised inside it

## Flow

`make flow` (python3 -m trswitch.flow) runs `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow NUM_CORES=2 finish`, then the flow's 6_final.cdl target, in build/flow. The sign-off bench `flow` runs the same script in its own run folder. Yosys reads the RTL through slang, and the die is 100 x 100 um with a 65 um core, because a core sized by utilisation is too small for the TopMetal power grid. The fill cells are fill_1 and fill_2 only.

flow/constraint.sdc times the block against a 10 ns virtual clock with input and output delays of 2 ns, with a 5% derate (0.95 early, 1.05 late). The flow repairs and times both Liberty corners (CORNERS = slow fast), slow at 1.08 V and 125 C and fast at 1.32 V and -40 C. The loads and drives are:

| port | constraint |
|---|---|
| mode, rst_n, speed | 100 ohm drive and 0.22 pF, the PDK's input pad cell |
| boost_high | driven by a buf_1 |
| kick_high | driven by a dlygate4sd3_1 |
| tx_on, rx_on, boost | 25 fF, an inv_1 and a 12 um hv gate (19 fF in ngspice) |
| boost_charge_n | 18 fF, the einvn_8 enable |
| kick_charge_n | 11 fF, the einvn_4 enable |
| kick | 18 fF, the bias generator's 4 um hv gate and its wire |
| all nets | 0.15 ns maximum transition (20 to 80%) |

The transition limit is set on the design because the resizer does not repair a limit on a port. It gives the three shifter inputs buf_2 drivers.

After the flow, one OpenROAD session for each corner reads that corner's Liberty, 6_final.odb, 6_final.spef and 6_final.sdc and prints the worst setup and hold slack (flow/slack.tcl). The violations are the detailed router's DRC count from 5_2_route.json plus the markers of KLayout's sg13g2_maximal deck on 6_final.gds, run with densityRules=false on one thread. The stock `make drc` is not used because it counts the chip-level density rules, and the stock `make lvs` does nothing on this platform.

`make netlist` runs the flow and writes spice/trsw_ctrl.sp from 6_final.cdl with a first line naming the command. The flow script compares the netlist it has just built with the committed one, instance by instance with their cells and nets and the port order, and fails if they differ. Fill and decap cells are left out of the comparison because they have no logic, and write_cdl lists none of them at present.

## Event-driven view

The controller moves only at a MODE or RST_N edge and at the ends of its two timers, but its 194 transistors are evaluated at every time step of a 2.4 GHz transient. The RF transients therefore use benches/ctrl_view.sp, which holds the gates of rtl/trsw_ctrl.sv as XSPICE digital primitives behind adc_bridge inputs (threshold VDDL/2) and dac_bridge outputs, together with trsw_top_view, the macro's top with the view in place of the netlist. trsw_boost's timers and sense cells stay transistors. XSPICE primitives are solved at the operating point, so a bench starts with the view in the state its inputs command, as the netlist does.

Each output has a buffer whose rise and fall delays, and a bridge whose 0 to 100% edges, reproduce the netlist's: `make view` (python3 -m trswitch.view) runs benches/blocks/ctrl_delays.sp, which is the whole macro with quiet ports, a MODE rise, and a fall once the kick has ended, at each sign-off corner and at ff, 3.6 V and -40 C. It measures every output from the crossing of the input that moves it (MODE for the decode and the start of the window, the sensed timers for the end of the window and of the kick) and writes benches/ctrl_view_delays.sp, with the digest of spice/trsw_ctrl.sp that it was measured on. Each delay in that file is an expression of VDDL and the temperature, which together name the corner, and where no measured corner matches, every delay is 1 s and the node ctrl_point is 0. The switching and function posts refuse such a run. The change pulse of the view follows the netlist's delay line at each corner:

| corner | change pulse after a rise of MODE | after a fall |
|---|---|---|
| typical | 1.892 ns | 1.868 ns |
| slow_cold | 2.432 ns | 2.434 ns |
| slow_hot | 2.859 ns | 2.851 ns |
| fast_hot | 1.623 ns | 1.581 ns |
| ff, 3.6 V, -40 C | 1.294 ns | 1.255 ns |

Rerun in the macro at typical with a 10 ps step, the view's output crossings fall within 5 ps of the netlist's for tx_on and rx_on and within 35 ps for the start of the window, which takes the mean of the two MODE edges. The input bridges see a crossing only at the next time point, so the view lags the netlist by up to one step. tests/test_ctrl_view.py drives the view and the RTL (with its Liberty delay file) through every input state twice and requires the same outputs and change pulses, the view's within 10% of the RTL's. It also fails when spice/trsw_ctrl.sp no longer has the digest of the delay table.

XSPICE devices make ngspice lower the truncation tolerance to 1, which doubled the time points of the switching bench, so the switching and P1dB decks set `xtrtol=7`, the default that the transistor runs use. The function deck already runs with trtol=1. The stress bench keeps the netlist, because its change isolation moves by 0.16 dB when the MODE edge moves by 5 ps (Design failures, Controller evaluated at every RF time step).

## Results

The flow figures are from `signoff sim signoff/trswitch.toml flow`, which ran the whole flow from an empty folder, and the testbench figure from `signoff sim signoff/trswitch.toml logic`.

| figure | value |
|---|---|
| testbench failures | 0 |
| setup slack, slow | 1.608 ns |
| hold slack, slow | 4.345 ns |
| setup slack, fast | 4.137 ns |
| hold slack, fast | 4.146 ns |
| worst slack | 1.608 ns |
| detailed-routing DRC errors | 0 |
| KLayout DRC markers | 0 |
| testbench failures of the routed netlist | 0 |
| cells in the netlist | 33 |
| flow wall time (make finish and 6_final.cdl) | 44 s (50 s in a second run) |

The 33 cells are the ten delay cells, ten logic cells, five input and six output buffers from the flow's port buffering, and two buffers from the resizer. Synthesis computes the change pulse from MODE, RST_N and the two delayed states directly rather than from tx_on and rx_on, which is equivalent.

The block benches and the macro were run at typical on the flow's netlist (without its routing parasitics), the macro with the extracted arms. The last column is the same bench on the hand-written cells that the netlist replaces, rerun at typical for the block benches and taken from the last whole sign-off run for the macro.

| bench | figure | flow netlist | hand-written cells |
|---|---|---|---|
| ctrl | wrong states | 0 | 0 |
| ctrl | largest input-to-output delay | 0.272 ns | 0.144 ns |
| ctrl | largest output edge (10 to 90%) | 0.090 ns | 0.261 ns |
| boost, speed 1 | change pulse | 2.07 ns | 1.77 ns |
| boost, speed 1 | window, shortest and longest | 15.96 and 16.27 ns | 15.94 and 16.01 ns |
| boost, speed 1 | kick, shortest | 1.80 us | 1.79 us |
| function, speed 0 | worst loss | 2.9934 dB | 2.9937 dB |
| function, speed 1 | worst loss | 2.9806 dB | 2.9809 dB |
| switching, speed 1 | settling | 19.87 ns | 19.6 ns |

The block benches come from `python3 -m trswitch.sim benches/blocks/ctrl.sp --corner typical` and `python3 -m trswitch.sim benches/blocks/boost.sp --corner typical --param speed=1`, and the macro figures from `signoff sim signoff/trswitch.toml function --corner typical` at both speeds and `signoff sim signoff/trswitch.toml switching --corner typical --at speed=1`. The port buffers add about 0.13 ns to the decode, and fast switching is 0.27 ns longer. On the flow's netlist every block bench passes at the five crossings (`make crossings`, Block benches at the crossings), and in the whole sign-off run fast switching is 25.7 ns at slow_hot against 25.4 ns on the hand-written cells.

## Logic fault

tests/faults/swapped_decode.patch reads MODE the wrong way round in the decode, a slip that a designer could make. The [[fault]] entry expects the logic_bench row to fail. Applied to a copy of the project, the testbench printed `failures = 27528`.

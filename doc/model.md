# Verilog-A model

model/trsw_model.va is a compact model of the whole switch for board and system benches. It has the pins of trsw_top, so it can replace the macro in any deck that drives the macro's pins. It is compiled by OpenVAF for a generic target and loaded into ngspice as an OSDI device.

| port | kind | description |
|---|---|---|
| ant, tx, rx | RF | as on the macro |
| mode, speed, rst_n | input | VDDL logic, compared with VDDL/2 over 5% of VDDL |
| vdd | input | not used by the model |
| vddl | input | logic reference |
| vss | ground | |

## Equations

Each arm is a block capacitor, a pi network and a second block capacitor. The pi network has a series element between the two block nodes and an element from each block node to vss. Every element is a conductance g in parallel with a capacitance c, and each has an on and an off value. With the arm's state s between 0 (off) and 1 (on), each element takes g = g_off + s (g_on - g_off), and likewise c, with the charge c v. Every conductance makes thermal noise of 4kTg at the simulation temperature. A negative end conductance, which a fit could give, makes no noise.

The states come from an RC filter. The decoded target (tx = RST_N and MODE, rx = RST_N and not MODE) drives a resistor into a 1 pF capacitor, and the resistor is chosen so that the time constant is tau_normal with SPEED = 0 and tau_fast with SPEED = 1. The shunt arm's state is 1 - rx. Nothing in the model is timed by events.

Compression is placed where the transistors have it, in the channel of the on TX arm. The arm's gates are RF-floating behind their bias resistors, so they follow the channel, and the channel's conductance falls with its own voltage and with its potential against the grounded substrate, through the source and drain junctions (body effect). The series conductance of the TX arm becomes

    g_channel = g_tx (1 - fall / g_tx)
    fall = s_tx (k_ds3 v_ds^2 + k_sb3 v_sb^2 + k_sb5 v_sb^4)
    v_ds = V(tx_a, tx_b),  v_sb = (V(tx_a) + V(tx_b)) / 2

where tx_a and tx_b are the arm's nodes between its blocks (n0 and n3 of the drawn arm). The first-order dependence on v_sb makes only even-order products and is left out. Two softplus floors, each 2% of its own scale wide, bound the terms far beyond the fitted range: the substrate share k_sb3 + k_sb5 v_sb^2 never falls below zero when k_sb5 is negative, and g_channel never falls below zero. In the fitted range both floors change nothing. The thermal noise of the element stays 4kT g_tx.

## Parameters

| parameter | meaning | unit |
|---|---|---|
| c_block_tx, c_block_rx, c_block_sh | block capacitor of each arm | F |
| g_ARM_STATE, c_ARM_STATE | series element of the arm (tx, rx, sh) in the state (on, off) | S, F |
| ga_ARM_STATE, ca_ARM_STATE | element from the arm's first block node to vss (the TX side of the TX arm, the ANT side of the RX arm, the RX side of the shunt arm) | S, F |
| gb_ARM_STATE, cb_ARM_STATE | element from the arm's second block node to vss | S, F |
| k_ds3 | fall of the TX channel's conductance with its own voltage, at least 0 | A/V^3 |
| k_sb3, k_sb5 | fall with its potential against the substrate, k_sb3 at least 0 and k_sb5 of either sign | A/V^3, A/V^5 |
| tau_normal, tau_fast | control time constant at each speed | s |
| c_control | filter capacitor, 1 pF | F |

## Fit

Every parameter is taken from runs made at the corner in question, with the kit's models and the extracted arms (Magic's netlists with their fingers joined):

1. Block runs. Each block capacitor, as the arm's netlist draws it, is driven from 50 ohm at 2.4 GHz. Each arm in each state (gates at VDD and channel at VDD/2, or gates at 0 and channel at VDD, bypasses off) is driven from each end in turn through 50 ohm. Its two-port, with both blocks taken off, gives the pi network exactly at 2.4 GHz.
2. Bias feeds. The -3 dB point of the transfer from each on arm's gate bus to its middle gate, and from its channel bus to its middle channel node, with the ends loaded by 50 ohm, gives a time constant. tau_normal is the slowest of these with the bypasses off, and tau_fast the slowest with the bypasses open.
3. Two-tone runs. The three arms in TX mode, with their buses held, the shared harness (coil and 50-ohm ports) and two tones 50 MHz apart into TX, settle for 150 ns and are read over the last 40 ns, which hold whole periods of the tones and of their third-order products. They run at 6 dBm a tone about 1, 2.4 and 5 GHz, and at 10 dBm a tone about 2.4 GHz. The time step is at most a fortieth of the centre's period in whole picoseconds (25, 10 and 5 ps), and halving it moved IIP3 by 0.01, 0.02 and 0.015 dB at typical. KLU solves these runs and gave the SPARSE waveform to ten digits in half the CPU time.
4. Compression terms. Only the runs at 2.4 GHz (both levels) and 1 GHz (6 dBm) enter the fit, so 5 GHz is a check that the fit never sees. A first estimate drives the three terms' currents, computed from the arm's own n0 and n3 voltages in each run, through the transfers from tx_a and tx_b to ant of the linear card (an AC run of the model with a unit current into ant, which is the same by reciprocity), and fits them to the products at ant by least squares. Gauss-Newton steps on the log magnitude of every product then run the model itself at the three fit points, six times at most, each starting from the best terms so far and halved when it did not improve them. At the slow corners the full step overshoots the upper level.

`model` in the sign-off configuration does these runs at every corner, then runs the sign-off noise bench on the macro and again with the model in place of trsw_top, and prints the difference as nf_error_db (row model_nf_agreement, at most 0.3 dB). It runs the model's own two-tone at 6 dBm a tone about 1, 2.4 and 5 GHz, prints its IIP3 at 2.4 GHz as iip3_dbm (stretch row tx_iip3) and the largest difference from the arms' runs as iip3_error_db (row model_iip3_agreement, at most 1 dB). Nothing is kept between benches.

| corner | k_ds3 (A/V^3) | k_sb3 (A/V^3) | k_sb5 (A/V^5) | IIP3 at 1, 2.4 and 5 GHz, arms | model | IIP3 error | NF error |
|---|---|---|---|---|---|---|---|
| typical | 0.0136 | 0.00606 | 0.00098 | 31.9, 30.1, 32.8 dBm | 31.8, 30.1, 33.2 dBm | 0.34 dB | 0.022 dB |
| slow_cold | 0.0187 | 0.0167 | -0.0043 | 26.2, 25.4, 28.5 dBm | 26.1, 25.4, 28.0 dBm | 0.50 dB | 0.009 dB |
| slow_hot | 0.0069 | 0.0093 | -0.0022 | 25.1, 24.9, 27.9 dBm | 25.0, 24.9, 27.1 dBm | 0.75 dB | 0.007 dB |
| fast_hot | 0.0066 | 0.0053 | 0.00060 | 35.5, 32.1, 35.1 dBm | 35.4, 32.1, 35.7 dBm | 0.62 dB | 0.030 dB |

These figures come from `signoff sim signoff/trswitch.toml model` at each corner, with the extracted arms as drawn before their drawing was made the same on every build, and the model. The largest error falls at 5 GHz at every corner. On the arms as now drawn, the clean-clone `.ci/run` of 2026-12-24 gives IIP3 errors of 0.32, 0.50, 0.73 and 0.59 dB.

`make model` makes the same fit at every corner, writes a model card for each into build/model, and then runs on the model alone what is too long for CI: the compression sweep from -10 to 25 dBm in 0.5 dB steps at both speeds and the two-tone runs from 1 to 6 GHz. Its tables and plots, with the arms' two-tone points beside the model's curve, are in Model runs, and it writes build/model/fit.csv, compression.csv, two_tone.csv and two_tone_arms.csv for the datasheet.

## Use

```
openvaf --target_cpu generic model/trsw_model.va -o trsw_model.osdi
```

Load trsw_model.osdi from .spiceinit (`osdi trsw_model.osdi`), because an osdi command inside .control comes too late. Include one of the cards that `make model` writes and place the device with the card's name:

```
.include build/model/trsw_model_typical.model
nswitch ant tx rx mode speed rst_n vdd vddl 0 trsw_typical
```

The external coil is not part of the model, as it is not part of the macro.

## Limits of the model

The linear elements are fitted at 2.4 GHz and held constant over frequency. The arms' own values move by a few percent between 1 and 6 GHz in the block runs (the on arm's series capacitance most), so away from 2.4 GHz the model's network differs slightly from the transistors'. The model's tones at ANT are 6% above the arms' at 5 GHz at typical.

The compression terms describe the on TX channel alone. A common-mode drive of the on TX arm (both ends together) and a drive of the off RX arm at ANT gave third-order currents of a few microamperes, against tens to hundreds of microamperes from the channel, so neither the ends' junction capacitance nor the off arms are modelled as nonlinear. The terms are fitted on the arms with ideal buses, so they leave out the pumping of VHALF and of the driver outputs.

The compression terms are fitted at 6 and 10 dBm a tone. The model's P1dB is 17.68 dBm at typical, 16.90 dBm at slow_cold, 17.33 dBm at slow_hot and 19.26 dBm at fast_hot (the compression table of `make model`, as the datasheet's Model section gives it), where the macro's P1dB bench on the extracted arms gives 16.75, 15.66, 15.14 and 17.95 dBm at both speeds (`p1db` in the sign-off run of 2026-12-25 that the datasheet's Performance section uses). The model therefore reads 0.93, 1.24, 2.19 and 1.31 dB above the transistors, most at slow_hot, the corner that sets the P1dB rows. The model's compression is not checked against the transistors, so the P1dB to design to is the one in the datasheet's Performance table. Above about 18 dBm at typical, 19.5 dBm at fast_hot and 20 to 20.5 dBm at the slow corners the fall reaches g_tx, the model's channel pinches and its gain drops by 7 to 15 dB within the next 2 dB of input, which the transistors do not show. Just below that point at the slow corners the gain rises by up to 0.34 dB, where the negative k_sb5 shrinks the substrate share. The model's switching times are not compared with the transistors'.

The control filter is first order. It follows the arms' bias feeds, and it does not hold the boost window, so at fast speed it is a time constant of the open bypasses only.

## Planted fault

tests/faults/small_tx_blocks.patch gives the TX arm 1.2 pF blocks in both schematic and layout. The block runs carry the change into the model. In a run of `model` at typical with the fault (the TX arm redrawn and extracted by `python3 layout/arms.py trsw_arm_tx` on a patched copy of the project), c_block_tx fell to 1.21 pF, the model's noise figure moved from 2.45 to 2.51 dB and its IIP3 at 2.4 GHz from 30.1 to 35.2 dBm, while the noise agreement stayed at 0.023 dB. The mistuned antenna also leaves the arms' IIP3 at 5 GHz 1.5 dB below the model's, so model_iip3_agreement fails at typical as well. The sign-off row that the fault check reruns is ant_return_loss, at 4.3 dB against at least 10 dB at typical.

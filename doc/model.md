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

Compression is a current from ant to vss, weighted by the TX arm's state:

    i = s_tx (k3 v^3 + k5 v^5),  v = V(ant)

## Parameters

| parameter | meaning | unit |
|---|---|---|
| c_block_tx, c_block_rx, c_block_sh | block capacitor of each arm | F |
| g_ARM_STATE, c_ARM_STATE | series element of the arm (tx, rx, sh) in the state (on, off) | S, F |
| ga_ARM_STATE, ca_ARM_STATE | element from the arm's first block node to vss (the TX side of the TX arm, the ANT side of the RX arm, the RX side of the shunt arm) | S, F |
| gb_ARM_STATE, cb_ARM_STATE | element from the arm's second block node to vss | S, F |
| k3, k5 | compression terms | A/V^3, A/V^5 |
| tau_normal, tau_fast | control time constant at each speed | s |
| c_control | filter capacitor, 1 pF | F |

## Fit

Every parameter is taken from runs made at the corner in question, with the kit's models and the extracted arms (Magic's netlists with their fingers joined):

1. Block runs. Each block capacitor, as the arm's netlist draws it, is driven from 50 ohm at 2.4 GHz. Each arm in each state (gates at VDD and channel at VDD/2, or gates at 0 and channel at VDD, bypasses off) is driven from each end in turn through 50 ohm. Its two-port, with both blocks taken off, gives the pi network exactly at 2.4 GHz.
2. Bias feeds. The -3 dB point of the transfer from each on arm's gate bus to its middle gate, and from its channel bus to its middle channel node, with the ends loaded by 50 ohm, gives a time constant. tau_normal is the slowest of these with the bypasses off, and tau_fast the slowest with the bypasses open.
3. Two-tone runs. The three arms in TX mode, with their buses held, the shared harness (coil and 50-ohm ports) and two tones at 2.375 and 2.425 GHz into TX, run for 190 ns at 6 dBm and at 10 dBm a tone. The last 40 ns hold whole periods of the tones and of their third-order products. The products at ANT are the current's products flowing into the model's own impedance at ANT, so k3 and k5 follow from a non-negative least-squares fit over both products at both levels.

`model` in the sign-off configuration does these runs at every corner, then runs the sign-off noise bench on the macro and again with the model in place of trsw_top, and prints the difference as nf_error_db (row model_nf_agreement, at most 0.3 dB). It also prints iip3_dbm from a two-tone run of the model at 6 dBm a tone (stretch row tx_iip3). Nothing is kept between benches.

`make model` makes the same fit at every corner, writes a model card for each into build/model, and then runs on the model alone what is too long for CI: the compression sweep from -10 to 25 dBm in 0.5 dB steps at both speeds and the two-tone runs from 1 to 6 GHz. Its tables and plots are in Model runs, and it writes build/model/fit.csv, compression.csv and two_tone.csv for the datasheet.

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

The elements are fitted at 2.4 GHz and held constant over frequency. The arms' own values move by a few percent between 1 and 6 GHz in the block runs (the on arm's series capacitance most), so the 1 to 6 GHz runs show the model's network, not the transistors'.

The compression is fitted on the arms with ideal buses, so it leaves out the pumping of VHALF and of the driver outputs. The transistors compress more sharply than a fifth-order current: the model's P1dB is 18.1 dBm at typical, 15.5 dBm at slow_hot and 20.2 dBm at fast_hot (Model runs), where the macro's P1dB bench on the extracted arms gave 16.8, 16.5 and 17.8 dBm in the sign-off run of the README's results.

The control filter is first order. It follows the arms' bias feeds, and it does not hold the boost window, so at fast speed it is a time constant of the open bypasses only. The model's switching times are not compared with the transistors'.

## Planted fault

tests/faults/small_tx_blocks.patch gives the TX arm 1.2 pF blocks in both schematic and layout. The block runs carry the change into the model: in a run of `model` at typical with the fault, c_block_tx fell to 1.2 pF, the model's noise figure moved from 2.45 to 2.51 dB and its IIP3 from 30.0 to 35.4 dBm, while the agreement stayed at 0.023 dB. The sign-off row that catches it is ant_return_loss, at 4.3 dB against at least 10 dB at typical.

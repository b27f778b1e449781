<!-- written by make model (python3 -m trswitch.model.sweeps); do not edit -->

# Model runs

These tables come from `make model`, which fits the model at every corner from its own block and two-tone runs on the extracted arms and then runs the model alone. The transistor figures are the macro's noise bench and the arms' two-tone runs at the same corner.

## Fit and agreement

| corner | NF, transistors | NF, model | NF error | IIP3, arms | IIP3, model | IIP3 error | P1dB, model |
|---|---|---|---|---|---|---|---|
| typical | 2.49 dB | 2.47 dB | 0.021 dB | 30.5 dBm | 30.5 dBm | 0.35 dB | 17.7 dBm |
| slow_cold | 2.22 dB | 2.22 dB | 0.007 dB | 26.3 dBm | 26.3 dBm | 0.31 dB | 16.9 dBm |
| slow_hot | 3.86 dB | 3.87 dB | 0.009 dB | 26.0 dBm | 26.0 dBm | 0.47 dB | 17.3 dBm |
| fast_hot | 2.78 dB | 2.75 dB | 0.029 dB | 32.3 dBm | 32.3 dBm | 0.63 dB | 19.3 dBm |

IIP3 is taken at 6 dBm a tone, with tones at 2.375 and 2.425 GHz. The IIP3 error is the largest difference of the model's IIP3 from the arms' at centres of 1, 2.4 and 5 GHz. P1dB is the available power at TX where the model's gain has fallen by 1 dB, at normal speed; the fast-speed curve is the same, because SPEED changes only the control response.

## Parameters

| parameter | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| c_block_tx | 1.20029e-11 | 1.31982e-11 | 1.32041e-11 | 1.0807e-11 |
| g_tx_on | 0.0749627 | 0.0634533 | 0.0426889 | 0.0806583 |
| c_tx_on | 5.15234e-14 | 7.11652e-14 | 7.39535e-14 | 3.15617e-14 |
| ga_tx_on | 7.68245e-05 | 0.000138234 | 0.000236074 | 3.03663e-05 |
| ca_tx_on | 9.58239e-13 | 9.85883e-13 | 9.99395e-13 | 9.31774e-13 |
| gb_tx_on | 0.00131851 | 0.00137022 | 0.00160728 | 0.00133163 |
| cb_tx_on | 9.43973e-13 | 9.67604e-13 | 9.73628e-13 | 9.20164e-13 |
| g_tx_off | 4.13796e-05 | 3.95498e-05 | 3.41274e-05 | 4.35616e-05 |
| c_tx_off | 2.09037e-14 | 2.23207e-14 | 2.07712e-14 | 1.93555e-14 |
| ga_tx_off | 0.000482583 | 0.000473181 | 0.000494446 | 0.00049677 |
| ca_tx_off | 9.79792e-13 | 1.00775e-12 | 1.04356e-12 | 9.51578e-13 |
| gb_tx_off | 0.000224555 | 0.000206653 | 0.000213116 | 0.000250095 |
| cb_tx_off | 4.19694e-13 | 4.26709e-13 | 4.34677e-13 | 4.13068e-13 |
| c_block_rx | 1.20029e-11 | 1.31982e-11 | 1.32041e-11 | 1.0807e-11 |
| g_rx_on | 0.0802424 | 0.0679101 | 0.0456596 | 0.0863454 |
| c_rx_on | 4.14403e-14 | 6.21109e-14 | 6.58363e-14 | 2.05315e-14 |
| ga_rx_on | 7.87324e-05 | 0.000150733 | 0.000265896 | 2.44408e-05 |
| ca_rx_on | 1.00048e-12 | 1.02924e-12 | 1.04303e-12 | 9.72869e-13 |
| gb_rx_on | 0.00137819 | 0.00143176 | 0.00167799 | 0.00139196 |
| cb_rx_on | 1.00094e-12 | 1.02677e-12 | 1.03387e-12 | 9.75037e-13 |
| g_rx_off | 2.24958e-05 | 2.03912e-05 | 1.6664e-05 | 2.51991e-05 |
| c_rx_off | 2.09783e-14 | 2.24467e-14 | 2.08379e-14 | 1.93851e-14 |
| ga_rx_off | 0.000329343 | 0.000321061 | 0.000329377 | 0.000343721 |
| ca_rx_off | 8.89906e-13 | 9.21764e-13 | 9.41798e-13 | 8.5811e-13 |
| gb_rx_off | 0.000245404 | 0.000227911 | 0.000232928 | 0.000270315 |
| cb_rx_off | 4.41444e-13 | 4.48987e-13 | 4.57368e-13 | 4.34303e-13 |
| c_block_sh | 1.00063e-11 | 1.10026e-11 | 1.10075e-11 | 9.00949e-12 |
| g_sh_on | 0.00363748 | 0.00307263 | 0.00206242 | 0.00392144 |
| c_sh_on | -1.44276e-14 | -1.53126e-14 | -1.53096e-14 | -1.34279e-14 |
| ga_sh_on | 0.000207793 | 0.000211332 | 0.000248499 | 0.000214961 |
| ca_sh_on | 1.85872e-13 | 1.87177e-13 | 1.87182e-13 | 1.84543e-13 |
| gb_sh_on | 0.000241844 | 0.000237154 | 0.000266045 | 0.000256355 |
| cb_sh_on | 1.923e-13 | 1.93301e-13 | 1.93272e-13 | 1.91305e-13 |
| g_sh_off | 3.52995e-06 | 3.50688e-06 | 3.48109e-06 | 3.68555e-06 |
| c_sh_off | 5.19819e-16 | 5.27929e-16 | 4.88234e-16 | 5.03127e-16 |
| ga_sh_off | 0.000128817 | 0.000114904 | 0.000117384 | 0.000148098 |
| ca_sh_off | 1.30999e-13 | 1.3162e-13 | 1.32087e-13 | 1.30438e-13 |
| gb_sh_off | 0.00012937 | 0.000115044 | 0.000117539 | 0.0001493 |
| cb_sh_off | 1.37177e-13 | 1.37529e-13 | 1.37952e-13 | 1.36895e-13 |
| tau_normal | 9.81752e-08 | 1.17171e-07 | 1.19403e-07 | 8.08188e-08 |
| tau_fast | 6.54843e-09 | 1.18524e-08 | 1.148e-08 | 4.48798e-09 |
| k_ds3 | 0.0116656 | 0.0154787 | 0.00529195 | 0.00565306 |
| k_sb3 | 0.00607594 | 0.0141113 | 0.00761429 | 0.00531648 |
| k_sb5 | 0.000556096 | -0.00314669 | -0.00160939 | 0.000405308 |

## Two-tone runs against the arms

IIP3 from TX to ANT at 6 dBm a tone, from the arms' two-tone runs (extracted arms, buses held) and from the model. The fit uses the arms' runs at 1 and 2.4 GHz, so 5 GHz is a check that it never sees.

| corner | 1 GHz, arms / model | 2.4 GHz, arms / model | 5 GHz, arms / model |
|---|---|---|---|
| typical | 32.4 / 32.4 dBm (-0.05 dB) | 30.5 / 30.5 dBm (+0.01 dB) | 33.2 / 33.6 dBm (+0.35 dB) |
| slow_cold | 27.3 / 27.3 dBm (-0.08 dB) | 26.3 / 26.3 dBm (-0.00 dB) | 29.3 / 29.0 dBm (-0.31 dB) |
| slow_hot | 26.5 / 26.4 dBm (-0.09 dB) | 26.0 / 26.0 dBm (+0.03 dB) | 28.7 / 28.3 dBm (-0.47 dB) |
| fast_hot | 35.9 / 35.8 dBm (-0.05 dB) | 32.3 / 32.3 dBm (+0.01 dB) | 35.3 / 36.0 dBm (+0.63 dB) |

## Two-tone runs from 1 to 6 GHz on the model

| centre | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| 1 GHz | 32.4 dBm | 27.3 dBm | 26.4 dBm | 35.8 dBm |
| 1.5 GHz | 31.1 dBm | 26.1 dBm | 25.6 dBm | 33.8 dBm |
| 2 GHz | 30.3 dBm | 25.8 dBm | 25.6 dBm | 32.4 dBm |
| 2.4 GHz | 30.5 dBm | 26.3 dBm | 26.0 dBm | 32.3 dBm |
| 2.5 GHz | 30.7 dBm | 26.4 dBm | 26.2 dBm | 32.4 dBm |
| 3 GHz | 31.5 dBm | 27.2 dBm | 26.9 dBm | 33.2 dBm |
| 3.5 GHz | 32.4 dBm | 27.9 dBm | 27.4 dBm | 34.2 dBm |
| 4 GHz | 33.1 dBm | 28.4 dBm | 27.8 dBm | 35.0 dBm |
| 4.5 GHz | 33.4 dBm | 28.8 dBm | 28.1 dBm | 35.6 dBm |
| 5 GHz | 33.6 dBm | 29.0 dBm | 28.3 dBm | 36.0 dBm |
| 5.5 GHz | 33.7 dBm | 29.1 dBm | 28.4 dBm | 36.3 dBm |
| 6 GHz | 33.8 dBm | 29.1 dBm | 28.5 dBm | 36.6 dBm |

![compression](model_compression.png)

![two-tone](model_two_tone.png)

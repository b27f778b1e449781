<!-- written by make model (python3 -m trswitch.model.sweeps); do not edit -->

# Model runs

These tables come from `make model`, which fits the model at every corner from its own block and two-tone runs on the extracted arms and then runs the model alone. The transistor figures are the macro's noise bench and the arms' two-tone runs at the same corner.

## Fit and agreement

| corner | NF, transistors | NF, model | NF error | IIP3, arms | IIP3, model | IIP3 error | P1dB, model |
|---|---|---|---|---|---|---|---|
| typical | 2.47 dB | 2.45 dB | 0.022 dB | 30.1 dBm | 30.1 dBm | 0.32 dB | 17.1 dBm |
| slow_cold | 2.21 dB | 2.20 dB | 0.009 dB | 25.4 dBm | 25.4 dBm | 0.50 dB | 15.8 dBm |
| slow_hot | 3.83 dB | 3.84 dB | 0.007 dB | 25.0 dBm | 25.0 dBm | 0.73 dB | 15.5 dBm |
| fast_hot | 2.76 dB | 2.73 dB | 0.030 dB | 32.1 dBm | 32.1 dBm | 0.59 dB | 19.0 dBm |

IIP3 is taken at 6 dBm a tone, with tones at 2.375 and 2.425 GHz. The IIP3 error is the largest difference of the model's IIP3 from the arms' at centres of 1, 2.4 and 5 GHz. P1dB is the available power at TX where the model's gain has fallen by 1 dB, at normal speed; the fast-speed curve is the same, because SPEED changes only the control response.

## Parameters

| parameter | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| c_block_tx | 1.20029e-11 | 1.31982e-11 | 1.32041e-11 | 1.0807e-11 |
| g_tx_on | 0.074913 | 0.0633929 | 0.0426103 | 0.0806154 |
| c_tx_on | 5.54042e-14 | 7.41738e-14 | 7.73086e-14 | 3.64603e-14 |
| ga_tx_on | 9.46767e-05 | 0.000162347 | 0.000276922 | 4.50619e-05 |
| ca_tx_on | 9.52039e-13 | 9.78729e-13 | 9.91431e-13 | 9.26376e-13 |
| gb_tx_on | 0.00128964 | 0.00133833 | 0.00156738 | 0.00130368 |
| cb_tx_on | 9.5309e-13 | 9.7693e-13 | 9.83394e-13 | 9.29163e-13 |
| g_tx_off | 1.63607e-05 | 1.4206e-05 | 1.14719e-05 | 1.92493e-05 |
| c_tx_off | 4.11695e-14 | 4.28405e-14 | 4.11123e-14 | 3.93415e-14 |
| ga_tx_off | 0.000311069 | 0.000302307 | 0.000309104 | 0.000325618 |
| ca_tx_off | 8.35156e-13 | 8.65423e-13 | 8.83043e-13 | 8.04866e-13 |
| gb_tx_off | 0.000241848 | 0.000224136 | 0.000228852 | 0.000266867 |
| cb_tx_off | 4.29061e-13 | 4.36091e-13 | 4.43805e-13 | 4.22424e-13 |
| c_block_rx | 1.20029e-11 | 1.31982e-11 | 1.32041e-11 | 1.0807e-11 |
| g_rx_on | 0.0802356 | 0.0679 | 0.0456427 | 0.0863409 |
| c_rx_on | 5.93116e-14 | 8.01051e-14 | 8.401e-14 | 3.83196e-14 |
| ga_rx_on | 7.94743e-05 | 0.000153468 | 0.000274923 | 2.40449e-05 |
| ca_rx_on | 1.00575e-12 | 1.03428e-12 | 1.0479e-12 | 9.78316e-13 |
| gb_rx_on | 0.00136154 | 0.00141364 | 0.00165578 | 0.00137565 |
| cb_rx_on | 1.00813e-12 | 1.03365e-12 | 1.04062e-12 | 9.82529e-13 |
| g_rx_off | 1.57222e-05 | 1.35105e-05 | 1.06961e-05 | 1.86692e-05 |
| c_rx_off | 4.40477e-14 | 4.58385e-14 | 4.39822e-14 | 4.20886e-14 |
| ga_rx_off | 0.000319382 | 0.000311315 | 0.000318769 | 0.000333292 |
| ca_rx_off | 8.82372e-13 | 9.14651e-13 | 9.33485e-13 | 8.50084e-13 |
| gb_rx_off | 0.000244688 | 0.000227194 | 0.000232138 | 0.000269507 |
| cb_rx_off | 4.50206e-13 | 4.57716e-13 | 4.65879e-13 | 4.43117e-13 |
| c_block_sh | 1.00063e-11 | 1.10026e-11 | 1.10075e-11 | 9.00949e-12 |
| g_sh_on | 0.00363502 | 0.0030704 | 0.00206029 | 0.00391884 |
| c_sh_on | -1.34205e-14 | -1.42819e-14 | -1.42787e-14 | -1.24446e-14 |
| ga_sh_on | 0.00020272 | 0.000206003 | 0.000242978 | 0.000209982 |
| ca_sh_on | 1.84182e-13 | 1.85475e-13 | 1.85491e-13 | 1.82866e-13 |
| gb_sh_on | 0.000233461 | 0.000228464 | 0.000256832 | 0.000248032 |
| cb_sh_on | 1.90782e-13 | 1.91758e-13 | 1.91713e-13 | 1.89807e-13 |
| g_sh_off | 2.79751e-06 | 2.75196e-06 | 2.7508e-06 | 2.9754e-06 |
| c_sh_off | 1.11876e-15 | 1.13274e-15 | 1.08982e-15 | 1.09623e-15 |
| ga_sh_off | 0.000128746 | 0.000114827 | 0.000117306 | 0.000148041 |
| ca_sh_off | 1.29843e-13 | 1.30459e-13 | 1.30934e-13 | 1.29287e-13 |
| gb_sh_off | 0.000128315 | 0.000113986 | 0.000116473 | 0.00014818 |
| cb_sh_off | 1.36445e-13 | 1.36796e-13 | 1.37229e-13 | 1.36165e-13 |
| tau_normal | 9.8145e-08 | 1.17138e-07 | 1.1937e-07 | 8.07909e-08 |
| tau_fast | 6.54718e-09 | 1.18501e-08 | 1.14781e-08 | 4.4871e-09 |
| k_ds3 | 0.0136422 | 0.0187642 | 0.0068769 | 0.00656198 |
| k_sb3 | 0.00609803 | 0.0167316 | 0.00917825 | 0.00535243 |
| k_sb5 | 0.000916943 | -0.00429377 | -0.00212211 | 0.000534681 |

## Two-tone runs against the arms

IIP3 from TX to ANT at 6 dBm a tone, from the arms' two-tone runs (extracted arms, buses held) and from the model. The fit uses the arms' runs at 1 and 2.4 GHz, so 5 GHz is a check that it never sees.

| corner | 1 GHz, arms / model | 2.4 GHz, arms / model | 5 GHz, arms / model |
|---|---|---|---|
| typical | 31.9 / 31.8 dBm (-0.05 dB) | 30.1 / 30.1 dBm (+0.01 dB) | 32.8 / 33.2 dBm (+0.32 dB) |
| slow_cold | 26.2 / 26.1 dBm (-0.06 dB) | 25.4 / 25.4 dBm (+0.02 dB) | 28.5 / 28.0 dBm (-0.50 dB) |
| slow_hot | 25.1 / 25.0 dBm (-0.10 dB) | 25.0 / 25.0 dBm (+0.02 dB) | 27.9 / 27.1 dBm (-0.73 dB) |
| fast_hot | 35.5 / 35.5 dBm (-0.04 dB) | 32.1 / 32.1 dBm (+0.02 dB) | 35.1 / 35.7 dBm (+0.59 dB) |

## Two-tone runs from 1 to 6 GHz on the model

| centre | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| 1 GHz | 31.8 dBm | 26.1 dBm | 25.0 dBm | 35.5 dBm |
| 1.5 GHz | 30.7 dBm | 25.0 dBm | 24.3 dBm | 33.5 dBm |
| 2 GHz | 29.9 dBm | 24.9 dBm | 24.4 dBm | 32.2 dBm |
| 2.4 GHz | 30.1 dBm | 25.4 dBm | 25.0 dBm | 32.1 dBm |
| 2.5 GHz | 30.3 dBm | 25.6 dBm | 25.1 dBm | 32.2 dBm |
| 3 GHz | 31.2 dBm | 26.4 dBm | 25.8 dBm | 33.1 dBm |
| 3.5 GHz | 32.1 dBm | 27.1 dBm | 26.4 dBm | 34.1 dBm |
| 4 GHz | 32.7 dBm | 27.6 dBm | 26.8 dBm | 34.8 dBm |
| 4.5 GHz | 33.0 dBm | 27.9 dBm | 27.0 dBm | 35.4 dBm |
| 5 GHz | 33.2 dBm | 28.0 dBm | 27.1 dBm | 35.7 dBm |
| 5.5 GHz | 33.3 dBm | 28.1 dBm | 27.2 dBm | 36.0 dBm |
| 6 GHz | 33.3 dBm | 28.2 dBm | 27.3 dBm | 36.3 dBm |

![compression](model_compression.png)

![two-tone](model_two_tone.png)

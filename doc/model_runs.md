<!-- written by make model (python3 -m trswitch.model.sweeps); do not edit -->

# Model runs

These tables come from `make model`, which fits the model at every corner from its own block and two-tone runs on the extracted arms and then runs the model alone. The transistor figures are the macro's noise bench and the arms' two-tone runs at the same corner.

## Fit and agreement

| corner | NF, transistors | NF, model | NF error | IIP3, arms | IIP3, model | IIP3 error | P1dB, model |
|---|---|---|---|---|---|---|---|
| typical | 2.47 dB | 2.45 dB | 0.022 dB | 30.1 dBm | 30.1 dBm | 0.34 dB | 17.1 dBm |
| slow_cold | 2.21 dB | 2.20 dB | 0.009 dB | 25.4 dBm | 25.4 dBm | 0.50 dB | 15.7 dBm |
| slow_hot | 3.83 dB | 3.84 dB | 0.007 dB | 24.9 dBm | 24.9 dBm | 0.75 dB | 15.5 dBm |
| fast_hot | 2.76 dB | 2.73 dB | 0.030 dB | 32.1 dBm | 32.1 dBm | 0.62 dB | 18.9 dBm |

IIP3 is taken at 6 dBm a tone, with tones at 2.375 and 2.425 GHz. The IIP3 error is the largest difference of the model's IIP3 from the arms' at centres of 1, 2.4 and 5 GHz. P1dB is the available power at TX where the model's gain has fallen by 1 dB, at normal speed; the fast-speed curve is the same, because SPEED changes only the control response.

## Parameters

| parameter | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| c_block_tx | 1.20029e-11 | 1.31982e-11 | 1.32041e-11 | 1.0807e-11 |
| g_tx_on | 0.0749135 | 0.0633933 | 0.0426108 | 0.080616 |
| c_tx_on | 5.55313e-14 | 7.42981e-14 | 7.74302e-14 | 3.65911e-14 |
| ga_tx_on | 9.41961e-05 | 0.000161793 | 0.00027633 | 4.46792e-05 |
| ca_tx_on | 9.51489e-13 | 9.7818e-13 | 9.90883e-13 | 9.25824e-13 |
| gb_tx_on | 0.0012886 | 0.00133731 | 0.00156616 | 0.00130255 |
| cb_tx_on | 9.52827e-13 | 9.76673e-13 | 9.83144e-13 | 9.28893e-13 |
| g_tx_off | 1.6378e-05 | 1.42234e-05 | 1.14876e-05 | 1.92674e-05 |
| c_tx_off | 4.11812e-14 | 4.28531e-14 | 4.11232e-14 | 3.93522e-14 |
| ga_tx_off | 0.000311321 | 0.000302455 | 0.000309324 | 0.000326047 |
| ca_tx_off | 8.34809e-13 | 8.65073e-13 | 8.82695e-13 | 8.04524e-13 |
| gb_tx_off | 0.000241837 | 0.000224121 | 0.000228841 | 0.000266862 |
| cb_tx_off | 4.29028e-13 | 4.36057e-13 | 4.43773e-13 | 4.22392e-13 |
| c_block_rx | 1.20029e-11 | 1.31982e-11 | 1.32041e-11 | 1.0807e-11 |
| g_rx_on | 0.0802361 | 0.0679005 | 0.0456433 | 0.0863414 |
| c_rx_on | 5.94388e-14 | 8.02294e-14 | 8.41318e-14 | 3.84506e-14 |
| ga_rx_on | 7.89937e-05 | 0.000152914 | 0.000274332 | 2.36622e-05 |
| ca_rx_on | 1.0052e-12 | 1.03373e-12 | 1.04735e-12 | 9.77764e-13 |
| gb_rx_on | 0.0013605 | 0.00141262 | 0.00165457 | 0.00137452 |
| cb_rx_on | 1.00787e-12 | 1.03339e-12 | 1.04037e-12 | 9.82258e-13 |
| g_rx_off | 1.57396e-05 | 1.3528e-05 | 1.07119e-05 | 1.86874e-05 |
| c_rx_off | 4.40593e-14 | 4.58511e-14 | 4.39931e-14 | 4.20993e-14 |
| ga_rx_off | 0.000319633 | 0.000311461 | 0.000318988 | 0.000333719 |
| ca_rx_off | 8.82025e-13 | 9.143e-13 | 9.33136e-13 | 8.49741e-13 |
| gb_rx_off | 0.000244677 | 0.000227179 | 0.000232127 | 0.000269502 |
| cb_rx_off | 4.50172e-13 | 4.57681e-13 | 4.65847e-13 | 4.43085e-13 |
| c_block_sh | 1.00063e-11 | 1.10026e-11 | 1.10075e-11 | 9.00949e-12 |
| g_sh_on | 0.00363542 | 0.0030708 | 0.00206078 | 0.00391929 |
| c_sh_on | -1.33243e-14 | -1.41892e-14 | -1.419e-14 | -1.23444e-14 |
| ga_sh_on | 0.000201916 | 0.000205216 | 0.000241998 | 0.00020909 |
| ca_sh_on | 1.83991e-13 | 1.8529e-13 | 1.85314e-13 | 1.82666e-13 |
| gb_sh_on | 0.000232665 | 0.000227682 | 0.000255862 | 0.000247156 |
| cb_sh_on | 1.90585e-13 | 1.91568e-13 | 1.91531e-13 | 1.89603e-13 |
| g_sh_off | 2.80094e-06 | 2.75482e-06 | 2.75401e-06 | 2.98014e-06 |
| c_sh_off | 1.12111e-15 | 1.13527e-15 | 1.09201e-15 | 1.09838e-15 |
| ga_sh_off | 0.000128745 | 0.000114826 | 0.000117305 | 0.000148039 |
| ca_sh_off | 1.29838e-13 | 1.30453e-13 | 1.30929e-13 | 1.29282e-13 |
| gb_sh_off | 0.00012833 | 0.000113995 | 0.000116486 | 0.000148203 |
| cb_sh_off | 1.36433e-13 | 1.36783e-13 | 1.37216e-13 | 1.36153e-13 |
| tau_normal | 9.8145e-08 | 1.17138e-07 | 1.1937e-07 | 8.07909e-08 |
| tau_fast | 6.54718e-09 | 1.18501e-08 | 1.14781e-08 | 4.4871e-09 |
| k_ds3 | 0.0136048 | 0.0187297 | 0.00687705 | 0.00659975 |
| k_sb3 | 0.00605936 | 0.0167455 | 0.00926096 | 0.00529186 |
| k_sb5 | 0.00097845 | -0.00426749 | -0.00216031 | 0.00059564 |

## Two-tone runs against the arms

IIP3 from TX to ANT at 6 dBm a tone, from the arms' two-tone runs (extracted arms, buses held) and from the model. The fit uses the arms' runs at 1 and 2.4 GHz, so 5 GHz is a check that it never sees.

| corner | 1 GHz, arms / model | 2.4 GHz, arms / model | 5 GHz, arms / model |
|---|---|---|---|
| typical | 31.9 / 31.8 dBm (-0.06 dB) | 30.1 / 30.1 dBm (+0.02 dB) | 32.8 / 33.2 dBm (+0.34 dB) |
| slow_cold | 26.2 / 26.1 dBm (-0.05 dB) | 25.4 / 25.4 dBm (+0.02 dB) | 28.5 / 28.0 dBm (-0.50 dB) |
| slow_hot | 25.1 / 25.0 dBm (-0.12 dB) | 24.9 / 24.9 dBm (+0.02 dB) | 27.9 / 27.1 dBm (-0.75 dB) |
| fast_hot | 35.5 / 35.4 dBm (-0.06 dB) | 32.1 / 32.1 dBm (+0.02 dB) | 35.1 / 35.7 dBm (+0.62 dB) |

## Two-tone runs from 1 to 6 GHz on the model

| centre | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| 1 GHz | 31.8 dBm | 26.1 dBm | 25.0 dBm | 35.4 dBm |
| 1.5 GHz | 30.7 dBm | 25.0 dBm | 24.3 dBm | 33.5 dBm |
| 2 GHz | 29.9 dBm | 24.9 dBm | 24.4 dBm | 32.2 dBm |
| 2.4 GHz | 30.1 dBm | 25.4 dBm | 24.9 dBm | 32.1 dBm |
| 2.5 GHz | 30.3 dBm | 25.6 dBm | 25.1 dBm | 32.2 dBm |
| 3 GHz | 31.2 dBm | 26.4 dBm | 25.8 dBm | 33.1 dBm |
| 3.5 GHz | 32.1 dBm | 27.1 dBm | 26.4 dBm | 34.1 dBm |
| 4 GHz | 32.7 dBm | 27.6 dBm | 26.7 dBm | 34.9 dBm |
| 4.5 GHz | 33.0 dBm | 27.9 dBm | 26.9 dBm | 35.4 dBm |
| 5 GHz | 33.2 dBm | 28.0 dBm | 27.1 dBm | 35.7 dBm |
| 5.5 GHz | 33.3 dBm | 28.1 dBm | 27.2 dBm | 36.0 dBm |
| 6 GHz | 33.3 dBm | 28.2 dBm | 27.3 dBm | 36.3 dBm |

![compression](model_compression.png)

![two-tone](model_two_tone.png)

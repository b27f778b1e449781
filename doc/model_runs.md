<!-- written by make model (python3 -m trswitch.model.sweeps); do not edit -->

# Model runs

These tables come from `make model`, which fits the model at every corner from its own block runs on the extracted arms and then runs the model alone. The transistor figures are the macro's noise bench and the arms' two-tone run at the same corner.

## Fit and agreement

| corner | NF, transistors | NF, model | NF error | IIP3, arms | IIP3, model | P1dB, model |
|---|---|---|---|---|---|---|
| typical | 2.47 dB | 2.45 dB | 0.022 dB | 30.1 dBm | 30.0 dBm | 18.1 dBm |
| slow_cold | 2.21 dB | 2.20 dB | 0.009 dB | 25.3 dBm | 25.4 dBm | 15.7 dBm |
| slow_hot | 3.83 dB | 3.84 dB | 0.007 dB | 24.9 dBm | 24.9 dBm | 15.5 dBm |
| fast_hot | 2.76 dB | 2.73 dB | 0.030 dB | 32.0 dBm | 32.1 dBm | 20.2 dBm |

IIP3 is taken at 6 dBm a tone, with tones at 2.375 and 2.425 GHz. P1dB is the available power at TX where the model's gain has fallen by 1 dB, at normal speed; the fast-speed curve is the same, because SPEED changes only the control response.

## Parameters

| parameter | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| c_block_tx | 1.20029e-11 | 1.31982e-11 | 1.32041e-11 | 1.0807e-11 |
| g_tx_on | 0.0749133 | 0.0633931 | 0.0426105 | 0.0806158 |
| c_tx_on | 5.54213e-14 | 7.41897e-14 | 7.73234e-14 | 3.64798e-14 |
| ga_tx_on | 9.46285e-05 | 0.000162281 | 0.000276867 | 4.50519e-05 |
| ca_tx_on | 9.51691e-13 | 9.78379e-13 | 9.91081e-13 | 9.26029e-13 |
| gb_tx_on | 0.00128913 | 0.00133793 | 0.00156688 | 0.00130298 |
| cb_tx_on | 9.53088e-13 | 9.7693e-13 | 9.83397e-13 | 9.29156e-13 |
| g_tx_off | 1.63758e-05 | 1.42185e-05 | 1.14849e-05 | 1.92679e-05 |
| c_tx_off | 4.11698e-14 | 4.28407e-14 | 4.11123e-14 | 3.93418e-14 |
| ga_tx_off | 0.000311434 | 0.000302551 | 0.000309435 | 0.000326187 |
| ca_tx_off | 8.34812e-13 | 8.65077e-13 | 8.82694e-13 | 8.04525e-13 |
| gb_tx_off | 0.000241801 | 0.000224101 | 0.000228811 | 0.000266801 |
| cb_tx_off | 4.29097e-13 | 4.36127e-13 | 4.43842e-13 | 4.22459e-13 |
| c_block_rx | 1.20029e-11 | 1.31982e-11 | 1.32041e-11 | 1.0807e-11 |
| g_rx_on | 0.0802358 | 0.0679002 | 0.045643 | 0.0863412 |
| c_rx_on | 5.93287e-14 | 8.0121e-14 | 8.40249e-14 | 3.83392e-14 |
| ga_rx_on | 7.94251e-05 | 0.000153401 | 0.000274867 | 2.40337e-05 |
| ca_rx_on | 1.0054e-12 | 1.03393e-12 | 1.04755e-12 | 9.77969e-13 |
| gb_rx_on | 0.00136102 | 0.00141324 | 0.00165529 | 0.00137495 |
| cb_rx_on | 1.00813e-12 | 1.03365e-12 | 1.04062e-12 | 9.82522e-13 |
| g_rx_off | 1.57374e-05 | 1.35231e-05 | 1.07092e-05 | 1.86878e-05 |
| c_rx_off | 4.40479e-14 | 4.58387e-14 | 4.39822e-14 | 4.20889e-14 |
| ga_rx_off | 0.000319747 | 0.000311558 | 0.0003191 | 0.00033386 |
| ca_rx_off | 8.82028e-13 | 9.14305e-13 | 9.33135e-13 | 8.49742e-13 |
| gb_rx_off | 0.000244642 | 0.00022716 | 0.000232097 | 0.000269441 |
| cb_rx_off | 4.50241e-13 | 4.57751e-13 | 4.65916e-13 | 4.43152e-13 |
| c_block_sh | 1.00063e-11 | 1.10026e-11 | 1.10075e-11 | 9.00949e-12 |
| g_sh_on | 0.00363522 | 0.00307056 | 0.00206048 | 0.00391911 |
| c_sh_on | -1.34071e-14 | -1.42695e-14 | -1.42676e-14 | -1.24291e-14 |
| ga_sh_on | 0.000202384 | 0.000205745 | 0.000242656 | 0.000209509 |
| ca_sh_on | 1.84152e-13 | 1.85446e-13 | 1.85465e-13 | 1.82833e-13 |
| gb_sh_on | 0.000233028 | 0.000228129 | 0.000256409 | 0.000247436 |
| cb_sh_on | 1.90764e-13 | 1.91742e-13 | 1.91701e-13 | 1.89784e-13 |
| g_sh_off | 2.80062e-06 | 2.75436e-06 | 2.75345e-06 | 2.97966e-06 |
| c_sh_off | 1.119e-15 | 1.13298e-15 | 1.09002e-15 | 1.09645e-15 |
| ga_sh_off | 0.000128814 | 0.000114878 | 0.000117372 | 0.00014813 |
| ca_sh_off | 1.29836e-13 | 1.3045e-13 | 1.30926e-13 | 1.29281e-13 |
| gb_sh_off | 0.000128264 | 0.00011395 | 0.000116427 | 0.000148105 |
| cb_sh_off | 1.3646e-13 | 1.36812e-13 | 1.37244e-13 | 1.36179e-13 |
| tau_normal | 9.8145e-08 | 1.17138e-07 | 1.1937e-07 | 8.07909e-08 |
| tau_fast | 6.54718e-09 | 1.18501e-08 | 1.14781e-08 | 4.4871e-09 |
| k3 | 0.000180071 | 0.00199679 | 0.00340121 | 0.000384468 |
| k5 | 0.00107546 | 0.00223109 | 0.00241168 | 0.000295946 |

## Two-tone runs from 1 to 6 GHz

| centre | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| 1 GHz | 42.0 dBm | 34.6 dBm | 33.7 dBm | 41.8 dBm |
| 1.5 GHz | 34.1 dBm | 28.4 dBm | 27.9 dBm | 35.5 dBm |
| 2 GHz | 30.4 dBm | 25.5 dBm | 25.2 dBm | 32.4 dBm |
| 2.5 GHz | 30.2 dBm | 25.5 dBm | 25.0 dBm | 32.2 dBm |
| 3 GHz | 32.1 dBm | 27.0 dBm | 26.3 dBm | 33.6 dBm |
| 3.5 GHz | 34.5 dBm | 29.0 dBm | 28.2 dBm | 35.4 dBm |
| 4 GHz | 36.8 dBm | 31.0 dBm | 30.1 dBm | 37.1 dBm |
| 4.5 GHz | 38.8 dBm | 32.8 dBm | 31.9 dBm | 38.7 dBm |
| 5 GHz | 41.1 dBm | 34.5 dBm | 33.5 dBm | 40.5 dBm |
| 5.5 GHz | 45.2 dBm | 36.4 dBm | 35.1 dBm | 43.5 dBm |
| 6 GHz | 44.3 dBm | 38.1 dBm | 37.1 dBm | 45.2 dBm |

![compression](model_compression.png)

![two-tone](model_two_tone.png)

<!-- make crossings writes this file (python3 -m trswitch.crossings); do not edit it by hand -->
# Block benches at the crossings

Each block bench under benches/blocks runs once at each crossing of process, passives, supply, temperature and VDDL that the specification's ranges allow. The runs are outside CI and are made by `make crossings`. All figures come from the schematic with the kit's models. The boost bench runs at SPEED = 1, where the window opens.

| crossing | process | res, cap | VDD (V) | temp (C) | VDDL (V) |
|---|---|---|---|---|---|
| slow_cold_low | ss | wcs | 3.0 | -40 | 1.08 |
| slow_cold_high | ss | wcs | 3.6 | -40 | 1.32 |
| fast_hot_low | ff | bcs | 3.0 | 85 | 1.08 |
| slow_fast_passives | ss | bcs | 3.0 | -40 | 1.08 |
| fast_slow_passives | ff | wcs | 3.6 | 85 | 1.32 |

## Pass conditions

A run that does not simulate, or that lacks a figure named here, fails. The window and the drivers' boosted time constant are judged on the RX arm alone. The shunt arm's channel sets only how hard it shunts the RX port in TX mode, which the TX isolation row judges (31.5 dB worst on the extracted arms), and it enters neither path's envelope, so its boosted time constant (sh_channel_on_ns_fast) is printed and not judged; the kick is judged on both.

| block | condition |
|---|---|
| bias | start-up within the specification's 200 us |
| bias | VHALF within 2% of VDD/2 before the first kick and after the last |
| bias | VHALF back within 2% of VDD/2 300 ns after every edge |
| boost | window at least three boosted rx arm channel time constants (drv at the same crossing) |
| boost | kick at least five normal channel time constants (drv at the same crossing) |
| boost | no window or kick at power-up or under reset (below 10% of VDDL) |
| bypass | tx block of 12 pF through 8 bypasses within 7 ns |
| bypass | 8 off bypasses at least 100 times the 5 kohm channel feed |
| ctrl | every state decoded |
| ctrl | output edges under 0.3 ns |
| drv | VDD alone: rx arm off and shunt arm on, buses within 10% of their levels |
| drv | break before make: cross conduction under 1 mA |
| drv | boosted rx arm channel time constant within 7 ns |
| lvl | VDD alone: out within 10% of 0 V and outb of VDD |
| lvl | both outputs high together at each edge, for the drivers' break before make |
| lvl | out crosses 10% and 90% of VDD at both edges |
| lvl_default | VDD alone and after VDDL is lost: out within 10% of 0 V and outb of VDD |
| lvl_default | released below 90% of VDDL, then out within 10% of the rails |

## Results

| block | crossing | key figures | result |
|---|---|---|---|
| lvl_default | slow_cold_low | out_vdd_alone_v_slow 1.56e-13, vddl_release_v_slow 0.914, out_vddl_high_v_slow 3, out_vddl_lost_v_fast 4.35e-11 | pass |
| lvl_default | slow_cold_high | out_vdd_alone_v_slow 1.04e-12, vddl_release_v_slow 0.924, out_vddl_high_v_slow 3.6, out_vddl_lost_v_fast 4.18e-11 | pass |
| lvl_default | fast_hot_low | out_vdd_alone_v_slow 6.12e-08, vddl_release_v_slow 0.72, out_vddl_high_v_slow 3, out_vddl_lost_v_fast 6.13e-08 | pass |
| lvl_default | slow_fast_passives | out_vdd_alone_v_slow 1.57e-13, vddl_release_v_slow 0.914, out_vddl_high_v_slow 3, out_vddl_lost_v_fast 4.33e-11 | pass |
| lvl_default | fast_slow_passives | out_vdd_alone_v_slow 8.20e-08, vddl_release_v_slow 0.75, out_vddl_high_v_slow 3.6, out_vddl_lost_v_fast 8.20e-08 | pass |
| boost | slow_cold_low | boost_width_min_ns 20.6, boost_width_max_ns 21.1, kick_width_min_us 2.07, boost_quiet_peak_v 4.19e-09 | pass |
| boost | slow_cold_high | boost_width_min_ns 18.5, boost_width_max_ns 18.8, kick_width_min_us 2.16, boost_quiet_peak_v 7.69e-09 | pass |
| boost | fast_hot_low | boost_width_min_ns 13.6, boost_width_max_ns 13.9, kick_width_min_us 1.49, boost_quiet_peak_v 4.74e-06 | pass |
| boost | slow_fast_passives | boost_width_min_ns 15.3, boost_width_max_ns 15.7, kick_width_min_us 1.35, boost_quiet_peak_v 4.39e-09 | pass |
| boost | fast_slow_passives | boost_width_min_ns 18.4, boost_width_max_ns 18.7, kick_width_min_us 2.3, boost_quiet_peak_v 4.61e-06 | pass |
| ctrl | slow_cold_low | wrong_states 0, delay_max_ns 0.418, edge_max_ns 0.105 | pass |
| ctrl | slow_cold_high | wrong_states 0, delay_max_ns 0.26, edge_max_ns 0.0833 | pass |
| ctrl | fast_hot_low | wrong_states 0, delay_max_ns 0.275, edge_max_ns 0.0891 | pass |
| ctrl | slow_fast_passives | wrong_states 0, delay_max_ns 0.418, edge_max_ns 0.106 | pass |
| ctrl | fast_slow_passives | wrong_states 0, delay_max_ns 0.199, edge_max_ns 0.0742 | pass |
| drv | slow_cold_low | rx_channel_on_ns_fast 6.2, sh_channel_on_ns_fast 7.44, rx_channel_on_ns_normal 98.4, cross_rx_ma_normal 1.25e-05 | pass |
| drv | slow_cold_high | rx_channel_on_ns_fast 5.12, sh_channel_on_ns_fast 5.79, rx_channel_on_ns_normal 96.9, cross_rx_ma_normal 4.89e-04 | pass |
| drv | fast_hot_low | rx_channel_on_ns_fast 4.03, sh_channel_on_ns_fast 5.44, rx_channel_on_ns_normal 70.1, cross_rx_ma_normal 0.0261 | pass |
| drv | slow_fast_passives | rx_channel_on_ns_fast 4.67, sh_channel_on_ns_fast 6.33, rx_channel_on_ns_normal 69.3, cross_rx_ma_normal 9.66e-06 | pass |
| drv | fast_slow_passives | rx_channel_on_ns_fast 4.55, sh_channel_on_ns_fast 5.19, rx_channel_on_ns_normal 97.7, cross_rx_ma_normal 0.0942 | pass |
| lvl | slow_cold_low | out_alone_v 1.57e-13, outb_alone_v 3, overlap_in_rise_ns 0.347, overlap_in_fall_ns 0.332 | pass |
| lvl | slow_cold_high | out_alone_v 1.04e-12, outb_alone_v 3.6, overlap_in_rise_ns 0.3, overlap_in_fall_ns 0.293 | pass |
| lvl | fast_hot_low | out_alone_v 6.12e-08, outb_alone_v 3, overlap_in_rise_ns 0.346, overlap_in_fall_ns 0.338 | pass |
| lvl | slow_fast_passives | out_alone_v 1.59e-13, outb_alone_v 3, overlap_in_rise_ns 0.347, overlap_in_fall_ns 0.332 | pass |
| lvl | fast_slow_passives | out_alone_v 8.20e-08, outb_alone_v 3.6, overlap_in_rise_ns 0.288, overlap_in_fall_ns 0.283 | pass |
| bias | slow_cold_low | startup_us 54.6, static_error_mv -4.1, fast_rt_20ns_mv 46.9, fast_rt_300ns_mv -9.52, normal_rt_300ns_mv -5.73 | pass |
| bias | slow_cold_high | startup_us 46.5, static_error_mv 2.39, fast_rt_20ns_mv 39.6, fast_rt_300ns_mv -5.68, normal_rt_300ns_mv -2.17 | pass |
| bias | fast_hot_low | startup_us 21, static_error_mv -1.12, fast_rt_20ns_mv 17.5, fast_rt_300ns_mv -1.7, normal_rt_300ns_mv -0.239 | pass |
| bias | slow_fast_passives | startup_us 26.7, static_error_mv -1.44, fast_rt_20ns_mv 23.2, fast_rt_300ns_mv -0.541, normal_rt_300ns_mv 0.94 | pass |
| bias | fast_slow_passives | startup_us 37.7, static_error_mv 3.97, fast_rt_20ns_mv 28.5, fast_rt_300ns_mv -4.73, normal_rt_300ns_mv -2.18 | pass |
| bypass | slow_cold_low | r_on_ohm 2.13e+03, r_off_mohm 1.07e+09 | pass |
| bypass | slow_cold_high | r_on_ohm 1.16e+03, r_off_mohm 1.09e+09 | pass |
| bypass | fast_hot_low | r_on_ohm 1.27e+03, r_off_mohm 2.57e+03 | pass |
| bypass | slow_fast_passives | r_on_ohm 2.13e+03, r_off_mohm 1.07e+09 | pass |
| bypass | fast_slow_passives | r_on_ohm 900, r_off_mohm 1.48e+03 | pass |

## Failures

None.

# Trimmed yield

10000 parts a corner, seed 1, tester record 3000 periods of 100 mV at 10 kHz, reject limit -65 dB.

## Product rule (matched)

| Figure | ff_hot | ss_cold | tt |
|---|---|---|---|
| samples | 20 | 20 | 20 |
| noise_10k_nv | 270.1 | 235 | 235.5 |
| resolution_uv | 5.334 | 1.32 | 2.828 |
| needed_periods | 2565 | 3.172e+04 | 6933 |
| periods | 3000 | 3000 | 3000 |
| reconstruction_db | 0.3722 | 4.779 | 0.3963 |
| parts | 1e+04 | 1e+04 | 1e+04 |
| trimmed_yield | 0.8827 | 0.9741 | 0.9306 |
| rejected | 0.1173 | 0.0259 | 0.0694 |
| psg_100k_pass | 1 | 1 | 1 |
| psg_dc_pass | 0.9994 | 0.9994 | 0.9991 |
| window_pass | 1 | 1 | 1 |
| no_code_in_window | 0 | 0 | 0 |
| psg_100k_worst_db | -45.66 | -49.8 | -48.29 |
| psg_100k_p99_db | -47.58 | -52.13 | -50.96 |
| psg_dc_worst_db | -57.78 | -58.33 | -57.22 |
| choice_loss_p50_db | 0.08186 | 0.03633 | 0.05908 |
| choice_loss_p99_db | 2.142 | 1.507 | 2.472 |
| choice_loss_worst_db | 5.155 | 13.39 | 7.182 |
| choice_loss_over_limit | 0.004418 | 0.006057 | 0.00677 |
| corner_loss_p99_db | 0.9097 | 19.39 | 2.472 |
| beats_random_code | 0.6606 | 0.5954 | 0.7552 |
| vout_extreme_low_v | 1.366 | 1.366 | 1.366 |
| vout_extreme_low_p1_v | 1.378 | 1.378 | 1.378 |
| vout_extreme_high_v | 1.433 | 1.433 | 1.433 |
| vout_extreme_high_p99_v | 1.422 | 1.422 | 1.422 |
| same_as_noiseless | 0.6741 | 0.6261 | 0.667 |

## Least whole ripple, for comparison

| Figure | ff_hot | ss_cold | tt |
|---|---|---|---|
| samples | 20 | 20 | 20 |
| noise_10k_nv | 270.1 | 235 | 235.5 |
| resolution_uv | 5.334 | 1.32 | 2.828 |
| needed_periods | 2565 | 3.172e+04 | 6933 |
| periods | 3000 | 3000 | 3000 |
| reconstruction_db | 0.3722 | 4.779 | 0.3963 |
| parts | 1e+04 | 1e+04 | 1e+04 |
| trimmed_yield | 0.8827 | 0.9741 | 0.9306 |
| rejected | 0.1173 | 0.0259 | 0.0694 |
| psg_100k_pass | 1 | 1 | 1 |
| psg_dc_pass | 0.9994 | 0.9994 | 0.9991 |
| window_pass | 1 | 1 | 1 |
| no_code_in_window | 0 | 0 | 0 |
| psg_100k_worst_db | -45.66 | -49.58 | -48.29 |
| psg_100k_p99_db | -47.53 | -51.66 | -50.73 |
| psg_dc_worst_db | -57.78 | -58.33 | -57.22 |
| choice_loss_p50_db | 0.4095 | 0.653 | 0.5447 |
| choice_loss_p99_db | 3.527 | 6.48 | 4.852 |
| choice_loss_worst_db | 5.155 | 15 | 7.467 |
| choice_loss_over_limit | 0.0222 | 0.08582 | 0.06652 |
| corner_loss_p99_db | 1.675 | 21.85 | 4.852 |
| beats_random_code | 0.3552 | 0.4664 | 0.3623 |
| vout_extreme_low_v | 1.366 | 1.366 | 1.366 |
| vout_extreme_low_p1_v | 1.378 | 1.378 | 1.378 |
| vout_extreme_high_v | 1.433 | 1.433 | 1.433 |
| vout_extreme_high_p99_v | 1.422 | 1.422 | 1.422 |
| same_as_noiseless | 0.7929 | 0.7435 | 0.7877 |

## Tester record

| Corner | Rule | Periods | Same code as noiseless | Choice loss p99 dB | Over 3 dB | Rejected | Trimmed yield |
|---|---|---|---|---|---|---|---|
| ff_hot | matched | noiseless | 1.0000 | 2.062 | 0.0042 | 0.1178 | 0.8822 |
| ff_hot | matched | 3 | 0.0758 | 2.786 | 0.0079 | 0.0471 | 0.9529 |
| ff_hot | matched | 30 | 0.1431 | 2.544 | 0.0055 | 0.0984 | 0.9016 |
| ff_hot | matched | 300 | 0.3804 | 2.301 | 0.0052 | 0.1152 | 0.8848 |
| ff_hot | matched | 1000 | 0.5460 | 2.209 | 0.0037 | 0.1168 | 0.8832 |
| ff_hot | matched | 3000 | 0.6741 | 2.142 | 0.0044 | 0.1173 | 0.8827 |
| ff_hot | matched | 10000 | 0.7910 | 2.110 | 0.0043 | 0.1184 | 0.8816 |
| ff_hot | matched | 30000 | 0.8717 | 2.062 | 0.0042 | 0.1182 | 0.8818 |
| ff_hot | magnitude | noiseless | 1.0000 | 3.519 | 0.0226 | 0.1178 | 0.8822 |
| ff_hot | magnitude | 3 | 0.1132 | 3.113 | 0.0112 | 0.0471 | 0.9529 |
| ff_hot | magnitude | 30 | 0.2896 | 3.250 | 0.0144 | 0.0984 | 0.9016 |
| ff_hot | magnitude | 300 | 0.5784 | 3.448 | 0.0209 | 0.1152 | 0.8848 |
| ff_hot | magnitude | 1000 | 0.7068 | 3.527 | 0.0222 | 0.1168 | 0.8832 |
| ff_hot | magnitude | 3000 | 0.7929 | 3.527 | 0.0222 | 0.1173 | 0.8827 |
| ff_hot | magnitude | 10000 | 0.8672 | 3.517 | 0.0221 | 0.1184 | 0.8816 |
| ff_hot | magnitude | 30000 | 0.9183 | 3.517 | 0.0226 | 0.1182 | 0.8818 |
| ss_cold | matched | noiseless | 1.0000 | 1.362 | 0.0059 | 0.0259 | 0.9741 |
| ss_cold | matched | 3 | 0.0686 | 5.097 | 0.0396 | 0.0046 | 0.9954 |
| ss_cold | matched | 30 | 0.1019 | 4.256 | 0.0257 | 0.0190 | 0.9810 |
| ss_cold | matched | 300 | 0.3192 | 2.476 | 0.0072 | 0.0249 | 0.9751 |
| ss_cold | matched | 1000 | 0.4805 | 1.677 | 0.0054 | 0.0261 | 0.9739 |
| ss_cold | matched | 3000 | 0.6261 | 1.507 | 0.0061 | 0.0259 | 0.9741 |
| ss_cold | matched | 10000 | 0.7583 | 1.409 | 0.0057 | 0.0260 | 0.9740 |
| ss_cold | matched | 30000 | 0.8452 | 1.342 | 0.0059 | 0.0260 | 0.9740 |
| ss_cold | magnitude | noiseless | 1.0000 | 6.463 | 0.0870 | 0.0259 | 0.9741 |
| ss_cold | magnitude | 3 | 0.0924 | 5.444 | 0.0468 | 0.0046 | 0.9954 |
| ss_cold | magnitude | 30 | 0.2127 | 5.795 | 0.0555 | 0.0190 | 0.9810 |
| ss_cold | magnitude | 300 | 0.4973 | 6.237 | 0.0774 | 0.0249 | 0.9751 |
| ss_cold | magnitude | 1000 | 0.6421 | 6.397 | 0.0822 | 0.0261 | 0.9739 |
| ss_cold | magnitude | 3000 | 0.7435 | 6.480 | 0.0858 | 0.0259 | 0.9741 |
| ss_cold | magnitude | 10000 | 0.8391 | 6.458 | 0.0861 | 0.0260 | 0.9740 |
| ss_cold | magnitude | 30000 | 0.8960 | 6.462 | 0.0874 | 0.0260 | 0.9740 |
| tt | matched | noiseless | 1.0000 | 2.446 | 0.0061 | 0.0702 | 0.9298 |
| tt | matched | 3 | 0.0742 | 3.878 | 0.0219 | 0.0253 | 0.9747 |
| tt | matched | 30 | 0.1284 | 3.319 | 0.0146 | 0.0576 | 0.9424 |
| tt | matched | 300 | 0.3668 | 2.598 | 0.0075 | 0.0685 | 0.9315 |
| tt | matched | 1000 | 0.5303 | 2.479 | 0.0071 | 0.0693 | 0.9307 |
| tt | matched | 3000 | 0.6670 | 2.472 | 0.0068 | 0.0694 | 0.9306 |
| tt | matched | 10000 | 0.7835 | 2.450 | 0.0062 | 0.0702 | 0.9298 |
| tt | matched | 30000 | 0.8618 | 2.450 | 0.0062 | 0.0699 | 0.9301 |
| tt | magnitude | noiseless | 1.0000 | 4.851 | 0.0670 | 0.0702 | 0.9298 |
| tt | magnitude | 3 | 0.1076 | 4.370 | 0.0305 | 0.0253 | 0.9747 |
| tt | magnitude | 30 | 0.2702 | 4.516 | 0.0444 | 0.0576 | 0.9424 |
| tt | magnitude | 300 | 0.5694 | 4.804 | 0.0607 | 0.0685 | 0.9315 |
| tt | magnitude | 1000 | 0.7006 | 4.866 | 0.0656 | 0.0693 | 0.9307 |
| tt | magnitude | 3000 | 0.7877 | 4.852 | 0.0665 | 0.0694 | 0.9306 |
| tt | magnitude | 10000 | 0.8682 | 4.851 | 0.0674 | 0.0702 | 0.9298 |
| tt | magnitude | 30000 | 0.9185 | 4.851 | 0.0668 | 0.0699 | 0.9301 |


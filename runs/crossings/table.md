| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rail at the crossings | at most -45 | -51.516 | dB | ff_hot_170_high | -62.765 | -51.516 | met |
| startup at the crossings | at most 100 | 52.771 | us | ss_cold_195_high | 51.324 | 52.771 | met |
| psg_100k at the crossings | at most -45 | -51.559 | dB | ff_hot_170_high | -60.641 | -51.559 | met |
| psg_dc at the crossings | at most -60 | -77.958 | dB | ff_hot_195_high | -128.21 | -77.958 | met |
| trim_choice at the crossings | at most 3 | 6.1758e-05 | dB | ss_cold_170_high | 0 | 6.1758e-05 | met |
| vout_min at the crossings | at least 1.358 | 1.3999 | V | ff_hot_195_high | 1.3999 | 1.4001 | met |
| vout_max at the crossings | at most 1.442 | 1.4034 | V | ff_hot_195_low | 1.4002 | 1.4034 | met |
| line at the crossings | at most 1 | 0.00043246 | % | ff_hot_170_high | 6.1973e-05 | 0.00043246 | met |
| pm_main at the crossings | at least 50 | 60.319 | deg | ss_hot_195_low_bias_low iload=0.2m | 60.319 | 93.155 | met |
| pm_aux at the crossings | at least 50 | 67.688 | deg | ss_hot_170_low_bias_low iload=0.2m | 67.688 | 91.49 | met |
| pm_zero_main at the crossings | at least 45 | 49.354 | deg | ss_hot_195_low_bias_low iload=0.2m | 49.354 | 73.238 | met |
| pm_zero_aux at the crossings | at least 45 | 62.542 | deg | ss_hot_195_low_bias_low iload=0.2m | 62.542 | 84.612 | met |
| load_step at the crossings | at most 80 | 18.365 | mV | ff_hot_195_high | 7.025 | 18.365 | met |
| zero_load_ringing at the crossings | at most 0.233 | 0.1972 |  | ss_hot_195_low | 0.0489 | 0.1972 | met |

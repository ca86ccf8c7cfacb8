| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rail at the crossings | at most -45 | -53.022 | dB | ff_hot_195_high | -65.287 | -53.022 | met on the schematic |
| startup at the crossings | at most 100 | 52.7 | us | ss_cold_195_high | 51.199 | 52.7 | met on the schematic |
| psg_100k at the crossings | at most -45 | -53.072 | dB | ff_hot_195_high | -63.167 | -53.072 | met on the schematic |
| psg_dc at the crossings | at most -60 | -67.664 | dB | ff_hot_195_high | -117.28 | -67.664 | met on the schematic |
| trim_choice at the crossings | at most 3 | 0 | dB | ss_cold_170_low | 0 | 0 | met on the schematic |
| vout_min at the crossings | at least 1.358 | 1.3999 | V | ff_hot_195_high | 1.3999 | 1.4 | met on the schematic |
| vout_max at the crossings | at most 1.442 | 1.4034 | V | ff_hot_195_low | 1.4002 | 1.4034 | met on the schematic |
| line at the crossings | at most 1 | 0.00074235 | % | ff_hot_170_high | 9.2852e-06 | 0.00074235 | met on the schematic |
| pm_main at the crossings | at least 50 | 48.138 | deg | ss_cold_195_high_bias_high iload=2m | 48.138 | 100.97 | missed on the schematic |
| pm_aux at the crossings | at least 50 | 64.403 | deg | ss_cold_195_high_bias_high iload=2m | 64.403 | 99.107 | met on the schematic |
| pm_zero_main at the crossings | at least 45 | 53.094 | deg | ss_hot_195_low_bias_low iload=0.2m | 53.094 | 76.191 | met on the schematic |
| pm_zero_aux at the crossings | at least 45 | 69.276 | deg | ss_hot_170_low_bias_low iload=0.2m | 69.276 | 91.755 | met on the schematic |
| load_step at the crossings | at most 80 | 16.158 | mV | ff_hot_195_high | 5.679 | 16.158 | met on the schematic |
| zero_load_ringing at the crossings | at most 0.233 | 0.1346 |  | ss_hot_170_low | 0.0186 | 0.1346 | met on the schematic |

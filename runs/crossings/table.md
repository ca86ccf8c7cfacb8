| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pm_main at the crossings | at least 50 | 53.631 | deg | ff_cold_170_low_bias_low iload=0.2m | 53.631 | 83.633 | met |
| pm_aux at the crossings | at least 50 | 51.762 | deg | ss_cold_170_low_bias_high iload=2m | 51.762 | 79.777 | met |
| pm_zero_main at the crossings | at least 45 | 46.007 | deg | ff_cold_170_low_bias_low iload=0.2m | 46.007 | 62.072 | met |
| pm_zero_aux at the crossings | at least 45 | 53.495 | deg | ff_cold_170_low_bias_low iload=0.2m | 53.495 | 71.926 | met |
| gm_main at the crossings | at least 10 | 17.567 | dB | ff_cold_195_high_bias_high iload=0.2m | 17.567 | 28.911 | met |
| gm_aux at the crossings | at least 10 | 10.901 | dB | ff_hot_195_high_bias_high iload=2m | 10.901 | 32.311 | met |
| gm_zero_main at the crossings | at least 10 | 18.444 | dB | ff_cold_195_high_bias_high iload=0.2m | 18.444 | 31.083 | met |
| gm_zero_aux at the crossings | at least 10 | 23.278 | dB | ff_hot_195_high_bias_high iload=0.2m | 23.278 | 33.553 | met |

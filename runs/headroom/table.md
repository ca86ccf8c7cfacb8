| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least saturation margin of any OTA device, full load, 50 mV below the lowest supply | at least 50 | 58.514 | mV | ss_cold | 58.514 | 74.889 | met on the schematic |
| Saturation margin of the main output cascode at zero load | at least 0 | 3.7365 | mV | ff_hot | 3.7365 | 753.86 | met on the schematic |

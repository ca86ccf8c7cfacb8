| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT before the fall | at least 1.358, at most 1.442 | 1.4033 | V | ff_hot fall=100u load=0 | 1.3999 | 1.4033 | met |
| Largest VOUT - VDD during and after the fall | at least -2, at most 0.3 | 0.82744 | V | tt fall=100n load=0 | 3.2465e-07 | 0.82744 | missed (stretch) |
| Highest VOUT during and after the fall | at most 1.442 | 1.4148 | V | ss_cold fall=100u load=0 | 1.3998 | 1.4148 | met (stretch) |
| VOUT when VDD reaches 0 V | at least -0.1, at most 0.3 | 0.82744 | V | tt fall=100n load=0 | -0.00011633 | 0.82744 | missed (stretch) |
| VOUT 10 us after VDD reaches 0 V | at least -0.1, at most 0.3 | -2.018e-07 | V | ff_hot fall=100u load=2m | -2.018e-07 | 1.0411e-05 | met (stretch) |
| Largest current pushed back into the supply | at least -10, at most 1 | 2.213 | mA | ff_hot fall=100n load=0 | -0.0099028 | 2.213 | missed (stretch) |

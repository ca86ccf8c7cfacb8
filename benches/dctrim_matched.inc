* DCTRIM
* code 16, the matched code, through 1 kohm; bit 4 follows the supply through its ramp
vdctrim0 dctrimsource0 0 0
vdctrim1 dctrimsource1 0 0
vdctrim2 dctrimsource2 0 0
vdctrim3 dctrimsource3 0 0
vdctrim4 dctrimsource4 vdd 0
rdctrim0 dctrimsource0 dctrim0 1k
rdctrim1 dctrimsource1 dctrim1 1k
rdctrim2 dctrimsource2 dctrim2 1k
rdctrim3 dctrimsource3 dctrim3 1k
rdctrim4 dctrimsource4 dctrim4 1k

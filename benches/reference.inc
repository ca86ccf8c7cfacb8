* REFERENCE AND BIAS
* the bandgap's 0.8 V and 10 uA through their source impedances
vrefsource vrefsource 0 0.8
rref vrefsource vref 10k
cref vref 0 1p
ibias vdd ibias 10u
ribias vdd ibias 10meg
cibias vdd ibias 1p

Lyntrim rail: start-up, code write and 100 kHz supply ripple on the whole circuit
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/lyntrim.sp

* SUPPLY
* ramp in 10 us, then 50 mV of 100 kHz ripple from 170 us
vramp vddramp 0 pwl(0 0 10u {vdd})
vripple vdd vddramp sin(0 50m 100k 170u)

* REFERENCE AND BIAS
* both arrive 50 us after the supply, through the source impedances of the bandgap
vrefsource vrefsource 0 pwl(0 0 60u 0 61u 0.8)
rref vrefsource vref 10k
cref vref 0 1p
ibias vdd ibias pwl(0 0 60u 0 61u 10u)
ribias vdd ibias 10meg
cibias vdd ibias 1p

* TRIM
* code 0 through the ramp, code 10 written at 150 us
vtrim0 trimsource0 0 0
vtrim1 trimsource1 0 pwl(0 0 150u 0 150.001u {vdd})
vtrim2 trimsource2 0 0
vtrim3 trimsource3 0 pwl(0 0 150u 0 150.001u {vdd})
rtrim0 trimsource0 trim0 1k
rtrim1 trimsource1 trim1 1k
rtrim2 trimsource2 trim2 1k
rtrim3 trimsource3 trim3 1k
.include $ROOT/benches/dctrim_matched.inc

* MACRO AND FRONT END
xdut vdd 0 vout vref ibias trim0 trim1 trim2 trim3 dctrim0 dctrim1 dctrim2 dctrim3 dctrim4 lyntrim
rfrontend vout 0 700

* The tails are probed by their names in the extracted core (xotaa_t10), because signoff
* flattens inner names only below a cell that this deck instantiates itself.
.control
set num_threads=1
save v(vdd) v(vout) v(xdut.va) v(xdut.xcore.xotaa_t10) v(xdut.xcore.xotaa_t0)
tran 20n 260u 0 100n
wrdata rail.txt v(vdd) v(vout) v(xdut.va)
meas tran peak_vout_v max v(vout) from=0 to=150u
meas tran tail_selected_v find v(xdut.xcore.xotaa_t10) at=160u
meas tran tail_zero_v find v(xdut.xcore.xotaa_t0) at=160u
.endc
.end

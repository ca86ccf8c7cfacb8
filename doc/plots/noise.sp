Lyntrim noise curve: output noise density at full load, written for the datasheet
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/lyntrim.sp

* SUPPLY
vsupply vdd 0 dc {vdd} ac 1

.include $ROOT/benches/reference.inc

.include $ROOT/benches/trim_zero.inc

* MACRO AND FRONT END
xdut vdd 0 vout vref ibias trim0 trim1 trim2 trim3 dctrim0 dctrim1 dctrim2 dctrim3 dctrim4 lyntrim
rfrontend vout 0 700

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vout_op_v = v(vout)
print vout_op_v
noise v(vout) vsupply dec 20 10 100k 1

* DENSITY
* 20 points a decade from 10 Hz, so 1 kHz, 10 kHz and 100 kHz are points 40, 60 and 80
setplot noise1
wrdata noise.txt onoise_spectrum
let density_1k_nv = 1e9 * onoise_spectrum[40]
let density_10k_nv = 1e9 * onoise_spectrum[60]
let density_100k_nv = 1e9 * onoise_spectrum[80]
print density_1k_nv density_10k_nv density_100k_nv

* TOTAL
setplot noise2
let vout_uvrms = 1e6 * onoise_total
print vout_uvrms
.endc
.end

Lyntrim quiescent: supply current and output at zero load
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/lyntrim.sp

* SUPPLY
* The macro draws through its own 0 V source, so the bias current source on VDD is
* left out of the reading.
vsupply vdd 0 pwl(0 0 10u {vdd})
vammeter vdd vddmacro 0

* REFERENCE AND BIAS
vrefsource vrefsource 0 pwl(0 0 60u 0 61u 0.8)
rref vrefsource vref 10k
cref vref 0 1p
ibias vdd ibias pwl(0 0 60u 0 61u 10u)
ribias vdd ibias 10meg
cibias vdd ibias 1p

.include $ROOT/benches/trim_zero.inc

* MACRO
xdut vddmacro 0 vout vref ibias trim0 trim1 trim2 trim3 lyntrim

.control
set num_threads=1
save v(vout) i(vammeter)
tran 20n 200u 0 100n

* SUPPLY CURRENT
meas tran iq_a avg i(vammeter) from=190u to=200u
let iq_ua = 1e6 * iq_a

* OUTPUT AT REST
meas tran vout_zero_v find v(vout) at=200u
meas tran vout_pp_v pp v(vout) from=180u to=200u
let vout_pp_mv = 1000 * vout_pp_v
let ringing = vout_pp_mv gt 1
print iq_ua vout_pp_mv ringing
.endc
.end

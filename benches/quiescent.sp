Lyntrim quiescent: supply current at zero load and the response to a small load step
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
xdut vddmacro 0 vout vref ibias trim0 trim1 trim2 trim3 dctrim0 dctrim1 dctrim2 dctrim3 dctrim4 lyntrim

* LOAD STEP
* 0 to 20 uA at 200 us, after the supply current is read. The 10 ns edge ends well
* before the first extremum, so the ringing after it is the loop's own.
iload vout 0 pwl(0 0 200u 0 200.01u 20u)

* TIME GRID
* A corner every 10 ns from the step on holds the time step under about 5 ns through the
* ringing, while the start-up keeps its 100 ns step. A 5 ns step throughout takes a minute.
vgrid grid 0 pwl(0 0 200u 0 200.01u 0 r=200u)
rgrid grid 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vammeter)
tran 20n 210u 0 100n

* SUPPLY CURRENT
meas tran iq_a avg i(vammeter) from=190u to=200u
let iq_ua = 1e6 * iq_a
meas tran vout_zero_v find v(vout) at=200u
print iq_ua

* STEP RESPONSE
wrdata quiescent.txt v(vout)
.endc
.end

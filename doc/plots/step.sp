Lyntrim step curve: VOUT for a 0.2 to 2 mA load step with 1 us edges, written for the datasheet
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/lyntrim.sp

* SUPPLY
vsupply vdd 0 {vdd}

.include $ROOT/benches/reference.inc

.include $ROOT/benches/trim_zero.inc

* MACRO AND LOAD
* as the step bench: up at 5 us, down at 46 us
xdut vdd 0 vout vref ibias trim0 trim1 trim2 trim3 dctrim0 dctrim1 dctrim2 dctrim3 dctrim4 lyntrim
iload vout 0 pwl(0 0.2m 5u 0.2m 6u 2m 46u 2m 47u 0.2m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
tran 10n 87u 0 50n
wrdata step.txt v(vout)

meas tran light_v find v(vout) at=5u
meas tran heavy_v find v(vout) at=46u
meas tran rise_min_v min v(vout) from=5u to=46u
meas tran fall_max_v max v(vout) from=46u to=87u
let step_down_mv = 1000 * (light_v - rise_min_v)
let step_up_mv = 1000 * (fall_max_v - heavy_v)
print step_down_mv step_up_mv
.endc
.end

Lyntrim step: output excursion for a 0.2 to 2 mA load step with 1 us edges
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/lyntrim.sp

* SUPPLY
vsupply vdd 0 {vdd}

.include $ROOT/benches/reference.inc

.include $ROOT/benches/trim_zero.inc

* MACRO AND LOAD
* up at 5 us, down at 46 us, each with 40 us to settle
xdut vdd 0 vout vref ibias trim0 trim1 trim2 trim3 dctrim0 dctrim1 dctrim2 dctrim3 dctrim4 lyntrim
iload vout 0 pwl(0 0.2m 5u 0.2m 6u 2m 46u 2m 47u 0.2m)

.control
set num_threads=1
save v(vout)
tran 10n 87u 0 50n

* SETTLED LEVELS
meas tran light_v find v(vout) at=5u
meas tran heavy_v find v(vout) at=46u

* EXCURSIONS
meas tran rise_min_v min v(vout) from=5u to=46u
meas tran fall_max_v max v(vout) from=46u to=87u
let step_down_mv = 1000 * (light_v - rise_min_v)
let step_up_mv = 1000 * (fall_max_v - heavy_v)
let step_dev_mv = step_down_mv
if step_up_mv > step_down_mv
  let step_dev_mv = step_up_mv
end
print step_down_mv step_up_mv step_dev_mv
.endc
.end

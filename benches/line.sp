Lyntrim line regulation at 2 mA, 1.70 V against 1.80 V
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/lyntrim.sp

* SUPPLY LEVELS
* the two supplies are read by the control block from these sources
vlow low 0 {vdd_low}
rlow low 0 1meg
vnominal nominal 0 {vdd_nominal}
rnominal nominal 0 1meg
vdd vdd 0 {vdd_nominal}

.include $ROOT/benches/reference.inc
.include $ROOT/benches/trim_zero.inc
xdut vdd 0 vout vref ibias trim0 trim1 trim2 trim3 dctrim0 dctrim1 dctrim2 dctrim3 dctrim4 lyntrim
iload vout 0 2m

.control
set num_threads=1
* The core is simulated as extracted, with flat net names and renumbered devices, so
* its output stack is read as the cascode's drain-source voltage, not as a margin.
save v(vdd) v(vout) v(xdut.va) v(xdut.ga) v(xdut.xcore.xotaa_ms)
+ @m.xdut.xpassm0.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xpassa.msky130_fd_pr__pfet_01v8[vdsat]
let supply_low = @vlow[dc]
let supply_nominal = @vnominal[dc]
let out_nominal = 0
alter vdd dc = $&supply_nominal
op
let out_nominal = v(vout)
alter vdd dc = $&supply_low
op
let out_low = v(vout)
let line_dev_pct = 100*abs(out_low - out_nominal)/out_nominal
let pass_main_margin_v = v(vdd) - v(vout) - abs(@m.xdut.xpassm0.msky130_fd_pr__pfet_01v8[vdsat])
let pass_aux_margin_v = v(vdd) - v(xdut.va) - abs(@m.xdut.xpassa.msky130_fd_pr__pfet_01v8[vdsat])
let ga_cascode_vds_v = v(xdut.ga) - v(xdut.xcore.xotaa_ms)
echo "vout_nominal_v = $&out_nominal"
echo "vout_low_v = $&out_low"
echo "line_dev_pct = $&line_dev_pct"
echo "pass_main_margin_v = $&pass_main_margin_v"
echo "pass_aux_margin_v = $&pass_aux_margin_v"
echo "ga_cascode_vds_v = $&ga_cascode_vds_v"
.endc
.end

Lyntrim output voltage at zero and full load, all sixteen codes
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/lyntrim.sp

vdd vdd 0 {vdd}
.include $ROOT/benches/reference.inc
.include $ROOT/benches/trim_zero.inc
xdut vdd 0 vout vref ibias trim0 trim1 trim2 trim3 lyntrim
rfrontend vout 0 700

.control
set num_threads=1
save v(vdd) v(vout) v(xdut.va) v(xdut.gm) v(xdut.ga) v(xdut.xcore.xotam.ms) v(xdut.xcore.xotaa.ms)
+ v(xdut.xcore.xotam.t0) v(xdut.xcore.xotam.sp)
+ @m.xdut.xpassm0.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xpassa.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xotam.xsinkcas.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xotaa.xsinkcas.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xotam.xtail0.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xotam.xsrccas.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let lowest = 10
let highest = 0
let high = @vdd[dc]

* CODES AND LOADS
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  let level0 = bit0*high
  let level1 = bit1*high
  let level2 = bit2*high
  let level3 = bit3*high
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  foreach load 1e12 700
    alter rfrontend = $load
    op
    let out = v(vout)
    if out < lowest
      let lowest = out
    end
    if out > highest
      let highest = out
    end
    destroy
  end
  let code = code + 1
end
echo "vout_min_v = $&lowest"
echo "vout_max_v = $&highest"

* HEADROOM AT CODE 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter rfrontend = 700
op
let pass_main_margin_v = v(vdd) - v(vout) - abs(@m.xdut.xpassm0.msky130_fd_pr__pfet_01v8[vdsat])
let pass_aux_margin_v = v(vdd) - v(xdut.va) - abs(@m.xdut.xpassa.msky130_fd_pr__pfet_01v8[vdsat])
let gm_low_margin_v = v(xdut.gm) - v(xdut.xcore.xotam.ms) - @m.xdut.xcore.xotam.xsinkcas.msky130_fd_pr__nfet_01v8[vdsat]
let ga_low_margin_v = v(xdut.ga) - v(xdut.xcore.xotaa.ms) - @m.xdut.xcore.xotaa.xsinkcas.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin_v = v(xdut.xcore.xotam.t0) - @m.xdut.xcore.xotam.xtail0.msky130_fd_pr__nfet_01v8[vdsat]
echo "pass_main_margin_v = $&pass_main_margin_v"
echo "pass_aux_margin_v = $&pass_aux_margin_v"
echo "gm_low_margin_v = $&gm_low_margin_v"
echo "ga_low_margin_v = $&ga_low_margin_v"
echo "tail_margin_v = $&tail_margin_v"
destroy
alter rfrontend = 1e12
op
let gm_high_margin_v = v(xdut.xcore.xotam.sp) - abs(@m.xdut.xcore.xotam.xsrccas.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - v(xdut.gm)
echo "gm_zero_load_v = $&v(xdut.gm)"
echo "gm_high_margin_v = $&gm_high_margin_v"
.endc
.end

Lyntrim output voltage at zero and full load, every code of both arrays
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/lyntrim.sp

vdd vdd 0 {vdd}
.include $ROOT/benches/reference.inc
.include $ROOT/benches/trim_zero.inc
xdut vdd 0 vout vref ibias trim0 trim1 trim2 trim3 dctrim0 dctrim1 dctrim2 dctrim3 dctrim4 lyntrim
rfrontend vout 0 700

.control
set num_threads=1
* The core is simulated as extracted, with flat net names and renumbered devices, so the
* OTA's output stack and tail are read as drain-source voltages, not as margins.
save v(vdd) v(vout) v(xdut.va) v(xdut.gm) v(xdut.ga) v(xdut.xcore.xotam_ms) v(xdut.xcore.xotaa_ms)
+ v(xdut.xcore.xotam_tail) v(xdut.xcore.xotam_sp)
+ @m.xdut.xpassm0.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xpassa.msky130_fd_pr__pfet_01v8[vdsat]
let lowest = 10
let highest = 0
let high = @vdd[dc]

* CODES AND LOADS
* Every TRIM code at DCTRIM 8 and every DCTRIM code at TRIM 0. A TRIM code moves both input
* branches alike and a DC candidate only the turn branch, so their VOUT shifts add. The figures
* take the worse of the measured extremes and the sum of both arrays' worst shifts.
foreach load 1e12 700
  alter rfrontend = $load
  let base = 0
  let trim_low = 0
  let trim_high = 0
  let dc_low = 0
  let dc_high = 0
  let step = 0
  while step < 32
    let code = step
    let dccode = 8
    if step > 15
      let code = 0
      let dccode = step - 16
    end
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
    let dcbit0 = dccode - 2*floor(dccode/2)
    let dcbit1 = floor(dccode/2) - 2*floor(dccode/4)
    let dcbit2 = floor(dccode/4) - 2*floor(dccode/8)
    let dcbit3 = floor(dccode/8)
    let dclevel0 = dcbit0*high
    let dclevel1 = dcbit1*high
    let dclevel2 = dcbit2*high
    * bit 3 is driven from the supply, so it is high at 0 V
    let dclevel3 = (dcbit3 - 1)*high
    alter vdctrim0 dc = $&dclevel0
    alter vdctrim1 dc = $&dclevel1
    alter vdctrim2 dc = $&dclevel2
    alter vdctrim3 dc = $&dclevel3
    op
    let out = v(vout)
    if out < lowest
      let lowest = out
    end
    if out > highest
      let highest = out
    end
    if step = 0
      let base = out
    end
    let shift = out - base
    if step < 16
      if shift < trim_low
        let trim_low = shift
      end
      if shift > trim_high
        let trim_high = shift
      end
    else
      if shift < dc_low
        let dc_low = shift
      end
      if shift > dc_high
        let dc_high = shift
      end
    end
    destroy
    let step = step + 1
  end
  let bound_low = base + trim_low + dc_low
  let bound_high = base + trim_high + dc_high
  if bound_low < lowest
    let lowest = bound_low
  end
  if bound_high > highest
    let highest = bound_high
  end
end
echo "vout_min_v = $&lowest"
echo "vout_max_v = $&highest"

* HEADROOM AT CODE 0, DCTRIM 8
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vdctrim0 dc = 0
alter vdctrim1 dc = 0
alter vdctrim2 dc = 0
alter vdctrim3 dc = 0
alter rfrontend = 700
op
let pass_main_margin_v = v(vdd) - v(vout) - abs(@m.xdut.xpassm0.msky130_fd_pr__pfet_01v8[vdsat])
let pass_aux_margin_v = v(vdd) - v(xdut.va) - abs(@m.xdut.xpassa.msky130_fd_pr__pfet_01v8[vdsat])
let gm_cascode_vds_v = v(xdut.gm) - v(xdut.xcore.xotam_ms)
let ga_cascode_vds_v = v(xdut.ga) - v(xdut.xcore.xotaa_ms)
let tail_node_v = v(xdut.xcore.xotam_tail)
echo "pass_main_margin_v = $&pass_main_margin_v"
echo "pass_aux_margin_v = $&pass_aux_margin_v"
echo "gm_cascode_vds_v = $&gm_cascode_vds_v"
echo "ga_cascode_vds_v = $&ga_cascode_vds_v"
echo "tail_node_v = $&tail_node_v"
destroy
alter rfrontend = 1e12
op
let gm_pmos_cascode_vsd_v = v(xdut.xcore.xotam_sp) - v(xdut.gm)
echo "gm_zero_load_v = $&v(xdut.gm)"
echo "gm_pmos_cascode_vsd_v = $&gm_pmos_cascode_vsd_v"
.endc
.end

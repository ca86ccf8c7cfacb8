Lyntrim output voltage at zero and full load over the codes of both arrays
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/lyntrim.sp

vdd vdd 0 {vdd}
.include $ROOT/benches/reference.inc

* CODES
* TRIM 0 to 15 at DCTRIM 16, a code every 3 us, then DCTRIM 0 and 31 at TRIM 0, through 1 kohm.
* DCTRIM bit 4 sits on the supply, so it is high at 0 V.
vtrim0 trimsource0 0 pwl(0 0 3u 0 3.001u {vdd} 6u {vdd} 6.001u 0 9u 0 9.001u {vdd} 12u {vdd} 12.001u 0
+ 15u 0 15.001u {vdd} 18u {vdd} 18.001u 0 21u 0 21.001u {vdd} 24u {vdd} 24.001u 0 27u 0 27.001u {vdd}
+ 30u {vdd} 30.001u 0 33u 0 33.001u {vdd} 36u {vdd} 36.001u 0 39u 0 39.001u {vdd} 42u {vdd} 42.001u 0
+ 45u 0 45.001u {vdd} 48u {vdd} 48.001u 0)
vtrim1 trimsource1 0 pwl(0 0 6u 0 6.001u {vdd} 12u {vdd} 12.001u 0 18u 0 18.001u {vdd} 24u {vdd} 24.001u 0
+ 30u 0 30.001u {vdd} 36u {vdd} 36.001u 0 42u 0 42.001u {vdd} 48u {vdd} 48.001u 0)
vtrim2 trimsource2 0 pwl(0 0 12u 0 12.001u {vdd} 24u {vdd} 24.001u 0 36u 0 36.001u {vdd} 48u {vdd} 48.001u 0)
vtrim3 trimsource3 0 pwl(0 0 24u 0 24.001u {vdd} 48u {vdd} 48.001u 0)
vdctrim0 dctrimsource0 0 pwl(0 0 51u 0 51.001u {vdd})
vdctrim1 dctrimsource1 0 pwl(0 0 51u 0 51.001u {vdd})
vdctrim2 dctrimsource2 0 pwl(0 0 51u 0 51.001u {vdd})
vdctrim3 dctrimsource3 0 pwl(0 0 51u 0 51.001u {vdd})
vdctrim4 dctrimsource4 vdd pwl(0 0 48u 0 48.001u {-vdd} 51u {-vdd} 51.001u 0)
rtrim0 trimsource0 trim0 1k
rtrim1 trimsource1 trim1 1k
rtrim2 trimsource2 trim2 1k
rtrim3 trimsource3 trim3 1k
rdctrim0 dctrimsource0 dctrim0 1k
rdctrim1 dctrimsource1 dctrim1 1k
rdctrim2 dctrimsource2 dctrim2 1k
rdctrim3 dctrimsource3 dctrim3 1k
rdctrim4 dctrimsource4 dctrim4 1k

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
let base = 0
let trim_low = 0
let trim_high = 0
let dc_low = 0
let dc_high = 0
let code_vout_v = 0
let shift = 0
let step = 0

* CODES AND LOADS
* Each code's VOUT is its mean over the last 0.5 us of its 3 us. A TRIM code moves both input
* branches alike, and a DC unit adds as much current as it takes, so the shifts of the two arrays
* add. The units differ only by their current mismatch, about 12 nA a unit, so VOUT at any DC code
* lies within a fraction of a millivolt of the line between the two end codes. The figures take
* the worse of the measured extremes and the sum of both arrays' worst shifts.
foreach load 1e12 700
  alter rfrontend = $load
  tran 20n 54u 0 50n
  let trim_low = 0
  let trim_high = 0
  let dc_low = 0
  let dc_high = 0
  let step = 0
  while step < 18
    let start = 3e-6*step + 2.5e-6
    let stop = 3e-6*step + 2.99e-6
    let code_vout_v = -1
    meas tran code_vout_v avg v(vout) from=$&start to=$&stop
    if code_vout_v < 0
      echo "error: no VOUT for code step $&step"
      quit 1
    end
    if code_vout_v < lowest
      let lowest = code_vout_v
    end
    if code_vout_v > highest
      let highest = code_vout_v
    end
    if step = 0
      let base = code_vout_v
    end
    let shift = code_vout_v - base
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
    let step = step + 1
  end
  destroy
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

* HEADROOM AT CODE 0, DCTRIM 16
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

* ZERO LOAD
* the output cascode's Vsd, and the rail's supply gain at DC and 100 kHz at zero load
alter rfrontend = 1e12
op
let gm_pmos_cascode_vsd_v = v(xdut.xcore.xotam_sp) - v(xdut.gm)
echo "gm_zero_load_v = $&v(xdut.gm)"
echo "gm_pmos_cascode_vsd_v = $&gm_pmos_cascode_vsd_v"
destroy
alter vdd acmag = 1
ac dec 1 1 100k
let psg_zero_dc_db = db(v(vout)[0])
let psg_zero_100k_db = db(v(vout)[5])
echo "psg_zero_dc_db = $&psg_zero_dc_db"
echo "psg_zero_100k_db = $&psg_zero_100k_db"
.endc
.end

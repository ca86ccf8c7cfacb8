Lyntrim noise: output noise from 10 Hz to 100 kHz at full load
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
op
let vout_op_v = v(vout)
print vout_op_v
noise v(vout) vsupply dec 20 10 100k 1

* NETWORK AND REFERENCE SHARES
* Contributions are integrated rms values, so they add in squares.
setplot noise2
let network_v2 = 0
let silent_resistors = 0
foreach unit routx0 routx1 routx2 rvax0 rvax1 rvax2 rxgnd0 rxgnd1 rvafba0 rvafba1 rvafba2 rfbagnd0 rfbagnd1 rfbagnd2 rfbagnd3
  foreach part .rhead .rbody
    let share = onoise_total_r.xdut.x$unit$part
    let network_v2 = network_v2 + share^2
    if share <= 0
      let silent_resistors = silent_resistors + 1
    end
  end
end
let noise_network_uvrms = 1e6 * sqrt(network_v2)
let noise_vref_uvrms = 1e6 * onoise_total_rref
print noise_network_uvrms noise_vref_uvrms

* TOTAL
* A noiseless poly resistor would make the total read low, so it is then withheld.
if silent_resistors = 0
  let vout_uvrms = 1e6 * onoise_total
  print vout_uvrms
else
  echo "Error: $&silent_resistors network resistors make no noise"
end
.endc
.end

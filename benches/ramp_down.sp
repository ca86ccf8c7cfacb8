Lyntrim ramp-down: VOUT against VDD as the supply falls to 0 V at zero and full load
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/lyntrim.sp

* SUPPLY
* settled at the corner's supply for 20 us, then a linear fall to 0 V in {fall}
.csparam fall={fall}
vsupply vdd 0 pwl(0 {vdd} 20u {vdd} {20u + fall} 0)

.include $ROOT/benches/reference.inc

.include $ROOT/benches/trim_zero.inc

* MACRO AND FRONT END
* {load} is the front end's current at 1.40 V, so 2m is the 700 ohm full load
xdut vdd 0 vout vref ibias trim0 trim1 trim2 trim3 dctrim0 dctrim1 dctrim2 dctrim3 dctrim4 lyntrim
rfrontend vout 0 {1.4 / max(load, 1e-12)}

* TIME GRID
* A corner every hundredth of the fall holds the time step short through the fall and a
* little after it, while the settled parts keep a 100 ns step.
vgrid grid 0 pulse(0 1 20u {fall / 100} {fall / 100} 0 {fall / 50} 60)
rgrid grid 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vout) v(xdut.va) i(vsupply)

* TRANSIENT
* 20 us of 0 V supply after the fall
let start = 20u
let stop = start + fall
let finish = stop + 20u
tran 10n $&finish 0 100n
wrdata ramp_down.txt v(vdd) v(vout) v(xdut.va) i(vsupply)

* BEFORE THE FALL
meas tran vout_start_v find v(vout) at=$&start
meas tran va_start_v find v(xdut.va) at=$&start

* DURING AND AFTER THE FALL
let excess = v(vout) - v(vdd)
meas tran excess_max_v max excess from=$&start to=$&finish
meas tran vout_peak_v max v(vout) from=$&start to=$&finish
meas tran vout_at_zero_v find v(vout) at=$&stop
let later = stop + 10u
meas tran vout_10us_after_v find v(vout) at=$&later

* REVERSE SUPPLY CURRENT
* positive i(vsupply) is current that the macro pushes back into the supply
meas tran reverse_max_a max i(vsupply) from=$&start to=$&finish
let reverse_ma = 1000 * reverse_max_a
print reverse_ma
.endc
.end

Lyntrim write: VOUT while DCTRIM and TRIM are written through the decoder at full load
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/lyntrim.sp

* SUPPLY
vsupply vdd 0 {vdd}

.include $ROOT/benches/reference.inc

* CODES
* Writes are 5 us apart. At tt, ss_cold and ff_hot VOUT moved less than 0.2 mV in the
* last 3 us before each next write. DCTRIM goes from the matched code 16 to 15 and back at
* 5 and 10 us, to 17 and back at 15 and 20 us, then to 0, 31, 0 and 16 at 25, 30, 35 and
* 40 us. TRIM goes from 0 to 1 and back at 45 and 50 us, and to 15 and back at 55 and
* 60 us. At 65 us both change at once, to TRIM 15 and DCTRIM 15, which moves all nine bits.
vtrim0 trimsource0 0 pwl(0 0 45u 0 45.001u {vdd} 50u {vdd} 50.001u 0 55u 0 55.001u {vdd} 60u
+ {vdd} 60.001u 0 65u 0 65.001u {vdd})
vtrim1 trimsource1 0 pwl(0 0 55u 0 55.001u {vdd} 60u {vdd} 60.001u 0 65u 0 65.001u {vdd})
vtrim2 trimsource2 0 pwl(0 0 55u 0 55.001u {vdd} 60u {vdd} 60.001u 0 65u 0 65.001u {vdd})
vtrim3 trimsource3 0 pwl(0 0 55u 0 55.001u {vdd} 60u {vdd} 60.001u 0 65u 0 65.001u {vdd})
vdctrim0 dctrimsource0 0 pwl(0 0 5u 0 5.001u {vdd} 10u {vdd} 10.001u 0 15u 0 15.001u {vdd} 20u
+ {vdd} 20.001u 0 30u 0 30.001u {vdd} 35u {vdd} 35.001u 0 65u 0 65.001u {vdd})
vdctrim1 dctrimsource1 0 pwl(0 0 5u 0 5.001u {vdd} 10u {vdd} 10.001u 0 30u 0 30.001u {vdd} 35u
+ {vdd} 35.001u 0 65u 0 65.001u {vdd})
vdctrim2 dctrimsource2 0 pwl(0 0 5u 0 5.001u {vdd} 10u {vdd} 10.001u 0 30u 0 30.001u {vdd} 35u
+ {vdd} 35.001u 0 65u 0 65.001u {vdd})
vdctrim3 dctrimsource3 0 pwl(0 0 5u 0 5.001u {vdd} 10u {vdd} 10.001u 0 30u 0 30.001u {vdd} 35u
+ {vdd} 35.001u 0 65u 0 65.001u {vdd})
vdctrim4 dctrimsource4 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 10u 0 10.001u {vdd} 25u {vdd} 25.001u 0
+ 30u 0 30.001u {vdd} 35u {vdd} 35.001u 0 40u 0 40.001u {vdd} 65u {vdd} 65.001u 0)
rtrim0 trimsource0 trim0 1k
rtrim1 trimsource1 trim1 1k
rtrim2 trimsource2 trim2 1k
rtrim3 trimsource3 trim3 1k
rdctrim0 dctrimsource0 dctrim0 1k
rdctrim1 dctrimsource1 dctrim1 1k
rdctrim2 dctrimsource2 dctrim2 1k
rdctrim3 dctrimsource3 dctrim3 1k
rdctrim4 dctrimsource4 dctrim4 1k

* MACRO AND FRONT END
xdut vdd 0 vout vref ibias trim0 trim1 trim2 trim3 dctrim0 dctrim1 dctrim2 dctrim3 dctrim4 lyntrim
rfrontend vout 0 700

.control
set num_threads=1
save v(vout)
tran 10n 70u 0 250n

* EXTREMES FROM THE FIRST WRITE
meas tran write_settled_v find v(vout) at=5u
meas tran write_vout_min_v min v(vout) from=5u to=70u
meas tran write_vout_max_v max v(vout) from=5u to=70u

* WORST EXCURSION OF EACH GROUP
meas tran neighbour_min min v(vout) from=5u to=25u
meas tran neighbour_max max v(vout) from=5u to=25u
meas tran range_min min v(vout) from=25u to=45u
meas tran range_max max v(vout) from=25u to=45u
meas tran trim_min min v(vout) from=45u to=65u
meas tran trim_max max v(vout) from=45u to=65u
meas tran both_min min v(vout) from=65u to=70u
meas tran both_max max v(vout) from=65u to=70u
let write_neighbour_mv = 1000 * (write_settled_v - neighbour_min)
if neighbour_max - write_settled_v > write_settled_v - neighbour_min
  let write_neighbour_mv = 1000 * (neighbour_max - write_settled_v)
end
let write_range_mv = 1000 * (write_settled_v - range_min)
if range_max - write_settled_v > write_settled_v - range_min
  let write_range_mv = 1000 * (range_max - write_settled_v)
end
let write_trim_mv = 1000 * (write_settled_v - trim_min)
if trim_max - write_settled_v > write_settled_v - trim_min
  let write_trim_mv = 1000 * (trim_max - write_settled_v)
end
let write_both_mv = 1000 * (write_settled_v - both_min)
if both_max - write_settled_v > write_settled_v - both_min
  let write_both_mv = 1000 * (both_max - write_settled_v)
end
print write_neighbour_mv write_range_mv write_trim_mv write_both_mv
.endc
.end

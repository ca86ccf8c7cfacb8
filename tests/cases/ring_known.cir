Two-pole regulator loop with exactly 45 deg of phase margin, known answer for the ringing ratio
* The crossover is placed where the two pole phases add to 135 deg, and the DC gain is
* chosen so that the loop gain there is exactly one.
.param twopi = 6.283185307179586
.param p1 = {twopi*1k}
.param p2 = {twopi*2meg}
.param wc = {(p1 + p2 + sqrt((p1 + p2)**2 + 4*p1*p2)) / 2}
.param a0 = {sqrt((1 + (wc/p1)**2) * (1 + (wc/p2)**2))}
.param rgatevalue = 100meg
.param cgatevalue = {1/(p1*rgatevalue)}
.param routvalue = 1k
.param coutvalue = {1/(p2*routvalue)}
.param gm2 = 1m
.param beta = {4/7}
.param gm1 = {a0/(rgatevalue*gm2*routvalue*beta)}

* CLOSED LOOP
vref ref 0 0.8
g1 0 gate ref fb {gm1}
rgate gate 0 {rgatevalue}
cgate gate 0 {cgatevalue}
g2 0 out gate 0 {gm2}
rout out 0 {routvalue}
cout out 0 {coutvalue}
efb fb 0 out 0 {beta}
iload out 0 pwl(0 0 1u 0 1.01u 20u)

* OPEN LOOP
* the same loop broken at the divider, T on node loop
vopen fbopen 0 dc 0 ac 1
g1open 0 gateopen 0 fbopen {gm1}
rgateopen gateopen 0 {rgatevalue}
cgateopen gateopen 0 {cgatevalue}
g2open 0 outopen gateopen 0 {gm2}
routopen outopen 0 {routvalue}
coutopen outopen 0 {coutvalue}
eloop loop 0 outopen 0 {-beta}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 200 100 1g
meas ac crossover_hz when vdb(loop)=0
meas ac phase_rad find vp(loop) at=crossover_hz
let pm_deg = 180 + phase_rad * 180 / pi
print pm_deg
tran 0.5n 6u 0 1n
wrdata ring_known.txt v(out)
.endc
.end

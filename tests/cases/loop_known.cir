Two-stage loop with Miller compensation, known answer for the Tian return ratio
* g1 is the error amplifier with its output impedance on the driving side of the probe,
* g2 the pass device with gate load, Miller branch and output load on the other side
g1 0 drive fb 0 150u
rdrive drive 0 5meg
cdrive drive 0 0.1p

* PROBE
vprobe drive gate dc 0 ac 0
iprobe 0 drive dc 0 ac 0

* PASS STAGE
rgate gate 0 2meg
cgate gate 0 1p
rmiller gate miller 1k
cmiller miller out 3p
g2 out 0 gate 0 4m
rout out 0 700
cout out 0 200p

* FEEDBACK DIVIDER
rtop out fb 100k
rbottom fb 0 100k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vprobe acmag=1
ac dec 50 1 1g
wrdata known_voltage.txt v(drive) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1 1g
wrdata known_current.txt v(drive) i(vprobe)
.endc
.end

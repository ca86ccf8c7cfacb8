Linear dual regulator with a known supply gain, cut as the model bench cuts the macro
.param lcut = 1n
.param ccut = 1e-18

.subckt linear VDD VOUT VREF
* MAIN LOOP
emain om 0 VREF X_CUT 1000
rmain om VOUT 1k
rload VOUT 0 700
cload VOUT 0 100p
csupplymain VDD VOUT 5p

* AUXILIARY LOOP
eaux oa 0 X_CUT FBA_CUT 1000
raux oa VA 10k
rloadaux VA 0 7k
cloadaux VA 0 10p
csupplyaux VDD VA 0.5p

* NETWORK
routx VOUT X 90k
rvax VA X 90k
rxgnd X 0 60k
rvafba VA FBA 90k
rfbagnd FBA 0 120k
cx X 0 50f
cfba FBA 0 30f

* INPUT ADMITTANCE
cgatex X_CUT VDD 10f
cgroundx X_CUT 0 20f
cgatefba FBA_CUT VDD 5f
cpair X_CUT FBA_CUT 3f

* CUTS
lcutx X X_CUT {lcut}
ccutx X_CUT X_CUT_DRIVE {ccut}
vcutx X_CUT_DRIVE 0 dc 0 ac 0
inetx 0 X dc 0 ac 0
lcutfba FBA FBA_CUT {lcut}
ccutfba FBA_CUT FBA_CUT_DRIVE {ccut}
vcutfba FBA_CUT_DRIVE 0 dc 0 ac 0
inetfba 0 FBA dc 0 ac 0
.ends linear

vdd vdd 0 dc 1.8 ac 0
vref vref 0 dc 0.8
xdut vdd vout vref linear

.control
set wr_singlescale
set wr_vecnames
alter vdd acmag=1
ac dec 10 1 100k
wrdata closed.txt v(vout) v(xdut.va)
alter vdd acmag=0
alterparam lcut = 1e9
alterparam ccut = 1
reset
alter v.xdut.vcutx acmag=1
ac dec 10 1 100k
wrdata linear_0_ux.txt v(vout) v(xdut.va) v(xdut.x) v(xdut.fba) v(xdut.x_cut) v(xdut.fba_cut) i(v.xdut.vcutx) i(v.xdut.vcutfba)
alter v.xdut.vcutx acmag=0
alter v.xdut.vcutfba acmag=1
ac dec 10 1 100k
wrdata linear_0_uf.txt v(vout) v(xdut.va) v(xdut.x) v(xdut.fba) v(xdut.x_cut) v(xdut.fba_cut) i(v.xdut.vcutx) i(v.xdut.vcutfba)
alter v.xdut.vcutfba acmag=0
alter vdd acmag=1
ac dec 10 1 100k
wrdata linear_0_vdd.txt v(vout) v(xdut.va) v(xdut.x) v(xdut.fba) v(xdut.x_cut) v(xdut.fba_cut) i(v.xdut.vcutx) i(v.xdut.vcutfba)
alter vdd acmag=0
alter i.xdut.inetx acmag=1e-6
ac dec 10 1 100k
wrdata linear_0_jx.txt v(vout) v(xdut.va) v(xdut.x) v(xdut.fba) v(xdut.x_cut) v(xdut.fba_cut) i(v.xdut.vcutx) i(v.xdut.vcutfba)
alter i.xdut.inetx acmag=0
alter i.xdut.inetfba acmag=1e-6
ac dec 10 1 100k
wrdata linear_0_jf.txt v(vout) v(xdut.va) v(xdut.x) v(xdut.fba) v(xdut.x_cut) v(xdut.fba_cut) i(v.xdut.vcutx) i(v.xdut.vcutfba)
.endc
.end

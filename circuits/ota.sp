* Lyntrim error amplifier
.subckt ota VDD VSS INP INN OUT NB NC PC NL SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 DSEL0 DSEL1 DSEL2 DSEL3 DSEL4 DSEL5 DSEL6
+ DSEL7 DSEL8 DSEL9 DSEL10 DSEL11 DSEL12 DSEL13 DSEL14 DSEL15

* INPUT PAIR
* weak inversion at 5 uA each for the highest gm/Id; 20 um2 gives 1.2 mV of threshold spread a device
xinp dp INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinn dn INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* LOAD-TRACKING TAIL
* NL carries a copy of the main pass current less the minimum-load sink, so this device
* adds tail current in proportion to the front end's load, alike in both amplifiers.
* It raises gm, and so the loop gain at 100 kHz, at full load, where the output pole
* sits at 26 to 33 MHz, and leaves the zero-load crossover where it was.
xtailload TAIL NL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TAIL ARRAY
* Sixteen candidates, each the full 10 uA tail, one switched in by SEL. A tail error
* moves both branches alike, so a code changes gm and the supply gain but not the offset.
* 16 um2 each gives about 1% current spread, the candidate spread the trim needs.
xtail0 t0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch0 TAIL SEL0 t0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1 t1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch1 TAIL SEL1 t1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 t2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch2 TAIL SEL2 t2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 t3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch3 TAIL SEL3 t3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 t4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch4 TAIL SEL4 t4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail5 t5 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch5 TAIL SEL5 t5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail6 t6 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch6 TAIL SEL6 t6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail7 t7 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch7 TAIL SEL7 t7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail8 t8 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch8 TAIL SEL8 t8 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail9 t9 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch9 TAIL SEL9 t9 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail10 t10 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch10 TAIL SEL10 t10 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail11 t11 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch11 TAIL SEL11 t11 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail12 t12 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch12 TAIL SEL12 t12 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail13 t13 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch13 TAIL SEL13 t13 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail14 t14 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch14 TAIL SEL14 t14 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail15 t15 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch15 TAIL SEL15 t15 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS LOADS
* LVT so that the diode nodes leave the input pair 0.2 V or more at 1.70 V and -40 C.
* 16 um2 because their threshold spread dominated the offset at 4/1 um.
xloadp dp dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xloadn dn dn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS OUTPUT BRANCH
* mirror ratio 2 in two unit devices, so gm of the OTA is twice that of the pair
xsrc1 sp dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsrc2 sp dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsrccas OUT PC sp VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS TO NMOS TURN
xturn1 sn dn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xturn2 sn dn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* DC ARRAY
* Sixteen candidates for the turn cascode, one switched in by DSEL. The cascode's Vsg sets
* the turn devices' Vsd, and with it the output conductance towards VDD that sets the DC
* supply gain. The widths were graded from schematic operating points for steps near
* 120 uV/V at the rail at 27 C about candidate 8, the one the main OTA holds. The trim bench
* reads up to 144 uV/V with no mismatch, and each candidate's own threshold spread is as
* large as a step. A cascode moves no DC current, so a code shifts VOUT by a few mV only.
xdccas0 dc0 PC sn VDD sky130_fd_pr__pfet_01v8_lvt w=7.87 l=0.5 ad=2.28 as=2.28 pd=16.32 ps=16.32
xdcswitch0 md DSEL0 dc0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdccas1 dc1 PC sn VDD sky130_fd_pr__pfet_01v8_lvt w=8.17 l=0.5 ad=2.37 as=2.37 pd=16.92 ps=16.92
xdcswitch1 md DSEL1 dc1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdccas2 dc2 PC sn VDD sky130_fd_pr__pfet_01v8_lvt w=8.57 l=0.5 ad=2.49 as=2.49 pd=17.72 ps=17.72
xdcswitch2 md DSEL2 dc2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdccas3 dc3 PC sn VDD sky130_fd_pr__pfet_01v8_lvt w=8.98 l=0.5 ad=2.6 as=2.6 pd=18.54 ps=18.54
xdcswitch3 md DSEL3 dc3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdccas4 dc4 PC sn VDD sky130_fd_pr__pfet_01v8_lvt w=9.41 l=0.5 ad=2.73 as=2.73 pd=19.4 ps=19.4
xdcswitch4 md DSEL4 dc4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdccas5 dc5 PC sn VDD sky130_fd_pr__pfet_01v8_lvt w=9.87 l=0.5 ad=2.86 as=2.86 pd=20.32 ps=20.32
xdcswitch5 md DSEL5 dc5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdccas6 dc6 PC sn VDD sky130_fd_pr__pfet_01v8_lvt w=10.49 l=0.5 ad=3.04 as=3.04 pd=21.56 ps=21.56
xdcswitch6 md DSEL6 dc6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdccas7 dc7 PC sn VDD sky130_fd_pr__pfet_01v8_lvt w=11.22 l=0.5 ad=3.25 as=3.25 pd=23.02 ps=23.02
xdcswitch7 md DSEL7 dc7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdccas8 dc8 PC sn VDD sky130_fd_pr__pfet_01v8_lvt w=12.0 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdcswitch8 md DSEL8 dc8 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdccas9 dc9 PC sn VDD sky130_fd_pr__pfet_01v8_lvt w=13.11 l=0.5 ad=3.8 as=3.8 pd=26.8 ps=26.8
xdcswitch9 md DSEL9 dc9 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdccas10 dc10 PC sn VDD sky130_fd_pr__pfet_01v8_lvt w=14.41 l=0.5 ad=4.18 as=4.18 pd=29.4 ps=29.4
xdcswitch10 md DSEL10 dc10 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdccas11 dc11 PC sn VDD sky130_fd_pr__pfet_01v8_lvt w=16.11 l=0.5 ad=4.67 as=4.67 pd=32.8 ps=32.8
xdcswitch11 md DSEL11 dc11 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdccas12 dc12 PC sn VDD sky130_fd_pr__pfet_01v8_lvt w=18.6 l=0.5 ad=5.39 as=5.39 pd=37.78 ps=37.78
xdcswitch12 md DSEL12 dc12 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdccas13 dc13 PC sn VDD sky130_fd_pr__pfet_01v8_lvt w=21.94 l=0.5 ad=6.36 as=6.36 pd=44.46 ps=44.46
xdcswitch13 md DSEL13 dc13 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdccas14 dc14 PC sn VDD sky130_fd_pr__pfet_01v8_lvt w=27.45 l=0.5 ad=7.96 as=7.96 pd=55.48 ps=55.48
xdcswitch14 md DSEL14 dc14 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdccas15 dc15 PC sn VDD sky130_fd_pr__pfet_01v8_lvt w=37.34 l=0.5 ad=10.83 as=10.83 pd=75.26 ps=75.26
xdcswitch15 md DSEL15 dc15 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS MIRROR
* wide-swing diode: the gate is taken above the cascode, so both mirror drains sit alike
xdiodecas md NC mc VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode mc md VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink ms md VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsinkcas OUT NC ms VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ota

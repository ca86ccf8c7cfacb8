* Lyntrim error amplifier
.subckt ota VDD VSS INP INN OUT NB NC PC PB NL SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ DSEL0 DSEL1 DSEL2 DSEL3 DSEL4 DSEL5 DSEL6 DSEL7 DSEL8 DSEL9 DSEL10 DSEL11 DSEL12 DSEL13 DSEL14 DSEL15
+ DSEL16 DSEL17 DSEL18 DSEL19 DSEL20 DSEL21 DSEL22 DSEL23 DSEL24 DSEL25 DSEL26 DSEL27 DSEL28 DSEL29 DSEL30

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
* The candidate lines, like the DC units below, are typed out by arrays.py.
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
* 24 um wide for a low saturation voltage: the mirrors below keep 50 mV of margin at
* ss_cold, full load and 1.65 V, where 16 um left them 15 mV.
xloadp dp dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadn dn dn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* PMOS OUTPUT BRANCH
* mirror ratio 2 in two unit devices, so gm of the OTA is twice that of the pair
xsrc1 sp dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrc2 sp dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* The cascode runs in weak inversion, so its saturation voltage stays near 0.1 V at ff_hot and
* zero load, where the pass gate leaves the whole stack only 0.39 V. 1 um long for the output
* resistance that sets one loop's DC supply gain: at 0.5 um the loop read -40 dB.
xsrccas OUT PC sp VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=1 nf=12 ad=27.84 as=27.84 pd=214 ps=214

* PMOS TO NMOS TURN
xturn1 sn dn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xturn2 sn dn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* TURN CASCODE
* wide, so its Vsg stays below that of the PC diode and the turn devices keep their headroom
xturncas md PC sn VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58

* DC ARRAY
* Each unit is a 110 nA PMOS source from VDD against an equal NMOS sink, switched onto the
* mirror diode. The two currents cancel at DC, so a unit adds almost no offset, while the
* source's current follows VDD through its output conductance and through PB. A unit therefore
* adds a fixed in-phase supply gain, about 60 uV/V at the rail at tt, and the array is monotonic
* whatever the mismatch. The main OTA holds code 16, the middle of the range.
* 1.2 um2 a source keeps the step spread near 12%. At 0.42 um wide the range about code 16
* reached only +642 uV/V in one ff_hot sample, against the 650 uV/V it must cover.
xdcsource0 u0 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink0 u0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch0 md DSEL0 u0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource1 u1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink1 u1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch1 md DSEL1 u1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource2 u2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink2 u2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch2 md DSEL2 u2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource3 u3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink3 u3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch3 md DSEL3 u3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource4 u4 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink4 u4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch4 md DSEL4 u4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource5 u5 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink5 u5 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch5 md DSEL5 u5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource6 u6 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink6 u6 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch6 md DSEL6 u6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource7 u7 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink7 u7 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch7 md DSEL7 u7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource8 u8 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink8 u8 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch8 md DSEL8 u8 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource9 u9 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink9 u9 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch9 md DSEL9 u9 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource10 u10 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink10 u10 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch10 md DSEL10 u10 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource11 u11 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink11 u11 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch11 md DSEL11 u11 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource12 u12 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink12 u12 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch12 md DSEL12 u12 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource13 u13 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink13 u13 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch13 md DSEL13 u13 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource14 u14 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink14 u14 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch14 md DSEL14 u14 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource15 u15 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink15 u15 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch15 md DSEL15 u15 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource16 u16 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink16 u16 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch16 md DSEL16 u16 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource17 u17 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink17 u17 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch17 md DSEL17 u17 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource18 u18 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink18 u18 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch18 md DSEL18 u18 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource19 u19 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink19 u19 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch19 md DSEL19 u19 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource20 u20 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink20 u20 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch20 md DSEL20 u20 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource21 u21 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink21 u21 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch21 md DSEL21 u21 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource22 u22 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink22 u22 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch22 md DSEL22 u22 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource23 u23 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink23 u23 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch23 md DSEL23 u23 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource24 u24 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink24 u24 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch24 md DSEL24 u24 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource25 u25 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink25 u25 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch25 md DSEL25 u25 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource26 u26 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink26 u26 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch26 md DSEL26 u26 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource27 u27 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink27 u27 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch27 md DSEL27 u27 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource28 u28 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink28 u28 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch28 md DSEL28 u28 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource29 u29 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink29 u29 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch29 md DSEL29 u29 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcsource30 u30 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.47 l=2.6 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcsink30 u30 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=10.4 ad=0.14 as=0.14 pd=1.52 ps=1.52
xdcswitch30 md DSEL30 u30 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS MIRROR
* wide-swing diode: the gate is taken above the cascode, so both mirror drains sit alike
xdiodecas md NC mc VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode mc md VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink ms md VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsinkcas OUT NC ms VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ota

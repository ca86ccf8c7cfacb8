* Lyntrim core: both error amplifiers and their gate guards
.include "ota.sp"

.subckt core VDD VSS VREF X FBA GM GA VA NB NC PC PB NL SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6
+ SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ DSEL0 DSEL1 DSEL2 DSEL3 DSEL4 DSEL5 DSEL6 DSEL7 DSEL8 DSEL9 DSEL10 DSEL11 DSEL12 DSEL13 DSEL14 DSEL15
+ DSEL16 DSEL17 DSEL18 DSEL19 DSEL20 DSEL21 DSEL22 DSEL23 DSEL24 DSEL25 DSEL26 DSEL27 DSEL28 DSEL29 DSEL30

* MAIN OTA
* tail held at code 0 and DC array at code 16, the settings the trimmed amplifier is matched against
xotam VDD VSS X VREF GM NB NC PC PB NL VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS ota

* AUXILIARY OTA
xotaa VDD VSS FBA X GA NB NC PC PB NL SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10
+ SEL11 SEL12 SEL13 SEL14 SEL15
+ DSEL0 DSEL1 DSEL2 DSEL3 DSEL4 DSEL5 DSEL6 DSEL7 DSEL8 DSEL9 DSEL10 DSEL11 DSEL12 DSEL13 DSEL14 DSEL15
+ DSEL16 DSEL17 DSEL18 DSEL19 DSEL20 DSEL21 DSEL22 DSEL23 DSEL24 DSEL25 DSEL26 DSEL27 DSEL28 DSEL29 DSEL30 ota

* BIAS SENSE
* A 2.5 uA copy of the tail bias beats the long, weak pull-up, so biasok rises only
* once IBIAS is really flowing.
xsense biaslow NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsenseload biaslow VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsenseinvp biasok biaslow VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsenseinvn biasok biaslow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* GATE PULL-UPS
* identical on both gates, so they hold both pass devices off until the bias is up
xpullupm GM biasok VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpullupa GA biasok VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* START-UP DETECTOR
* valow stays high until VA lifts the long NMOS above its weak load, near 0.85 V.
* At 16 um it let go nearer 1.0 V with less overshoot, but its higher low level left
* the start-up NMOS leaking from GA alone, which cost 6 dB of DC supply gain at ff_hot.
xvasense valow VA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvaload valow VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* START-UP PULL-DOWN
* While VA is low and the bias is up, GA is pulled down so the auxiliary loop starts even
* when its inputs sit below the LVT threshold. The twin on GM is held off and only
* matches the load on GM.
xstarta GA valow pda VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartenablea pda biasok VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartm GM VSS pdm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartenablem pdm VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends core

* Lyntrim regulator macro
.subckt lyntrim VDD VSS VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 DCTRIM0 DCTRIM1 DCTRIM2
+ DCTRIM3 DCTRIM4

* CONTROL
xcore VDD VSS VREF X FBA GM GA VA NB NC PC PB NL SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8
+ SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ DSEL0 DSEL1 DSEL2 DSEL3 DSEL4 DSEL5 DSEL6 DSEL7 DSEL8 DSEL9 DSEL10 DSEL11 DSEL12 DSEL13 DSEL14 DSEL15
+ DSEL16 DSEL17 DSEL18 DSEL19 DSEL20 DSEL21 DSEL22 DSEL23 DSEL24 DSEL25 DSEL26 DSEL27 DSEL28 DSEL29 DSEL30 core
xbias VDD VSS IBIAS NB NC PC PB VOUT VA NLS NL bias
xdecoder VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 DCTRIM0 DCTRIM1 DCTRIM2 DCTRIM3 DCTRIM4 SEL0 SEL1 SEL2
+ SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ DSEL0 DSEL1 DSEL2 DSEL3 DSEL4 DSEL5 DSEL6 DSEL7 DSEL8 DSEL9 DSEL10 DSEL11 DSEL12 DSEL13 DSEL14 DSEL15
+ DSEL16 DSEL17 DSEL18 DSEL19 DSEL20 DSEL21 DSEL22 DSEL23 DSEL24 DSEL25 DSEL26 DSEL27 DSEL28 DSEL29 DSEL30 decoder

* MAIN PASS DEVICE
* Ten units of 36/0.15 um. 360 um keeps the device saturated, with more than 50 mV to
* spare, at 2.2 mA, 1.70 V and -40 C.
xpassm0 VOUT GM VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=5.2 as=5.2 pd=37.2 ps=37.2
xpassm1 VOUT GM VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=5.2 as=5.2 pd=37.2 ps=37.2
xpassm2 VOUT GM VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=5.2 as=5.2 pd=37.2 ps=37.2
xpassm3 VOUT GM VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=5.2 as=5.2 pd=37.2 ps=37.2
xpassm4 VOUT GM VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=5.2 as=5.2 pd=37.2 ps=37.2
xpassm5 VOUT GM VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=5.2 as=5.2 pd=37.2 ps=37.2
xpassm6 VOUT GM VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=5.2 as=5.2 pd=37.2 ps=37.2
xpassm7 VOUT GM VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=5.2 as=5.2 pd=37.2 ps=37.2
xpassm8 VOUT GM VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=5.2 as=5.2 pd=37.2 ps=37.2
xpassm9 VOUT GM VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=5.2 as=5.2 pd=37.2 ps=37.2

* PASS CURRENT SENSE
* One fortieth of a unit on GM feeds NLS with a current that follows the main pass current.
* Its twin on GA gives GA the same gate load, and its current joins the auxiliary output.
xsensem NLS GM VDD VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38
xsensea VA GA VDD VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38

* AUXILIARY PASS DEVICE
xpassa VA GA VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=5.2 as=5.2 pd=37.2 ps=37.2

* GATE EQUALISER
* GA gets the gate capacitance that the nine extra main units put on GM. A 36 um unit
* shows about 30 fF to its source and bulk and 2 fF to its drain at full load. Each
* 29 um MOS capacitor matches the first part, and the MIM the nine drain parts.
xequal0 VDD GA VDD VDD sky130_fd_pr__pfet_01v8 w=29 l=0.15 ad=4.2 as=4.2 pd=30.2 ps=30.2
xequal1 VDD GA VDD VDD sky130_fd_pr__pfet_01v8 w=29 l=0.15 ad=4.2 as=4.2 pd=30.2 ps=30.2
xequal2 VDD GA VDD VDD sky130_fd_pr__pfet_01v8 w=29 l=0.15 ad=4.2 as=4.2 pd=30.2 ps=30.2
xequal3 VDD GA VDD VDD sky130_fd_pr__pfet_01v8 w=29 l=0.15 ad=4.2 as=4.2 pd=30.2 ps=30.2
xequal4 VDD GA VDD VDD sky130_fd_pr__pfet_01v8 w=29 l=0.15 ad=4.2 as=4.2 pd=30.2 ps=30.2
xequal5 VDD GA VDD VDD sky130_fd_pr__pfet_01v8 w=29 l=0.15 ad=4.2 as=4.2 pd=30.2 ps=30.2
xequal6 VDD GA VDD VDD sky130_fd_pr__pfet_01v8 w=29 l=0.15 ad=4.2 as=4.2 pd=30.2 ps=30.2
xequal7 VDD GA VDD VDD sky130_fd_pr__pfet_01v8 w=29 l=0.15 ad=4.2 as=4.2 pd=30.2 ps=30.2
xequal8 VDD GA VDD VDD sky130_fd_pr__pfet_01v8 w=29 l=0.15 ad=4.2 as=4.2 pd=30.2 ps=30.2
xequaldrain GA VA sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* MILLER COMPENSATION
* 4.0 pF and 6.5 kohm. The loop gain at 100 kHz goes as gm/C_M, and at full load the tails
* nearly double gm. The gain margin goes as 1/(gm R_M), because above the Miller zero the gate
* sees R_M, and the zero-load margin needs R_M C_M for lead at the hot, low-capacitance
* crossings. At 3.5 pF and 7.7 kohm the full-load gain margin was 10.7 dB but the zero-load
* margin at ss, 125 C, low capacitance was 45.3 deg after extraction, and a step there rang.
* An LVT NMOS with its gate on VDD shunts each R_M by the pass device's Vsg. It conducts
* at full load and at the cold corners, where gm is highest, and hardly at zero load, where
* phase lead is needed. Without it the gain margin at ff, -40 C, res high and 2 mA was 4 dB.
* GA always carries full-load density, so its shunt is always on, and the two Miller
* networks differ only at light main load. At 1 um long the shunt still conducted at zero
* load at ss_cold, where a 20 uA step rang (ratio 0.253 against 0.233); 2 um gives 0.215 and
* keeps 10.7 dB of gain margin at ff, -40 C, res high, IBIAS 12 uA and 2 mA.
xrmillerm GM millerm VSS sky130_fd_pr__res_high_po w=1.41 l=27
xmillernm GM VDD millerm VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmillerm millerm VOUT sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=8
xrmillera GA millera VSS sky130_fd_pr__res_high_po w=1.41 l=27
xmillerna GA VDD millera VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmillera millera VA sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=8

* FEEDBACK NETWORK
* Every resistor is one 30 kohm unit of narrow res_high_po. X = 2/7 (VOUT + VA) from
* 3, 3 and 2 units, and FBA = 4/7 VA from 3 and 4 units.
xroutx0 VOUT outx1 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
xroutx1 outx1 outx2 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
xroutx2 outx2 X VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
xrvax0 VA vax1 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
xrvax1 vax1 vax2 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
xrvax2 vax2 X VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
xrxgnd0 X xgnd1 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
xrxgnd1 xgnd1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
xrvafba0 VA vafba1 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
xrvafba1 vafba1 vafba2 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
xrvafba2 vafba2 FBA VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
xrfbagnd0 FBA fbagnd1 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
xrfbagnd1 fbagnd1 fbagnd2 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
xrfbagnd2 fbagnd2 fbagnd3 VSS sky130_fd_pr__res_high_po w=0.69 l=62.6
xrfbagnd3 fbagnd3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=62.6

* AUXILIARY LOAD
* one tenth of the front end, 7 kohm and 10 pF
xload VA VSS VSS sky130_fd_pr__res_high_po w=1.41 l=29.16
xcaux VA VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=20

* OUTPUT CAPACITOR
xcout VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=200

* WIRE LOADS
* estimates for the runs from the core to the pass devices
cwiregm GM VSS 60f
cwirega GA VSS 60f
.ends lyntrim

* Lyntrim bias tree
.subckt bias VDD VSS IBIAS NB NC PC ISM ISA NL

* INPUT DIODE
* same device as one OTA tail candidate, so each tail copies IBIAS 1:1
xin IBIAS NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NB FILTER
* The gate is fed from the drain through one network unit. With the MOS capacitor the
* pole sits near 7 MHz, which keeps source noise and supply steps out of every tail.
xfilter IBIAS NB VSS sky130_fd_pr__res_high_po w=0.35 l=31.3
xfiltercap VSS NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS CASCODE BIAS
xpcleg PC NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcdiode PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NMOS CASCODE BIAS
xpbleg pb NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbdiode pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncsrc NC pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncdiode NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* MINIMUM-LOAD SINKS
* Sized together with the auxiliary load so that both pass devices carry 10:1 at full
* load, network currents included: I_M = 26.2 IBIAS, I_A = 1.33 IBIAS. I_M sets the output
* pole at zero load, and 262 uA keeps the main loop 45 deg or more there.
xsinkm ISM NB VSS VSS sky130_fd_pr__nfet_01v8 w=196 l=2 nf=12 ad=28.4 as=28.4 pd=218 ps=218
xsinka ISA NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LOAD-TRACKING TAIL BIAS
* The sense unit runs at a higher Vsd than the pass units, so it carries about 4.4 uA at zero
* load and 14.5 uA at 2 mA (tt), not the 1/400 its width gives. The sink takes out a little
* more than the zero-load part, so the load-tracking tails carry nothing at zero load, where
* the first cut's 2 uA cost 2 deg of zero-load margin and 10 uA of quiescent current. The
* diode then gives each OTA about 10 uA more tail at full load.
xloadsub NL NB VSS VSS sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.07 as=1.07 pd=7.98 ps=7.98
xloaddiode NL NL VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
.ends bias

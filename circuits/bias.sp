* Lyntrim bias tree
.subckt bias VDD VSS IBIAS NB NC PC PB ISM ISA NLS NL

* INPUT DIODE
* same device as one OTA tail candidate, so each tail copies IBIAS 1:1
xin IBIAS NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NB FILTER
* The gate is fed from the drain through one network unit. With the MOS capacitor the
* pole sits near 7 MHz, which keeps source noise and supply steps out of every tail.
xfilter IBIAS NB VSS sky130_fd_pr__res_high_po w=0.35 l=31.3
xfiltercap VSS NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS CASCODE BIAS
* A replica of the output stack: the resistor stands for the mirror devices' Vsd, about 0.22 V
* at 2.5 uA, and the diode for the cascode at its density. At ff_hot and zero load the pass gate
* leaves the stack 0.39 V, and the single 0.42/1.2 um diode put PC 0.71 V below VDD, which left
* the output cascode in triode. The resistor's spread over the corners follows the mirrors'
* saturation voltage closely enough for both ends.
xpcleg PC NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcres VDD pcs VSS sky130_fd_pr__res_high_po w=0.69 l=190
xpcdiode PC PC pcs VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS CASCODE BIAS
* PB also gates the DC array's unit sources
xpbleg PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbdiode PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncsrc NC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
xloadsub NLS NB VSS VSS sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.07 as=1.07 pd=7.98 ps=7.98
xloaddiode NLS NLS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58

* NL FILTER
* The sense current carries the main gate's AC as well as the load. Fed to both tails, it turned
* a small imbalance of each OTA into a supply-gain mismatch of the two loops (5.9% at 100 kHz).
* The tails therefore see NLS through a pole near 1 kHz, well below the tester's 10 kHz. The
* series device is held in weak inversion by a diode of 760 times its W/L at 50 nA, so it
* acts as more than 100 Mohm that tracks the diode's temperature. A large step turns it fully on,
* so the tails still follow a load step within a few microseconds.
xfiltsrc nlg PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfiltdiode nlg nlg NLS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfiltres NLS nlg NL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfiltcap VSS NL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bias

.subckt decoder VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15

* INPUT BUFFERS
xbuffer0 TRIM0 VSS VSS VDD VDD bit0 sky130_fd_sc_hd__buf_1
xbuffer1 TRIM1 VSS VSS VDD VDD bit1 sky130_fd_sc_hd__buf_1
xbuffer2 TRIM2 VSS VSS VDD VDD bit2 sky130_fd_sc_hd__buf_1
xbuffer3 TRIM3 VSS VSS VDD VDD bit3 sky130_fd_sc_hd__buf_1

* ONE BIT SET
xselect1 bit1 bit2 bit3 bit0 VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__nor4b_1
xselect2 bit0 bit2 bit3 bit1 VSS VSS VDD VDD SEL2 sky130_fd_sc_hd__nor4b_1
xselect4 bit0 bit1 bit3 bit2 VSS VSS VDD VDD SEL4 sky130_fd_sc_hd__nor4b_1
xselect8 bit0 bit1 bit2 bit3 VSS VSS VDD VDD SEL8 sky130_fd_sc_hd__nor4b_1

* TWO BITS SET
xselect3 bit2 bit3 bit0 bit1 VSS VSS VDD VDD SEL3 sky130_fd_sc_hd__and4bb_1
xselect5 bit1 bit3 bit0 bit2 VSS VSS VDD VDD SEL5 sky130_fd_sc_hd__and4bb_1
xselect6 bit0 bit3 bit1 bit2 VSS VSS VDD VDD SEL6 sky130_fd_sc_hd__and4bb_1
xselect9 bit1 bit2 bit0 bit3 VSS VSS VDD VDD SEL9 sky130_fd_sc_hd__and4bb_1
xselect10 bit0 bit2 bit1 bit3 VSS VSS VDD VDD SEL10 sky130_fd_sc_hd__and4bb_1
xselect12 bit0 bit1 bit2 bit3 VSS VSS VDD VDD SEL12 sky130_fd_sc_hd__and4bb_1

* THREE BITS SET
xselect7 bit3 bit0 bit1 bit2 VSS VSS VDD VDD SEL7 sky130_fd_sc_hd__and4b_1
xselect11 bit2 bit0 bit1 bit3 VSS VSS VDD VDD SEL11 sky130_fd_sc_hd__and4b_1
xselect13 bit1 bit0 bit2 bit3 VSS VSS VDD VDD SEL13 sky130_fd_sc_hd__and4b_1
xselect14 bit0 bit1 bit2 bit3 VSS VSS VDD VDD SEL14 sky130_fd_sc_hd__and4b_1

* ALL BITS SET
xselect15 bit0 bit1 bit2 bit3 VSS VSS VDD VDD SEL15 sky130_fd_sc_hd__and4_1

* CODE ZERO
* SEL0 is the NOR of SEL1 to SEL15, not a decode of code 0. Any input state
* that leaves the other selects low then still gives the auxiliary OTA a tail.
xany1 SEL1 SEL2 SEL3 SEL4 VSS VSS VDD VDD any1 sky130_fd_sc_hd__or4_1
xany2 SEL5 SEL6 SEL7 SEL8 VSS VSS VDD VDD any2 sky130_fd_sc_hd__or4_1
xany3 SEL9 SEL10 SEL11 SEL12 VSS VSS VDD VDD any3 sky130_fd_sc_hd__or4_1
xany4 SEL13 SEL14 SEL15 VSS VSS VDD VDD any4 sky130_fd_sc_hd__or3_1
xselect0 any1 any2 any3 any4 VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__nor4_1

.ends decoder

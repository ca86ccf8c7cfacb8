# The decoder is combinational and both codes are static after test. A virtual clock with
# input and output delays gives every code bit to select path a slack (design review R19):
# the 10 ns period, with 3 ns taken on each side, leaves the decoder 4 ns.
current_design decoder

set period 10.0
set io_delay 3.0
create_clock -name vclk -period $period

set_input_delay $io_delay -clock vclk [get_ports {TRIM[*] DCTRIM[*]}]
set_output_delay $io_delay -clock vclk [get_ports {SEL[*] DSEL[*]}]

# Both codes come from the chip's trim register. SEL drives the gate of a 2/0.15 um tail
# switch in the auxiliary OTA, and DSEL that of a 1/0.15 um DC unit switch. Each output
# takes 20 fF for the gate and its wire until the OTA is drawn.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {TRIM[*] DCTRIM[*]}]
set_load 0.020 [get_ports {SEL[*] DSEL[*]}]

# 5% on-chip variation on cell and net delays, at both library corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

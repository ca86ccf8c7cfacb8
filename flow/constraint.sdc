# The decoder is combinational and both codes are static after test. A virtual clock with
# input and output delays gives every TRIM to SEL and DCTRIM to DSEL path a slack (design
# review R19): the 10 ns period, with 3 ns taken on each side, leaves the decoder 4 ns.
current_design decoder

set period 10.0
set io_delay 3.0
create_clock -name vclk -period $period

set_input_delay $io_delay -clock vclk [get_ports {TRIM[*] DCTRIM[*]}]
set_output_delay $io_delay -clock vclk [get_ports {SEL[*] DSEL[*]}]

# Both codes come from the chip's trim register. SEL drives the gates of the tail switches
# (2/0.15 um) in the auxiliary OTA and the wire to them, taken as 20 fF, and DSEL is given
# the same load until the DC array is drawn.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {TRIM[*] DCTRIM[*]}]
set_load 0.020 [get_ports {SEL[*] DSEL[*]}]

# 5% on-chip variation on cell and net delays, at both library corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

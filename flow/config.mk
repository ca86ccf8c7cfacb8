# Lyntrim trim decoder through the kit's stock OpenROAD-flow-scripts, platform sky130hd.
# flow/run.py passes FLOW_DIR (this folder) and runs the flow in build/decoder.
export DESIGN_NAME = decoder
export DESIGN_NICKNAME = decoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/decoder.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# SEL0 is the NOR of SEL[15:1] (design review R14): keep the module as a level of hierarchy
# through synthesis, so that ABC cannot rebuild it as a decode of TRIM
export SYNTH_KEEP_MODULES = decoder_none

# A 4 to 16 decoder and a 5 to 31 thermometer decoder are a few dozen cells, so the die is
# small and sparsely filled. The platform's met4 and met5 straps have a pitch near 27 um, so
# the core is wider than two pitches.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6
export PLACE_DENSITY = 0.35

# Repair both library corners (signoff help closing), hold with some margin
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Port buffers: plain buffers (the resizer's own pick was a delay cell, clkdlybuf4s15_1,
# which took 1.5 ns of the budget)
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

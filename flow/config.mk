export DESIGN_NAME = lpf_ctrl
export DESIGN_NICKNAME = lpf_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(LPF_ROOT)/rtl/lpf_ctrl.sv
export SDC_FILE = $(LPF_ROOT)/flow/lpf_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# rtl/lpf_ctrl.sv gates its count's clock through the flow's OPENROAD_CLKGATE,
# which this define maps to the kit's sky130_fd_sc_hd__dlclkp_1.
export VERILOG_DEFINES = -D OPENROAD_CLKGATE

# Area mapping keeps the transistor count down for the filter's testbenches,
# which simulate this netlist. At 50 ns the clock leaves plenty of slack.
export ABC_AREA = 1

# SMALL GATES
# The filter's testbenches simulate every transistor of this block, so logic
# gates stay at drive 1: at 50 ns the clock leaves plenty of slack. Buffers
# and clock buffers keep every size, for the switch gates and the clock tree.
# The resizer still gives the flop behind SEL_HI drive 2.
SMALL_ONLY = a o nand nor x inv ha fa maj3 mux df
export DONT_USE_CELLS += $(foreach kind,$(SMALL_ONLY),$(foreach drive,2 4 6 8 12 16,sky130_fd_sc_hd__$(kind)*_$(drive)))

# CLOCK TREE
# Only the gated clock gets a tree, of drive-2 buffers. CLK's own driver
# serves the five flops and the clock gate that run at 20 MHz for ever, since
# a buffer there would draw its current whether READY is high or not. The tree
# needs no dummy loads or latency-matching buffers at a 50 ns period.
export CTS_ARGS = -buf_list sky130_fd_sc_hd__clkbuf_2 -clk_nets count_gate.GCK \
	-dont_use_dummy_load -no_insertion_delay -delay_buffer_derate 0 -repair_clock_nets

# TIMING CORNERS
# The logic runs from VDDIO, 1.62 to 1.98 V over 0 to 70 C. At 1.60 V the
# kit's cells are slower cold than hot, so ss at -40 C bounds the slow end.
# On the routed block ff at -40 C left less hold slack than ff at 100 C. The
# fast views stop at 1.95 V, and the kit's 1.76 V and 1.95 V views put the
# last 30 mV of VDDIO at about 2 % of delay, inside the 5 % early derate.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# RUN
export NUM_CORES = 2
export OR_SEED = 1
export POST_FINAL_REPORT_TCL = $(LPF_ROOT)/flow/corners.tcl

export DESIGN_NAME = lpf_ctrl
export DESIGN_NICKNAME = lpf_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(LPF_ROOT)/rtl/lpf_ctrl.sv
export SDC_FILE = $(LPF_ROOT)/flow/lpf_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Area mapping keeps the transistor count down for the filter's testbenches,
# which simulate this netlist. At 50 ns the clock leaves plenty of slack.
export ABC_AREA = 1

# SMALL GATES
# The filter's testbenches simulate every transistor of this block, so logic
# gates stay at drive 1: at 50 ns the clock leaves plenty of slack. Buffers
# and clock buffers keep every size, for the switch gates and the clock tree.
export DONT_USE_CELLS += \
    sky130_fd_sc_hd__a*_2 sky130_fd_sc_hd__a*_4 sky130_fd_sc_hd__a*_6 \
    sky130_fd_sc_hd__a*_8 sky130_fd_sc_hd__a*_12 sky130_fd_sc_hd__a*_16 \
    sky130_fd_sc_hd__o*_2 sky130_fd_sc_hd__o*_4 sky130_fd_sc_hd__o*_6 \
    sky130_fd_sc_hd__o*_8 sky130_fd_sc_hd__o*_12 sky130_fd_sc_hd__o*_16 \
    sky130_fd_sc_hd__nand*_2 sky130_fd_sc_hd__nand*_4 sky130_fd_sc_hd__nand*_6 \
    sky130_fd_sc_hd__nand*_8 sky130_fd_sc_hd__nand*_12 sky130_fd_sc_hd__nand*_16 \
    sky130_fd_sc_hd__nor*_2 sky130_fd_sc_hd__nor*_4 sky130_fd_sc_hd__nor*_6 \
    sky130_fd_sc_hd__nor*_8 sky130_fd_sc_hd__nor*_12 sky130_fd_sc_hd__nor*_16 \
    sky130_fd_sc_hd__x*_2 sky130_fd_sc_hd__x*_4 sky130_fd_sc_hd__x*_6 \
    sky130_fd_sc_hd__x*_8 sky130_fd_sc_hd__x*_12 sky130_fd_sc_hd__x*_16 \
    sky130_fd_sc_hd__inv*_2 sky130_fd_sc_hd__inv*_4 sky130_fd_sc_hd__inv*_6 \
    sky130_fd_sc_hd__inv*_8 sky130_fd_sc_hd__inv*_12 sky130_fd_sc_hd__inv*_16 \
    sky130_fd_sc_hd__ha*_2 sky130_fd_sc_hd__ha*_4 sky130_fd_sc_hd__ha*_6 \
    sky130_fd_sc_hd__ha*_8 sky130_fd_sc_hd__ha*_12 sky130_fd_sc_hd__ha*_16 \
    sky130_fd_sc_hd__fa*_2 sky130_fd_sc_hd__fa*_4 sky130_fd_sc_hd__fa*_6 \
    sky130_fd_sc_hd__fa*_8 sky130_fd_sc_hd__fa*_12 sky130_fd_sc_hd__fa*_16 \
    sky130_fd_sc_hd__maj3*_2 sky130_fd_sc_hd__maj3*_4 sky130_fd_sc_hd__maj3*_6 \
    sky130_fd_sc_hd__maj3*_8 sky130_fd_sc_hd__maj3*_12 sky130_fd_sc_hd__maj3*_16 \
    sky130_fd_sc_hd__mux*_2 sky130_fd_sc_hd__mux*_4 sky130_fd_sc_hd__mux*_6 \
    sky130_fd_sc_hd__mux*_8 sky130_fd_sc_hd__mux*_12 sky130_fd_sc_hd__mux*_16 \
    sky130_fd_sc_hd__df*_2 sky130_fd_sc_hd__df*_4 sky130_fd_sc_hd__df*_6 \
    sky130_fd_sc_hd__df*_8 sky130_fd_sc_hd__df*_12 sky130_fd_sc_hd__df*_16

# Twenty flops at 20 MHz need no more than a drive-2 clock buffer.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2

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

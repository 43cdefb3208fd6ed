# thetalin_serial on sky130hd

export DESIGN_NAME = thetalin_serial
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/thetalin_serial.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis
# The register stays powered in power-down, so its leakage at the leakage
# corner below sets the cell choice. Setup slack is over 7 ns at 50 MHz.
export DFF_MAP_FILE = $(PROJECT_ROOT)/flow/dff_map.v
export ADDER_MAP_FILE =

# Inversions are made with clkinvlp_2, which the Liberty gives under 1 nW of
# leakage against 7.6 nW for inv_1, so non-inverting gates and plain inverters
# are not used. Larger drives leak more and are left out as well, except nand
# and nor up to 4 for the frame check that loads seven flops.
LOGIC_CELLS_NOT_USED = and* or* xor* a*o_* o*a_* nand*b_* nor*b_* mux2_* mux4_* maj3_* \
    inv_* clkinv_* bufinv_* bufbuf_* buf_2 buf_4 buf_6 buf_8 buf_12 buf_16 \
    a*_2 a*_4 o*_2 o*_4 x*_2 x*_4 m*_2 m*_4 nand2_8 nor2_8
export DONT_USE_CELLS = $(addprefix sky130_fd_sc_hd__,$(LOGIC_CELLS_NOT_USED))

# Corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Leakage corner, read by the flow bench only
# Leakage is largest fast and hot, and the flow's own fast corner is cold.
LEAKAGE_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# Placement
# Port buffers are left out because they leak, and the flops and gates meet
# the output load of the SDC without them. Timing-driven global placement
# buffered the frame-check net with 7 ns of slack, so it is off.
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0

# Clock tree
# CTS_ARGS replaces all of the flow's own arguments, so the buffer (clkbuf_1,
# the smallest) is given here. sclk and sle are named as the only roots,
# otherwise CTS also builds a tree on the edge counter's enable, which sle
# reaches through logic. Latency balancing put five delay buffers on sle and
# timing closes without them or the dummy loads, so both are off.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_1 \
    -dont_use_dummy_load -no_insertion_delay -clk_nets {sclk sle}

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Two threads only, because the build machine is shared
export NUM_CORES = 2

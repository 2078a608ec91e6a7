# Trim search through the OpenROAD flow

FLOW_CFG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CATTAIL_ROOT := $(abspath $(FLOW_CFG_DIR)/..)

export DESIGN_NAME = cal_sar
export PLATFORM    = sky130hd

# The flow's work folders (logs, objects, reports, results) go to WORK_HOME: bench/flow.py sets
# it to its run folder; a run by hand lands in build/flow, which git ignores.
export WORK_HOME ?= $(CATTAIL_ROOT)/build/flow

# SystemVerilog through Yosys's slang front end, with the module's default parameters
export VERILOG_FILES      = $(CATTAIL_ROOT)/rtl/cal_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_CFG_DIR)/constraint.sdc

# Map adders with ABC, not the kit's full-adder cells: a fa_2 carry takes about 0.9 ns at the
# slow corner, so a 6-bit ripple alone would fill a 3.333 ns cycle.
export ADDER_MAP_FILE =

# ABC's delay target, in ps. Synthesis maps with the typical library, which is about 2.5 times
# faster than the slow corner the block must close at, so ABC aims at 1.5 ns.
export ABC_CLOCK_PERIOD_IN_PS = 1500

# Two Liberty corners of the kit at the ends of the project's corner table; synthesis maps with
# the platform's typical library (LIB_FILES), every timing step from placement on uses both.
#   slow: ss, -40 C, 1.60 V. The project's ss_cold (ss, -40 C, 1.62 V) is its slowest logic
#         corner; the kit has no 1.62 V library, and 1.60 V is the next below. At 1.6 V sky130
#         logic is slower cold than hot (a flop's clock-to-Q 8%, an inverter 24% slower than in
#         ss_100C_1v60), and this block has less setup slack here than at ss_100C_1v60.
#   fast: ff, -40 C, 1.95 V: the fastest flops of the kit's ff libraries, and less hold slack on
#         this block than ff_100C_1v95 (the project's ff_hot is ff, 105 C, 1.98 V; 1.95 V is the
#         kit's nearest supply).
PDK_LIB_DIR := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# A 40% utilisation leaves the router room and keeps the block small.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
# The ports sit on met2/met3 at the die edge; 5 um between die and core keeps them clear of the
# power grid's via stacks at the core edge (with the default 1 um, trim pins on met3 and a VDD
# stack fought the router's spacing rule for twenty iterations).
export CORE_MARGIN      = 5

# Two threads: the budget of the CI runner.
export NUM_CORES ?= 2

# Clock tree on gclk only. clk itself reaches three cells, the gate's enable flop, its latch and
# its AND (rtl/cal_sar.sv): given the whole clock, CTS balances the latch as if it were a
# register behind the gate and delays its clock by the gated tree's insertion delay, so the
# latch would release the enable after clk has risen at the AND (a clock-gating violation).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gclk

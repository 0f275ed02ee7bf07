# ORFS design configuration of the self-test sequencer (rtl/thule_seq.sv) on sky130hd.
# Read by $(FLOW_HOME)/Makefile through flow/Makefile, which sets WORK_HOME to a build folder.
# Reasons for each setting: docs/flow.md.

export DESIGN_NAME     = thule_seq
export DESIGN_NICKNAME = thule_seq
export PLATFORM        = sky130hd

FLOW_SRC := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT  := $(abspath $(FLOW_SRC)/..)

# SystemVerilog (typedef enum, always_ff, int unsigned parameters): the slang reader that is
# built into this Yosys.
export VERILOG_FILES      = $(PROJECT)/rtl/thule_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SRC)/thule_seq.sdc
# The same SDC once more after the clock tree (POST_CTS_TCL): SDC_FILE is unset by then.
export THULE_SDC          = $(FLOW_SRC)/thule_seq.sdc

# CLK is 1 MHz: give ABC the period in ps (the flow's own guess reads the SDC's ns as ps).
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# Two timing corners, both from the kit's Liberty of sky130_fd_sc_hd: slow at the lowest
# logic supply (1.60 V, under the reference's 1.62 V) and fast at 1.95 V. At 1.60 V the cells
# are slower cold than hot (temperature inversion: 408 of 414 cells, delay tables 10% longer
# on the geometric mean), so slow = ss, -40 C. At 1.95 V the flip-flops' clock-to-Q and the
# clock buffers are faster cold (dfrtp_1 6%, clkbuf_1 3%), which shortens every hold path,
# so fast = ff, -40 C (checked against ff, 100 C on the routed block: docs/flow.md).
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold a little past zero so that the routed parasitics do not take it negative.
export HOLD_SLACK_MARGIN = 0.1

# Timing repair after the clock tree in POST_CTS_TCL, with the SDC read again on the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SRC)/post_cts.tcl

# Worst slack of each corner on its own, after the final extraction (read by flow/report.py).
export POST_FINAL_REPORT_TCL  = $(FLOW_SRC)/corner_slack.tcl

# About 150 cells after synthesis (1630 um2): a core at 30% utilisation is some 72 um on a
# side (die 77.69 um), with room for repair buffers and for routing between the two power
# stripes of each upper layer.
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.45

# Two threads at most: the flow runs in CI beside the simulations.
export NUM_CORES = 2
# The only seed of the flow, fixed.
export OR_SEED   = 1

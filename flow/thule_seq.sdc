# Timing constraints of the self-test sequencer thule_seq (rtl/thule_seq.sv), in ns and pF.
# Read by the flow at synthesis (it carries the constraints on from step to step) and once
# more after the clock tree (flow/post_cts.tcl, with ::clock_tree_built set). Reasons:
# docs/flow.md.

# CLK: 1 MHz nominal from the transceiver; every wait of the self-test is a count of cycles.
set clk_period 1000
create_clock -name clk -period $clk_period [get_ports CLK]
# Jitter of the transceiver's clock (0.1% of the period) for setup; the hold figure keeps
# a small skew allowance beside the flow's HOLD_SLACK_MARGIN.
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# On-chip variation: 5% early and late on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports. Inputs: driven as by a small kit buffer (the comparators' CMOS outputs, the
# transceiver's reset and clock). Outputs: MON_EN, the heaviest, drives the enable gates of
# the six comparators, the string's header and the op-amp's enable inverter (a few tens of fF
# of gate) and a wire that cells/thule.spice puts at 10 fF: 50 fF on every output.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# START and the six comparator bits are asynchronous to CLK: each enters through the RTL's
# two-flop synchroniser (start_m, bits_m). Their phase is unknown, so no cycle check applies;
# a max delay that ignores clock latency keeps their wires short (20 ns, 2% of the period),
# and no hold check applies to them.
set async_in [get_ports {START a_lo a_hi r_lo r_hi g_lo g_hi}]
set_input_delay 0 -clock clk $async_in
# Asynchronous inputs: bound the wire, not the phase (see above).
set_max_delay 20 -ignore_clock_latency -from $async_in
# Asynchronous inputs: no hold relation with CLK (see above).
set_false_path -hold -from $async_in

# RST_N: asynchronous reset, active low, from the transceiver's power-on reset. Its release
# is a recovery path into every flip-flop's RESET_B: bounded by the same 20 ns max delay,
# ignoring clock latency, since the release comes at any phase. Removal is not checked:
# while RST_N is low the logic sits in IDLE with every flip-flop's D equal to its reset
# value (0), except the synchronisers' first stages (start_m, bits_m), which are built to
# take an input at any phase; so a release at any phase, even one that some flip-flops see
# a cycle after the others, leaves the same state.
set_input_delay 0 -clock clk [get_ports RST_N]
# RST_N release: recovery bounded, phase free (see above).
set_max_delay 20 -ignore_clock_latency -from [get_ports RST_N]
# RST_N release: no removal check (see above).
set_false_path -hold -from [get_ports RST_N]

# Outputs MON_EN TM TS0 HC BUSY DONE PASS drive analog switches, enables and the system's
# pins, which act on them within the cycle: each must be settled 200 ns (20% of the period)
# before the next clock edge. Nothing downstream samples them on CLK, so the minimum is 0.
set ctrl_out [get_ports {MON_EN TM TS0 HC BUSY DONE PASS}]
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk $ctrl_out
set_output_delay -min 0 -clock clk $ctrl_out

# The sequencer through the stock OpenROAD flow

The sequencer (rtl/thule_seq.sv) goes through the kit's stock OpenROAD flow (ORFS in
$FLOW_HOME, platform sky130hd) by one short script, and the command bench `flow` reads the
flow's reports into the rows flow_setup, flow_hold and flow_violations.

| file | what |
|---|---|
| flow/Makefile | runs ORFS (`finish`, then its KLayout `drc`) with WORK_HOME in a build folder: `make -f flow/Makefile [WORK=build/flow]` |
| flow/config.mk | the design's ORFS settings (below) |
| flow/thule_seq.sdc | the constraints (below) |
| flow/post_cts.tcl | timing repair after the clock tree (POST_CTS_TCL) |
| flow/corner_slack.tcl | each corner's worst setup and hold slack after the final extraction (POST_FINAL_REPORT_TCL): reports/.../6_corner_slack.rpt and 6_corner_paths.rpt |
| flow/report.py | the bench: runs the flow fresh in $SIGNOFF_DIR/flow (build/flow by hand), reads the reports, prints `setup_slack_ns`, `hold_slack_ns`, `route_violations`; exits non-zero with no figure when the flow fails or a report is missing or garbled |
| tests/test_flow_report.py | the report reading, on excerpts in tests/cases/flow_* |
| docs/flow_layout.png | the flow's own picture of the routed block (final_routing), reduced by `make -f flow/Makefile png` |

Nothing the flow writes lands in $FLOW_HOME or in flow/: ORFS's results, logs, reports and
objects folders sit under WORK (WORK_HOME), and make runs there.

## Settings (flow/config.mk)

| setting | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog (typedef enum, always_ff, int unsigned parameters); read_slang is built into this Yosys |
| ABC_CLOCK_PERIOD_IN_PS | 1000000 | the flow takes ABC's target from the SDC's `-period` as if it were in ps, which would make a 1 us clock a 1 ns one |
| CORNERS | slow fast | the stock flow repairs one corner unless given both |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_n40C_1v60.lib | lowest supply the kit characterises at ss (1.60 V, under the reference's 1.62 V); cold is the slow temperature there (below) |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib | highest supply at ff (1.95 V; the kit has no 1.98 V view); cold is the worst for hold (below) |
| HOLD_SLACK_MARGIN | 0.1 ns | repair hold past zero so that routed parasitics do not take it negative |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | repair on the built tree: set ::clock_tree_built 1, source the SDC again (passed as THULE_SDC, since SDC_FILE is unset by then), estimate_parasitics, repair_timing_helper, detailed_placement |
| CORE_UTILIZATION, CORE_MARGIN, PLACE_DENSITY | 30, 2 um, 0.45 | a small, easily routed block: die 77.69 x 77.69 um |
| NUM_CORES | 2 | the flow runs in CI beside the simulations |
| OR_SEED | 1 | the flow's only seed, fixed |

No conb_1 padding: the synthesised netlist has no sky130_fd_sc_hd__conb_1 (the RTL drives no
constant), and the flow's KLayout DRC of the final GDS found no npc.2 (no item at all) in the
run below. If a change of the RTL brings tie cells and npc.2 shows up in `route_violations`,
set_placement_padding -left 1 -right 1 on conb_1 before each legalisation is the fix.

### Which slow and fast Liberty

- Slow: at 1.60 V the cells are slower cold than hot. Over the 414 cells that both views hold,
  the mean of each cell's delay tables is longer in ss_n40C_1v60 than in ss_100C_1v60 for 408,
  by 9.7% on the geometric mean (a comparison of the kit's Liberty files, read here once). On
  the routed block of the first development run (output load 20 fF; the final SDC has 50 fF)
  the worst max-path slack was 18.9503 ns with ss_n40C_1v60 and 19.2341 ns with ss_100C_1v60.
- Fast: at 1.95 V the two temperatures split the cells about evenly (204 of 414 slower cold),
  but the paths that set hold are a flip-flop's clock-to-Q and the clock buffers, which are
  faster cold (dfrtp_1 6%, clkbuf_1 3%). On the same routed block the worst hold slack was
  0.1445 ns with ff_n40C_1v95 and 0.1577 ns with ff_100C_1v95.

Both comparisons were one-off OpenROAD sessions (the routed 6_final.odb and its SPEF, the four
views as four corners), not part of the bench.

## Constraints (flow/thule_seq.sdc)

- CLK: 1000 ns (1 MHz). Clock uncertainty 1.0 ns for setup (jitter of the transceiver's clock,
  0.1% of the period) and 0.05 ns for hold. After the clock tree the clock is propagated.
- Derate: set_timing_derate -early 0.95 and -late 1.05, on cells and nets.
- START and the comparator bits a_lo a_hi r_lo r_hi g_lo g_hi are asynchronous to CLK and
  enter through the RTL's two-flop synchronisers (start_m, bits_m). Their phase is unknown, so
  no cycle check applies; each has an input delay of 0 on clk, a set_max_delay 20
  -ignore_clock_latency (a bound on the wire, 2% of the period) and set_false_path -hold.
- RST_N is an asynchronous reset from the transceiver's power-on reset. Its release is timed as
  the recovery path it is, bounded by the same 20 ns max delay ignoring clock latency. Removal
  is not checked (set_false_path -hold): while RST_N is low the logic sits in GUARD (the
  power-up run's first state) with every flip-flop's D equal to its reset value, except the
  synchronisers' first stages, which take an input at any phase, and the wait counter's lowest
  bit (the counter holds W_GUARD - 1 = 7 and its D is 6); so a release at any phase, even one
  that some flip-flops see a cycle after the others, leaves the same state or the same state
  one count on, a guard of 8 or 7 cycles. This holds for the RTL as it stands; a register
  whose D differs from its reset value in any other way while in reset would need the removal
  check back.
- Outputs MON_EN TM TS0 BUSY DONE PASS: output delay 200 ns max (each settled 20% of the
  period before the next edge; the analog switches and enables act within the cycle) and 0 min
  (nothing downstream samples them on CLK); 50 fF load each (MON_EN, the heaviest, drives the
  enable gates of six comparators, the string's header and the op-amp's enable inverter, and a
  wire of 10 fF in cells/thule.spice).
- Inputs are driven as by sky130_fd_sc_hd__buf_2.

An independent OpenROAD session that read the final odb and SPEF with the two corners' Liberty
and sourced flow/thule_seq.sdc (::clock_tree_built set) gave an empty check_setup (no
unconstrained endpoint, no unclocked register) and the same slacks as the bench.

## The run and its figures

The latest run, on the sequencer with the power-up run and the guard (BUSY's flip-flop set by
the reset, so 4 of the 36 flip-flops are sky130_fd_sc_hd__dfstp_1): `python3 flow/report.py`,
2026-12-25, a development run, 129 s for the flow: setup slack 18.7471 ns (slow; fast 19.6481),
hold slack 0.1488 ns (fast; slow 0.6247), route_violations 0 (router 0, antenna nets 0,
KLayout DRC 0), 155 cells without fill and tap cells, die 75.65 x 75.65 um (5723 um2). The
paths and cells below are from the run before it, which was read in full; this run's were not
read beyond these figures, and docs/flow_layout.png is that earlier run's picture.

`signoff sim signoff/thule.toml flow --corner tt`, 2026-12-24, on the sequencer with its five
latched results (win_ok, test_ok, zero_ok, rec_ok, off_ok): 126 s wall for the whole bench
(flow, its KLayout DRC and the reading), with the machine's load average about 4 from other
work; the run before, with 20 fF on the outputs, took 95 s, and the flow alone by `make -f flow/Makefile`
(without the DRC) 91 s. Figures from the flow's routed and extracted layout:

| figure | slow (ss, -40 C, 1.60 V) | fast (ff, -40 C, 1.95 V) | bench prints |
|---|---|---|---|
| worst max-path slack | 18.9366 ns | 19.6767 ns | setup_slack_ns = 18.9366 |
| worst hold slack | 0.6046 ns | 0.1420 ns | hold_slack_ns = 0.1420 |
| violations | | | route_violations = 0 |

- The worst max path at both corners is RST_N's release into a flip-flop's RESET_B (recovery
  against the 20 ns bound): 1.34 ns of wire and two buffers at slow. The clocked paths have
  far more: register to register 991.61 ns at slow (7.73 ns of logic into cnt[5]), register to
  output 795.87 ns (DONE). The asynchronous inputs' worst is 19.27 ns (START into start_m).
  These path figures are from the independent session above, on the same run.
- The worst hold path is bits_m[0] to bits_s[0] (a synchroniser's two flops side by side):
  0.14 ns at fast, 0.60 ns at slow. The post-CTS repair found no setup or hold violation.
- route_violations = the router's final count (its log: 0 after the fourth iteration, from
  55, 11 and 34; its DRC report 5_route_drc.rpt empty) + antenna nets (0) + the flow's KLayout
  DRC items (0).
- Cells: 168 without fill and tap cells (36 flip-flops, 94 multi-input gates, 10 inverters,
  5 clock buffers and 3 clock inverters, 20 port and repair buffers; 1994 um2, 39% of the core),
  plus 70 tap and 488 fill cells. Synthesis merged DONE's register with state[3] (DONE's state
  is the only one with that bit set), so DONE is that flip-flop's output.
- Die 77.69 x 77.69 um (6036 um2), core 73.14 x 70.72 um.

Checked by hand in the run's reports: 6_corner_slack.rpt (the table), 6_finish.rpt ("worst
slack max 18.94"), 6_report.json (finish__timing__setup__ws 18.9366, hold__ws 0.141962),
5_2_route.log (last "Number of violations = 0", "Found 0 net violations"), 5_route_drc.rpt
(empty), 6_drc_count.rpt (0), 6_final.def (DIEAREA 77690 x 77690 dbu).

## Left out

- The flow's `make lvs`: as installed it fails (its deck can't read a resistor of the cells'
  CDL), so the script has no LVS step. The layout the flow draws is not used by any other
  check of the project: the whole-circuit benches run the project's own synthesis of the same
  RTL (make seq).
- The flow's KLayout DRC is its platform deck (sky130hd.lydrc), not a sign-off deck of the kit.
- IR drop: the final report's IR analysis of VDD and VSS runs, but no figure is read from it.

# Design review findings R1 to R9: runs and results

The design review of the architecture found nine faults in the plan (R1 to R9), each naming the
run that must show it handled. The table gives each finding, the run, its figure and the
result. Unless a line says otherwise, the run is the whole sign-off run made by `.ci/run` on a
clean clone of commit 7749e50 (2026-12-24; the run of commit d8f01a4 before it gave the same
figures), on the schematic (no block is drawn yet); its folders are
build/signoff/thule/spec/BENCH/CASE.

| finding | run | figure | result |
|---|---|---|---|
| R1: the mirror gate outside its own window; VG edges from the sized mirror, p-input comparator for the low edge | window bench at 1.62 and 1.98 V, three corners, 20 seeds (row window_margin): 120 runs | least margin 68.4 mV (ss_cold, 1.62 V, sample 11), limit 25 mV | met |
| R2: input pairs out of common mode at ss, -40 C, 1.62 V | tc bench at ss_cold (-40 to 105 C at 1.62 V); opamp block bench at ss, -40 C, 1.62 V with the inputs at 0.51 V (a development run outside sign-off) | tc 35.3 ppm/C at ss_cold (limit 60); tail VSD - VSDsat 225 mV at 0.51 V in (opamp bench) | met |
| R3: the start-up could not see the false state; sense the core current, leave ZERO into normal mode | startup bench at both ramps, three corners, 20 seeds (project row startup_seeds: 120 runs), and the locked startup rows | worst start-up 31.3 us (ss_cold, 10 us ramp, sample 17), every final VREF inside 0.94 to 1.06 V; the zero state's restart is timed in every selftest run | met |
| R4: the zero check depended on the op-amp's offset sign; Iz into OPP | selftest at 1.62 and 1.98 V, three corners, 20 seeds (row window_verdict): 120 runs, with the zero-state VG and VREF printed | every run passes; VG at the end of the zero state at least 1.581 V (ff_hot, 1.62 V), VREF at most 0.6 mV | met |
| R5: supply rejection at 10 kHz; VG referred to VDD | psrr bench at three corners (row psrr_10k) | 44.9 to 45.6 dB at 10 kHz (limit 40) | met; the VREF leg's own rejection is not printed separately yet |
| R6: a resistor copy of the core current as the normal level makes the test loop positive; VTS a held sample | loop bench in test mode (project row loop_pm_test); selftest's TEST state (test_ok latched into PASS) | test-mode phase margin 89.2 to 93.6 degrees at the three corners; every selftest run passes, so every TEST state kept all three nodes in their windows | met |
| R7: CI time; the sequencer in transistors only if one run stays within 15 s at tt | one selftest run at tt and at ss_cold, timed (docs/ci-budget.md) | sequencer in transistors 5 min 38 s at tt; as RTL under d_cosim about 20 s (and 1 time reversal in 120 runs); as XSPICE gates about 10 s at tt and at ss_cold | met with the gate view (a deviation from the plan's d_cosim fallback, docs/failures.md) |
| R8: 10 to 16% of faults change nothing the plan could see | faults bench at tt (stretch row fault_coverage), escapes listed by class; expected detection by device group in docs/faults.md | see the README's results table (row fault_coverage) | missed (stretch, 90% asked); listed in signoff/pending |
| R9: offset gain into VREF about 9.3/k | vref bench over 20 seeds at three corners (row vref_27c), op-amp offset printed per seed | VREF 0.9765 to 1.0306 V over 60 runs (limit 0.94 to 1.06 V); OPP - OPN -0.97 to +0.89 mV per seed; opamp bench offset sigma 0.52 to 0.54 mV (budget 0.55) | met |

Also from the review: the RESTART wait. The architecture leaves it "timed so that every good
part has recovered and a slow one has not"; a stimulus run of bgr and monitor alone (outside
sign-off) gave recoveries of 16 to 39 us over the corners at both supplies, and RESTART is 96
cycles (96 us at 1 MHz).

# Second round of cases: the plan and the specification

Cases found by reading the plan and the specification; each held for the plan as written and
is now handled in the design or its benches, as listed.

1. **A start-up that settles at a wrong level passes the timing.** Timing VREF to 1% of its
   final value says nothing about the value. The start-up measurement (`tools/measure.py
   startup`) reports a start-up whose final VREF lies outside 0.94 to 1.06 V as never settled
   (`t_start_us` is the whole record), and likewise a bias whose final current lies more than
   25% from its design value n (kT/q) ln 8 / RB at the run's temperature (`t_bias_us` is the
   whole record). It prints `vref_final_v`, `vrb_final_v` and `bias_err_pct`; the project's
   rows `startup_level` and `bias_level` hold those final values at both ramps and every corner.
2. **START raised before reset lets go.** The sequencer's START edge register resets to 0, so a
   START already high when RST_N rises is a rising edge and runs the test. The whole-circuit
   selftest bench raises START at 1.62 V and releases RST_N 20 us later, so every selftest run
   exercises this case; the RTL bench (tests/rtl/tb_thule_seq.sv, case 7) checks it too.
3. **The normal-level stimulus could ship dead.** The sequencer latches `test_ok` (every node
   inside its window) at the end of TEST and PASS includes it; the RTL bench's fault F_TEST (VA
   below its low edge in test mode only) must read fail.
4. **VREF has no maximum load capacitance.** The top's port table (README) states a maximum
   VREF load of 20 pF (gates and capacitance only). The project's rows `startup_20p` and
   `selftest_20p` run the startup and selftest benches at that load.

# Review of the first landing: R10 to R16

The review of commit 1f8a8ab (the architecture's amendments) found two crossings inside the
specification's ranges where the reference never started, and defects that a customer would
see. Each line names its run. "Crossing run" is `make crossings` (crossings/crossings.toml, the
schematic; docs/crossings.md records every figure, the first run's too); "the sign-off run" is
the whole `signoff run` of both configurations made by `.ci/run` on a clean clone (its commit
and figures: the README's results table; the four leaves of bgr extracted from their layout).

| finding | run | figure | result |
|---|---|---|---|
| R10: the op-amp's bias could stay dead, hot at 1.62 V; start-up by construction | startup bench at the 40 crossings, both ramps (crossing run); 20 seeds at the two failing crossings (fs, res low, 105 C, 1.62 V, 10 us ramp; ss, res low, 105 C, 1.62 V, 1 ms ramp; development runs of the startup bench, schematic); the configuration's corners fs_hot and ss_hot (sign-off run) | first crossing run: VREF about 1 uV, bias -99.9%, at fs and ss hot. Now every crossing starts: start-up at most 28.2 us, bias start-up at most 7.8 us, bias within -4.5 to +10.1% of its design value; over the seeds (with the injector of commit e53d26b) start-up 16.8 to 20.5 us, bias -2.1 to -0.1%; the configuration's row startup_seeds (20 seeds at tt, ss_cold, ff_hot, extracted): the README | met |
| R11: box TC above 60 ppm/C at skewed crossings, curve peaking near 5 C | tc bench at the 20 crossings (crossing run) and at the five corners (sign-off run) | first crossing run 65.8 to 82.2 ppm/C at fs; R2 51 units (from 49), R3 41: worst crossing 38.2 ppm/C; what droops at fs, hot: the op-amp's input difference (docs/crossings.md) | met |
| R12: start-up overshoot 25 to 43% | startup bench (vref_peak_v, project row startup_peak: both ramps, 2 and 20 pF, five corners) and selftest bench (vref_restart_peak_v, row restart_peak), sign-off run; every crossing (crossing run) | crossings: startup peak at most 1.003 V, restart peak at most 1.015 V; the sign-off run's rows in the README | met at every corner and crossing without mismatch; over 20 seeds VREF still peaks above 1.06 V after the 10 us ramp: up to 1.130 V at ss_cold (development run, extracted), and with the injector of commit e53d26b 1.075 and 1.082 V in 2 seeds at ss, res low, -40 C, 1.98 V (schematic): listed in signoff/pending |
| R13: BUSY fell while VREF was disturbed | sequencer's OFF state (16 cycles, monitors off, BUSY high); RTL bench (make rtl-test, 120 checks); selftest bench settle_err_mv (row settle_err, 2 and 20 pF, five corners) | crossings: at most 0.10 mV after BUSY falls (limit 2 mV) | met |
| R14: Miller capacitor's plates | netlist read: XCC1..4 bottom plate (c1) on VG; XCG (mirror) bottom plate on VDD, where its substrate capacitance only decouples the supply; the start-up's CH bottom plate on VSS | LVS of the drawn leaves matches these terminals (signoff/bgr.toml) | mended |
| R15: no whole self-test with the logic's clock as a real edge | benches/selftest_tr.sp: the whole self-test at tt with the sequencer's netlist in transistors, CLK through 1 kohm with 5 ns edges | project row selftest_transistors | open: in CI the run stops at its time-out; outside CI it reads pass at tt with the tolerances and step limit of R19 below (the earlier diagnosis, the kit's flip-flops on the wrong edge, was withdrawn there); listed in signoff/pending |
| R16: fault coverage 57.6% (stretch 90%) | faults bench at tt (sign-off run), faults on the schematic's devices | the README's row fault_coverage: 59.9% (230 of 384) since the restart wait and the high-edge check; two stand-ins run on the escapes' decks (the op-amp's bias restarted in the zero state: 8 more; an ideal window on the op-amp's input offset: the 6 wrong references) give at most 63.5%, and the 9 diode-connected shorts and 47 gate opens alone exceed the 38 escapes that 90% allows (docs/failures.md, docs/faults.md) | open (stretch), listed in signoff/pending after three recorded attempts |

Also from this review: the crossing run found the mirror gate 23.8 mV over its low window edge
at sf, res low, -40 C, 1.62 V; the edge moved from 0.13 to 0.12 VDD (46.3 mV there now), and
the loop bench's sweep now starts at 10 mHz (docs/failures.md).

# Review of the finished specification: R17 and R18

The review of commit 3b5e2dc found the reference weaker than its rows showed, inside the
specification's ranges, on the extracted leaves. "The sign-off run" is the whole `signoff run`
of both configurations made by `.ci/run` on a clean clone (the README's results table names its
commit); "crossing run" is `make crossings` (docs/crossings.md), "seed run" `make seeds`
(docs/seeds.md), both outside CI on bgr's extracted leaves. R19 to R22 (the self-test's
coverage and its transistor-level run) have their own section at the end.

| finding | run | figure | result |
|---|---|---|---|
| R17: VREF's 3-sigma from 20 seeds, 46.9 to 51.7 mV over 100 seeds (60 allowed); tap-ratio mismatch about 11 mV of sigma | vref_seeds bench (tools/vref_seeds.py: 100 fixed seeds of bgr's operating point at 27 C, every device's mismatch on) at the five corners, row vref_3sigma (sign-off run); budget bench at tt, stretch row vref_sigma_budget (sign-off run). Change: every core resistor unit 1.41 x 20.3 um (from 0.69 x 9.4 um), same value and counts | sign-off run (clean clone of commit 8c46b61): sigma 11.9 to 12.2 mV over 100 seeds, 3-sigma bound 36.9 (fs_hot) to 38.7 mV (ff_hot); budget 13.45 mV root sum square at tt (op-amp 10.81, resistors 6.21, mirror 5.00, pnp 0.74 mV; 18.6 mV before, resistors 14.7) | vref_3sigma met at every corner (aim 45 mV met); vref_sigma_budget (stretch, 11 mV) missed, in signoff/pending: the op-amp's offset now leads; enlarging its input pair or its top sources (development runs, docs/failures.md) lowered it but broke the start-up's peak or time |
| R18: start-up overshoot to 1.21 to 1.25 V at cold crossings with the passives low; restart to 1.28 V; release at about 55%, where the core's own error turns | release bench (`make release`, schematic) at five corners and both supplies; rows startup_peak_seeds, startup_peak_cold_1v98, restart_peak_seeds (sign-off run); crossing run (x_startup_peak, x_restart_peak, both ramps); seed run (200 seeds of the start-up after the 1 ms ramp, 50 of the self-test, ss and sf, -40 C, passives low, both supplies) | release 70.3 to 82.1% of the working current against a turn-over of 53.8% (-40 C) to 23.9% (105 C) (docs/startup.md); crossing run of commit 875a50e: start-up peak at most 1.047 V (ss, res low, 105 C, 1.98 V, 10 us ramp), restart peak at most 1.033 V; seed run of commit 30fd1cf (docs/seeds.md): 800 start-ups, VREF's final value 0.958 V or more (no false state) and its peak at most 1.035 V, 200 self-tests all pass with the restart peak at most 1.039 V; the whole self-test after the 1 ms ramp (development run, 24 runs at tt, ss_cold and ff_hot, both supplies, four seeds: docs/seeds.md) passes every time, peak at most 1.034 V; sign-off run of commit 8c46b61: startup_peak_seeds at most 1.044 V (ff_hot, seed 12), startup_peak_cold_1v98 1.025 V, restart_peak_seeds 1.041 V, startup_20p 47.55 us (fs_hot). Changes: the sink XSK (later release), Rs of 24 units, the injector at a third, the op-amp's anti-windup XVF at W=6, speed-up capacitors in the core (docs/startup.md, docs/failures.md) | met at every corner, seed and crossing run |

Supply rejection (the design aims at 43 dB at 10 kHz, 3 dB over the limit): psrr_10k at
the five corners is in the README (40.27 dB at fs_hot, the least, in the sign-off run of commit 8c46b61); the
crossing run misses the project's x_psrr_10k at two of 40 crossings (39.67 dB at ff and 39.68 dB
at fs, passives high, 105 C, 1.98 V). What was tried and what is known of the cause:
docs/opamp.md; listed in signoff/pending.

# Review of commit 89bfa7b: R27

The review found supply rejection met only at its edge: 40.27 dB at fs_hot against 40 dB, and
two crossings under it. "The sign-off run" below is the whole `signoff run signoff/thule.toml`
of commit bfd6af0 (a development checkout, bgr's leaves extracted; the README's table is the
clean-clone CI run of the same circuit), "crossing run" `make crossings` and "headroom run"
`make headroom` of commit 713fea0 (the same circuit; docs/crossings.md, docs/headroom.md).

| finding | run | figure | result |
|---|---|---|---|
| R27: supply rejection 39.67 and 39.68 dB at two crossings (ff and fs, passives high, 105 C, 1.98 V), listed as an aim; the VREF leg's own 32 dB | psrr bench at the five corners (locked row psrr_10k and the project's row psrr_10k_margin, 43 dB), its leg split psrr_leg_10k_db; crossing run (x_psrr_10k at 40 crossings); headroom run (x_mirror_sat, x_cascode_sat). Changes: all three mirror legs cascoded alike (pfet_01v8_lvt W=40 L=1, gate VC one lvt diode below VDD, its sink a copy of VBN), bgr_mirror drawn again in rows, common-centroid with end dummies; the op-amp's nulling resistor on VG's side of Cc and its risers and tracks ordered by what each net follows; the core's R2 strings 49 units and R3 40 (TC); the start-up's release rebalanced (Rs 18 units, XSK W=7.5) | sign-off run: psrr_10k 43.88 (ff_hot) to 47.68 dB (ss_cold), the leg alone 43.5 to 60.3 dB (32.1 dB before); crossing run: x_psrr_10k at least 43.56 dB (ff, passives high, 105 C, 1.98 V), every other crossing row met; headroom run: mirror devices 52 mV and cascodes 70 mV or more over VDSAT at all 40 crossings; loop phase margin 76.7 deg or more; tc_box 20.0 to 31.9 ppm/C; the release 71.4 to 78.4% (`make release`) | met; the pending row "psrr-aim" is gone |

What dominated before and after, and what was tried, is in docs/opamp.md ("Supply rejection at
10 kHz"); the failures on the way (the cascodes alone lowered the whole to 38.55 dB; the curve's
peak moved hot; the release fell under 70%) in docs/failures.md.

Claims that no run backed, from the review's last paragraph:
- docs/opamp.md's corner table: redone from the sign-off run above (gain margin 7.0 to 8.9 dB,
  not 10.6 to 11.0 as written before).
- The mirror's comments: the legs' own rejection, the headroom, VG's range and the VSG from
  named runs (psrr bench, headroom run); the leg-to-leg match is the budget bench's mirror group.
- The 0.3 fF from TM to VTS in layout/startup.tcl: replaced by what sign-off's extraction gives
  in every run (no capacitor TM to VTS, 0.48 fF TM to OPN) and the model bench's dvref_tm_mv.
- R14's plates: the Miller squares' bottom plates are now on ncz, which Rz ties to VG.
- Not taken up here: W_RESTART's and W_OFF's comments in rtl/thule_seq.sv, the start on a rising
  supply, and the CI time against the specification's 30 min aim (docs/ci-budget.md); they
  belong to the self-test's and the verdict's later work.

# Review of commit 89bfa7b: R26

The review found the loaded start-up measured at one draw (startup_20p 47.55 us at fs_hot) and,
over 20 seeds after the 10 us ramp at fs_hot, up to 50.15 us against 50. "Startup run" below is
`signoff sim signoff/thule.toml startup` (every corner and row of the startup bench, bgr's leaves
extracted) on commit 2df5cc3's circuit, a development checkout; the README's table is the
clean-clone CI run.

| finding | run | figure | result |
|---|---|---|---|
| R26: the 20 pF start-up measured at one draw; over seeds at fs_hot it reaches 50.15 us | project rows startup_20p_seeds (at most 50 us) and startup_peak_20p_seeds (at most 1.06 V): 20 fixed seeds, 20 pF, both ramps, at fs_hot and ss_hot (80 runs); the locked startup_20p at the five corners. Change: a slew boost in the op-amp's output stage, one fold current into o1 while the start-up injects and until the mirror conducts a tenth of its current (docs/startup.md) | before (commit 9ec7b41's circuit, development run of the same rows): 47.34 to 52.34 us at fs_hot, 10 us ramp, 7 seeds over 50 us; startup_20p 49.35 us. After (startup run): startup_20p_seeds at most 37.65 us (fs_hot, 10 us ramp, seed 17), ss_hot 26.84 to 27.44 us; startup_peak_20p_seeds at most 1.024 V (ss_hot, seed 7); startup_20p at most 37.76 us (ss_cold); every other startup row met. With the boost: the crossing run of commit d8f2874 meets every row (x_startup at most 23.74 us against 32.05 before, x_startup_peak 1.023 V, the whole self-test passing at all 40 crossings); the seed run of the same commit passes all 800 start-ups and 200 self-tests (peaks 1.032 and 1.037 V); the whole self-test after the 1 ms ramp passes in all 24 runs (docs/seeds.md); the release stays 71.4 to 78.4% (`make release`) | met, 45 us or less at both corners and ramps |

What the boost costs elsewhere (clean-clone CI run of commit 4f45c5f): its five devices add 30
faults to the specification's list, 4 of them detected, and one fault that was caught only by
the restart's timing (XPBN's source open) now restarts in a good part's time: fault_coverage
59.9% of 384 against 64.12% of 354 before (docs/faults.md). idd_normal, loop_pm and the VREF
spread over 100 seeds are as before within their run-to-run figures (README's table).

# Review of commit 89bfa7b: R23 to R25

The review found three faults between the sequencer, the benches and the system that uses
BUSY. "CI run" below is the clean-clone `.ci/run` of commit d815051 (2026-12-25, green, 36 min 10 s), the run of
the README's table; "development runs" are `signoff sim signoff/thule.toml BENCH` on the same
circuit, 2026-12-25 (docs/startup.md).

| finding | case or row | figure | result |
|---|---|---|---|
| R23: tools/faults.py counted the bench's own VREF check as the IP's detection; a fault that leaves PASS = 1 with VREF out of its window was neither counted nor listed | tools/faults.py counts a fault as detected only by the IP's own bits (DONE = 1 with PASS = 0, or DONE low at the record's end: the selftest bench's ip_done and ip_pass); PASS = 1 with VREF outside 1.000 V +/- 60 mV is its own escape class, printed as pass_vref_out and listed first (escapes.csv, docs/faults.md, the README's opening); tests/test_faults.py counts known records of each kind in both orders | CI run: 229 of 384 faults detected by the IP's verdict, 59.64% (235, 61.20%, counted the old way on the same run); pass_vref_out 6 (VREF 0.869 to 1.136 V: gate shorts of XN1B, XN1C, XN2B, XN2C, XC2, XTC1); the review's figure for commit 9f25812 is 207 of 324, 63.9%, against the 66.05% reported then | met: counted and listed honestly; the coverage itself stays a listed miss (stretch row, 90% asked) |
| R24: RST_N cleared BUSY in every state, so a reset in the zero state or the restart showed a dead reference as ready; after a power-on reset BUSY was low while the reference started | the self-test at every power-up: BUSY's flip-flop set by the reset, RST_N's release runs the whole self-test with no START, START reruns it from DONE (rtl/thule_seq.sv); project rows powerup_selftest (RST_N released at VDD = 1.62 V, 10 us and 1 ms ramps, 2 and 20 pF, five corners), reset_busy_held, reset_rerun_pass and reset_settle_err (rerun bench: RST_N pulsed low in the zero state and in the restart, five corners); logic bench cases (BUSY high in reset, the power-up run with no START, reset in each of the nine states followed by a new run); the planted logic fault seq_no_powerup_run (reset left in DONE), caught by logic_bench; the reset test (every flip-flop unknown) on the RTL and the gates | CI run: powerup_selftest 1 in all 20 runs; reset_busy_held 1 and reset_rerun_pass 1 in all 10 runs; reset_settle_err at most 0.225 mV (fs_hot, pulse in the zero state); logic_bench 0 failures of 52 cases (2 listed misses: the high-edge comparators stuck low, signoff/pending); logic_reset 0 unknowns; the planted fault seq_no_powerup_run caught in the CI run (32 logic-bench failures in a development run). Development runs: after the 1 ms ramp the slowest restart is 42 us (fs_hot, 20 pF) and DONE comes 233.5 us after the release (docs/startup.md) | met |
| R25: BUSY and MON_EN rose on one clock edge, so the comparators' gate charge kicked VREF as the regulators were told to hold it | GUARD: 8 cycles with BUSY high and MON_EN low before the monitors power up, in every run; project row guard_move (VREF's largest move from BUSY's rise to 7.5 us after it, five corners, at most 1 mV); the logic bench checks MON_EN 8 cycles after BUSY on START runs and 8 edges after the release on power-up runs; the RTL bench checks the GUARD segment of every run | CI run: guard_move at most 0.009 mV (tt), against the comparators' kick at MON_EN's rise of 17.6 (tt) to 24.2 mV (ff_hot) in the development run of the rerun bench; MON_EN rises 8.0 us after BUSY at every corner | met |

The RTL's comments on W_GUARD, W_ON and W_OFF name these runs; the datasheet's sequence table
(tools/datasheet.py, from rtl/thule_seq.sv) has the GUARD state. The idd bench now holds RST_N
low (normal mode, monitors off), since a release would start the power-up run.

# Review of the finished specification (commit 3b5e2dc): R19 to R22

R17 and R18 are above; these four findings concern the self-test itself. "Development runs" are
`signoff sim signoff/thule.toml BENCH` on commit 97f3369's circuit (2026-12-25, bgr's leaves
extracted, the monitor's schematic); "the crossing run" and "the seed run" are `make crossings`
and `make seeds` of the same commit (docs/crossings.md, docs/seeds.md); "CI run" is the
clean-clone `.ci/run` that made the README's table.

| finding | case or row | figure | result |
|---|---|---|---|
| R19: the transistor-level self-test's diagnosis (flip-flops on the wrong edge) was not shown; the stimulus released RST_N on a clock edge | benches/selftest_tr.sp: RST_N and START in the clock's low phase, DONE required on the RTL's edge; benches/seq_trace.sp, tests/rtl/tb_seq_trace.sv and tools/seq_trace.py (`make seq-trace`): the netlist alone compared cycle by cycle with its Icarus run | docs/seq_trace.md: defaults differ from 10.75 us, chgtol = 1e-17 with reltol = 1e-4 from 35.75 us, and with a 10 ns step limit every Q matches (199 cycles, 38 nodes, the whole power-up run, `make seq-trace`, 43 min 33 s); the whole self-test without the limit read PASS with DONE four cycles early (67 min), and with the limit the whole self-test in transistors reads pass at tt with DONE on the RTL's edge, 224.003 us (84 min, a hand run of the bench's deck with no time-out) | met outside CI; in CI the bench stops at its time-out (20 minutes then, 10 now) and the row stays in signoff/pending; three ways to shorten the run are recorded in docs/seq_trace.md, none of which both matches the RTL and fits CI |
| R20: RESTART waited 96 cycles, so a restart of 41 to 95 us read pass | selftest bench's t_restart_us (TS0's fall to all six bits inside); project rows restart_time (five corners, both ramps and loads), restart_time_seeds (tt, ss_cold, ff_hot, 20 seeds, both supplies) and restart_time_20p_seeds (fs_hot, ss_cold, 20 seeds, 20 pF), at most 37 us; crossing rows x_restart_time and x_restart_time_20p, seed rows s_restart_time and s_restart_time_1ms; logic bench cases at 44 us (pass) and 50 us (fail) | slowest good restart 29.09 us at the corners (ss_cold, 20 pF, seed 13), 32.66 us in the crossing run (fs, passives high, -40 C, 1.98 V, 20 pF), 15.41 us in the seed run (sf, passives low, -40 C, 1.62 V, seed 23; 14.56 us after the 1 ms ramp); W_RESTART = 48 cycles, every node inside by 47 us: 1.44 times the slowest, 1.27 times the rows' limit | met: a restart slower than 47 us reads fail |
| R21: the README's opening said that a part with a catastrophic fault reads fail | README's opening from the CI run's faults bench | the opening states the measured coverage, 59.9% (230 of 384) by the IP's verdict in the CI runs of commits 2e8d30b and b74b7f0, the six wrong references first and the rest in docs/faults.md (the earlier session's R23 work; 229 in the run of d815051) | met (the coverage itself stays a listed miss) |
| R22: VA's and VREF's high-edge comparators stuck low read pass | HIGH: 8 cycles after CHECK in which HC holds the string's tap t3 at VSS, so that VREF's and VA's high edges fall to 0.42 and 0.20 VDD; high_ok (a_hi and r_hi high at its end) in PASS; logic bench cases r_hi and a_hi stuck low now counted (no listed miss left); RTL bench faults F_HIGH_R and F_HIGH_A; planted logic fault tests/faults/seq_no_high_check.patch (PASS without high_ok), which the logic bench catches; project row high_time | the bits read high 0.095 to 0.153 us after HC's rise (selftest rows, development run: five corners, both ramps and loads, 160 seeds; at most 3 us asked); the whole self-test passes at all 80 crossings (x_selftest) and in all 248 runs of the seed run; false_fail 0% of 10,000 draws at fs_hot (development run) and at every corner in the CI run | met |

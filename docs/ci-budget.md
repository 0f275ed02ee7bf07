# CI budget: count x time

CI runs `make test`: the sequencer's and the layout's builds (seconds), the tests, the RTL
bench, then `signoff run` on signoff/bgr.toml and on signoff/thule.toml. Since the four leaves of
bgr are drawn, every row of signoff/thule.toml runs on their extracted netlists (C parasitics,
about 1,150 capacitors in all), and the configuration has five corners (tt, ss_cold, ff_hot and
the crossings fs_hot and ss_hot): every row without a corners list of its own runs at all five.
The rows with their own lists (vref_27c, window_margin, window_verdict, startup_seeds: three
corners with 20 seeds; idd_normal, function_tt and the faults at tt) are as before.

| item | runs in CI | time |
|---|---|---|
| make layout (Magic, four leaves) | 1 | 4 s |
| signoff run signoff/bgr.toml (DRC in KLayout and Magic, LVS, extraction, the VREF row at three corners, the planted layout fault) | 1 | 15 to 25 s |
| vref | 60 (vref_27c) | a few s each |
| tc, psrr, loop | 5 each | tc about 10 s each, the others a few s |
| startup | 5 corners x (2 ramps x 2 loads) + 120 seeds + 40 (ss_cold at 1.98 V, 20 seeds, both ramps: row startup_peak_cold_1v98) + 80 (20 pF, 20 seeds, both ramps, fs_hot and ss_hot: rows startup_20p_seeds and startup_peak_20p_seeds) | about 2 s each |
| window | 120 | about 3 s each (schematic part: the monitor) |
| selftest | 120 (window_verdict) + 5 corners x 3 (function, 2 pF, 20 pF) + 5 corners x 2 (the 1 ms ramp with 2 pF and 20 pF, row powerup_selftest) + 40 (20 pF, 20 seeds, fs_hot and ss_cold: row restart_time_20p_seeds); the records 226 us from the release since RESTART is 48 cycles and HIGH 8 (266 us before) | 20 to 30 s each with eight side by side, bgr extracted (about 10 s each before, schematic); the 1 ms runs (1.05 to 1.27 ms simulated) under 2 min each beside other work |
| rerun (design review R24, R25) | 5 corners x 2 (RST_N pulsed in the zero state and in the restart; the guard row shares the first) | about 600 us simulated each, about 1 to 2 min beside the rest |
| idd | 1 (sequencer in transistors) | about 2 min |
| faults | 1 command: 384 fault runs and a fault-free one, six at a time, faults in the schematics | the longest item: the runs' times add up to 10,400 s, 29 min, in the clean-clone run of commit 4f45c5f; its hang guard is 50 min |
| [[fault]] opamp_inputs_swapped | startup at five corners on a patched copy | under a minute |
| selftest_tr (design review R15, R19) | 1 (tt, the sequencer's netlist in transistors, CLK through 1 kohm, chgtol = 1e-17, reltol = 1e-4 and a 10 ns step limit) | stopped by its 10-minute time-out (20 minutes in the clean-clone run of commit 2e8d30b, where it was the last to end): the whole run took 84 min in a development run beside a CI run (docs/seq_trace.md) |
| model | 5 commands (DC temperature sweep of bgr at three supplies, the window bench, a 300 us transient, the model in Icarus) | 45 to 75 s each |
| falsefail | 5 commands (the nominal fit, the window bench at 20 seeds, 10,000 draws in one Icarus run) | 2.5 to 3 min each alone, up to 6 min beside the rest |
| budget | 1 command (tt: 20 seeds x five operating points of bgr) | about 1.5 min |
| vref_seeds (design review R17) | 5 commands (100 fixed seeds of bgr's operating point at the corner, four at a time) | about 2 min each beside the rest (116 to 132 s in a development run) |
| logic | 1 command, no corner (logic bench and four reset simulations in Icarus) | 2 s |
| flow | 1 command, no corner (the stock OpenROAD flow on the sequencer and its KLayout DRC) | about 2 to 3 min |
| [[fault]] seq_zero_check_edge, seq_no_powerup_run, seq_no_high_check | make -B seq on a patched copy, then the logic bench | seconds each |
| [[fault]] string_tap_six_units_low | model at five corners on a patched copy | about 2 min |
| datasheet (make test, after the sign-off) | tools/datasheet.py on the run, into build/datasheet/ | seconds |

The clean-clone `.ci/run` of commit 2e8d30b (RESTART 48, the high-edge check, selftest_tr with
the 10 ns step limit) was green but took 50 min 39 s (`make test` 3038 s, 264 CPU-minutes), with
an 84-minute development simulation beside it on one core, and selftest_tr, which began 26 min
in, the last to end at its 20-minute time-out; its time-out is 10 minutes since. Measured last:
the clean-clone `.ci/run` of commit 5dbb86f (2026-12-26; only documents and the datasheet
generator's words changed since aeb9442) was green but took 58 min 39 s, over the 40-minute
limit (`make test` 3516 s, the spec check of signoff/thule.toml 3110 s, the planted faults
352 s; 405 CPU-minutes of user time and 6 of system time, against a budget of 150), with no other
job on the machine (a process list read 40 minutes in showed only this run's). Its values.csv
gives the README's table line for line as the run of aeb9442 did. The faults bench was the
critical path (40 min; its 385 runs' times, from their folders' file times, add up to 14,223 s
against 10,400 s in the run of 4f45c5f, whose records were longer), so each simulation of the
same decks took about 1.4 to 1.6 times as long as in the runs before; why was not found. The
clean-clone run of aeb9442 before it (2026-12-26; no circuit, sign-off bench, limit or check
changed since b74b7f0) took 38 min 44 s with nothing else on the machine (`make test` 2322 s,
the spec check of signoff/thule.toml 2013 s), every figure as before; the README's table and the
datasheet are from it. That of commit e80d279 (the README's table and the datasheet only) took
40 min 22 s (`make test` 2420 s), with the same figures; that of commit d902f8e took 39 min 7 s
(`make test` 2346 s, the spec check 2041 s). Before them, the clean-clone `.ci/run` of commit
b74b7f0 (the same circuit, that time-out) took 40 min 52 s on the 8-core machine with nothing
else running (`make test` 2451 s, the spec check of signoff/thule.toml 2158 s); every figure as
in the run of 2e8d30b.

Before that: the whole `.ci/run` on a clean clone of commit d815051 (the self-test at every
power-up, its guard, the rerun bench and the 1 ms power-up runs) took 36 min 10 s on the
8-core build machine with nothing else running (`make test` 2168 s, the spec check of
signoff/thule.toml 1992 s, the planted faults 144 s; 260 CPU-minutes); the README's table and
the datasheet are from that run. Each fault run simulates 275 us from this commit on (RST_N
released at VDD = 1.62 V, the record 266 us after it) where it simulated 290 us. The run of
commit 29566a4 before it took 44 min 55 s while development simulations shared the machine,
and its faults bench stopped at its 30-minute guard with no coverage figure (a stretch row,
so a note); the guard is 50 min since.

Before that: the whole `.ci/run` on a clean clone of commit 4f45c5f (the op-amp's slew boost,
384 faults, 80 more start-up runs), cloned beside the shared folder, took 40 min 22 s on the
8-core build machine (`make test` 2420 s, the spec check of signoff/thule.toml 2223 s, the
planted faults 156 s after it; 275 CPU-minutes in all, so about 34 minutes is the floor on
eight cores). The faults bench was the
critical path: it began 8 min into the spec check and ran 29 min, six runs at a time, whose
times add up to 10,400 s; seven of them (opens and shorts of the op-amp's bias devices XBR,
XBN2, XBL and XSS) take 4,400 s of that. A run of commit 2fbc814 with eight fault runs at a time
was stopped 33 min in, with 107 of the 385 fault runs done: its faults bench began 13 min into
the spec check, and six of the eight were those slow faults side by side at half a core each.

Before: the whole `.ci/run` on a clean clone of commit 951b763, cloned beside the
shared folder so that sign-off compared the lock too, took 37 min 36 s on the 8-core build
machine (`make test` 2254 s, the spec check of signoff/thule.toml 2028 s); the README's table
and the datasheet were from that run then; that of commit 9ec7b41 (the same circuit) took
40 min 32 s. An earlier clean-clone run of the same commit (the
cascoded mirror, 354 faults) took 28 min 11 s (`make test` 1690 s; the spec check 1526 s); its
run folder was overwritten before its table was written. The limit is 40 minutes; the
specification aims at 30.

Before the cascodes: the whole `.ci/run` on a clean clone of commit db458ab took 33 min 36 s
(`make test` 2014 s), and that of 9f25812 34 min 34 s (`make test` 2071 s, the spec check of
signoff/thule.toml 1884 s; the faults bench's hang guard at 1800 s). The run of commit a81d1cb
before them took 39 min 12 s with development runs beside it for most of the time, and two fault
runs timed out there (docs/failures.md).

Earlier runs, newest first: the whole `.ci/run` on a clean clone of commit 8c46b61 (the core's
wider units and speed-up capacitors, the vref_seeds bench, the start-up rows over seeds and at
1.98 V cold) took 35 min 9 s on the idle 8-core build machine (`make test` 2108 s; the spec
check of signoff/thule.toml 1929 s; the faults' planted cases 134 s).

The whole `.ci/run` on a clean clone of commit 335e022 took 31 min 42 s on the idle 8-core build
machine (`make test` 1900 s; the spec check of signoff/thule.toml 1744 s; 218 CPU-minutes in
all, so about 27 minutes is the floor on eight cores). The faults bench remains the longest item
(about 24 minutes, six runs at a time), and it starts only after the rows that the locked file
lists before it.

Earlier: the whole `.ci/run` on a clean clone of commit ce245a8 (the model, logic, flow, budget
and R15 benches added) took 36 min 18 s, with another simulation job of two ngspice runs beside
it for most of the time (`make test` 2176 s; the spec check of signoff/thule.toml 2011 s; 229
CPU-minutes in all). The faults bench was the critical path there: it began 9 min into the spec
check, behind the rows that the locked file lists before it, and ran 24 min. 
Before: the whole `.ci/run` on a clean clone of commit cc438cf took 23 min 15 s on the idle
8-core build machine (`make test` 1394 s; the spec check of signoff/thule.toml 1354 s). The run
of f7b3728 before it took 28 min 28 s with a crossing run beside it for part of the time. The
target is 30 minutes. The run of commit cf770ed (three corners, all schematic) took 17 min 36 s.

For comparison (design review R7): one whole-circuit run with the sequencer's netlist in
transistors took 5 min 38 s at tt (240 us of simulated time); as RTL under d_cosim about 20 s;
as XSPICE gates about 10 s on the schematic.

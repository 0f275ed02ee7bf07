# The sequencer's netlist in transistors against its own Icarus run (design review R19)

The whole self-test with the sequencer's synthesised netlist in transistors (benches/selftest_tr.sp,
project row selftest_transistors) has read fail or run short since it was built. Design review
R19 found the stimulus releasing RST_N on a clock edge and the kit's cells sound, and asked for
tolerances shown to resolve them by a cycle-by-cycle comparison with the netlist's own Icarus run.

## The comparison

- benches/seq_trace.sp: the sequencer's netlist alone (build/seq/thule_seq.spice, `make seq`) in
  transistors at tt, 27 C, 1.8 V; CLK 1 MHz through 1 kohm with 5 ns edges, rising at 1 us + n us;
  RST_N released at 2.7 us and START raised at 1.7 us, both in the clock's low phase; the six
  comparator bits constant (every node inside its window, so the zero and high-edge checks read
  fail: the sequence, not the verdict, is compared); 20 fF on each output; 200 us, the power-up
  run of 194 cycles and DONE. It records the 38 flip-flops' Q on a 0.25 us grid.
- tests/rtl/tb_seq_trace.sv: the same netlist (build/seq/thule_seq.v with the kit's functional
  cell models, unit delays) in Icarus with the same stimulus, the same 38 Q nets 0.75 us after
  each rising edge.
- tools/seq_trace.py reads each Q of the transistor record at those times (1 above 0.7 VDD, 0
  under 0.3 VDD, x between), matches the nets by name and counts the node-cycles that differ
  (tests/test_seq_trace.py: known answers, a flip found at its cycle and node both ways round,
  columns in another order, a mid level, missing and garbled inputs).
- `make seq-trace` runs all three; its exit status is the comparison's. It is outside CI: the run
  takes about 50 minutes.

## Runs (development runs, 2026-12-25, commit 97f3369's netlist, one ngspice thread each, the
## machine shared with the crossing and seed runs)

| tolerances | simulated | time | result |
|---|---|---|---|
| ngspice's defaults | 200 us | 3 min 51 s | 1267 node-cycles differ; first at 10.75 us, the edge from GUARD to ON: MON_EN stays low, state[0] does not set and the counter loads 31 for 63 |
| chgtol = 1e-17, reltol = 1e-4 (trapezoidal), the time step limited by the 0.25 us grid only | 200 us | 39 min 42 s | 920 differ; first at 35.75 us: the counter steps by two (cnt 39 to 37), and later by up to five |
| chgtol = 1e-17, reltol = 1e-4, abstol = 1e-15, vntol = 1e-8 | 80 us | 19 min 4 s | 264 differ; first at 42.75 us, the counter again |
| chgtol = 1e-17, reltol = 1e-4 and a 10 ns time-step limit | 80 us | 19 min 37 s | none: 79 cycles, 38 nodes, every Q as Icarus |
| chgtol = 1e-18, reltol = 1e-5 | 9 us of 80 in 9 min | stopped | too slow to serve (about 80 min for 80 us) |
| the 10 ns limit as above, the whole 200 us (`make seq-trace`) | 200 us | 43 min 33 s | none: 199 cycles, 38 nodes, every Q as Icarus, the power-up run through DONE |

Later development runs (2026-12-26, the same netlist, which d77f7a3 did not change; the bench's
deck with only its .options line changed, beside other runs) looked for a faster setting that
still matches:

| tolerances | simulated | time | result |
|---|---|---|---|
| ngspice's defaults and the 10 ns time-step limit | 200 us | about 10 min (record written 10 min after the start) | 866 differ; first at 73.75 us, cnt[4] |
| chgtol = 1e-17 and the 10 ns limit (reltol at its default) | 200 us | about 19 min (likewise) | 1538 differ; first at 3.75 us, cnt[1] |
| reltol = 1e-4 and the 10 ns limit (chgtol at its default) | 200 us | 13 min 55 s | 1317 differ; first at 3.75 us, the start synchroniser, bits_s and the counter |

What decides is the time-step limit together with both tolerances: with the tolerances alone
ngspice takes steps long enough to pass over a flip-flop's internal transition at some clock
edges, and a counter bit then changes twice or not at all; the kit's cells compute their
functions (R19's checks) and the synthesised netlist is right cycle for cycle in Icarus.

## The whole self-test in transistors

benches/selftest_tr.sp now releases RST_N at 30.7 us and raises START at 20.7 us (clock edges at
12 us + n us: both 0.7 us after an edge) and reads pass only when DONE also rises on the edge the
RTL gives, 224 us (193 cycles after the release's first edge): a sequencer that miscounts may
still end with PASS high.

| tolerances | time | result |
|---|---|---|
| chgtol = 1e-17, reltol = 1e-4, no step limit (development run of the deck that `signoff sim signoff/thule.toml selftest_tr --corner tt` writes, run on its own with no time-out) | 66 min 58 s | DONE and PASS high, VREF 1.0045 V, but DONE at 220.0 us, four cycles early: the sequence miscounted as on the sequencer alone; under the bench's check above it reads fail |
| the same with the 10 ns step limit (the bench as committed; the same hand run of its deck, beside the CI run) | 84 min 5 s | pass: DONE and PASS high with DONE at 224.003 us, the RTL's edge; VREF 1.0045 V at the end, 1.7721 V on VG and 1.0115 V VREF's peak at the restart, within 0.047 mV of its final value from BUSY's fall: the figures of the gate view's run at tt (selftest bench: VREF 1.0045 V, peak 1.0115 V, settle 0.045 mV) |
| the same, `signoff sim signoff/thule.toml selftest_tr --corner tt` | 20 min | stopped by the bench's time-out, 20 minutes then (10 now): no figure |

The whole self-test with the sequencer in transistors reads pass at tt, on the RTL's cycle, in
that run. CI runs the same bench under its 10-minute time-out, which a run of 84 minutes does not
fit, so in CI the row selftest_transistors has no figure and stays in signoff/pending, with the
development run's figures as its reason. No cut of the record, the saved nodes or the analog
part was tried, since none can bring the run under the time-out: the sequence alone is 194 us of
the record's 258, and the sequencer alone, with no analog part at all, took 43 minutes for 200 us
under the settings that match (39 minutes with the two tolerances and no step limit, so the
tolerances, not the step limit, set most of that); the settings that run faster do not match
(the second table).

# Design failures met on the way

Each entry: symptom, cause, fix. Figures name the run that showed them (schematic runs unless
said otherwise).

## Start-up pull-up rejected by the model at ss
- Symptom: the start-up detector's development run at ss, -40 C stopped with `Fatal: Pclm =
  -0.00102 is not positive` for the pull-up pfet_01v8 (W = 0.42 um, L = 20 um).
- Cause: that size falls in a bin of the kit's pfet_01v8 model whose ss parameters are invalid.
- Fix: W = 0.5 um at the same L (0.35 uA at ss, -40 C, 1.62 V), which every corner accepts.

## Mirror Early voltage under the planned 150 V
- Symptom: a sweep of one pfet_01v8 leg at 5 uA gave an Early voltage of 25 to 60 V at
  VSD = 0.8 V for L = 6 to 16 um, not the 150 V the plan asked for the VREF leg.
- Cause: drain-induced barrier lowering of the long device in weak inversion.
- Fix: none needed at the device. The loop fixes the A-leg current, and all three legs see the
  same change of VSD when VDD moves, so the VREF leg tracks the A leg; its own output
  resistance enters only as a second-order term. The supply rejection is shown by the psrr
  bench at every corner instead of by the device's Early voltage.

## Op-amp offset from triode mirror loads
- Symptom: systematic input offset in the op-amp's development runs (opamp bench).
- Cause: the first stage's mirror loads ran near triode at the low VG end, so the two fold
  currents did not match.
- Fix: a folded cascode whose two top sources share one cascode bias (same VSD on both sides);
  the offset is now set by matching alone (sigma about 0.48 mV, opamp bench).

## Op-amp phase margin 43 degrees from a slow mirror node
- Symptom: the loop bench gave 43 degrees of phase margin on an early cut.
- Cause: a large first-stage mirror put a pole near the loop's crossover.
- Fix: a small mirror part (W = 1, L = 20) in parallel with large fixed sinks, which keeps the
  mirror pole near 1 MHz; with Rz raised to 130 kohm the margin is 69 to 73 degrees.

## VG could not track VDD with a short second-stage sink
- Symptom: VG did not follow VDD closely enough for the supply-rejection plan with a shorter
  second-stage sink.
- Cause: the sink's low output resistance.
- Fix: the sink XMO at L = 8 um; VG follows VDD (44 to 46 dB at 10 kHz).

## Nulling resistor too small
- Symptom: phase margin near 55 degrees with Rz = 45 kohm (about 1/gm2).
- Cause: the zero sat on the right of the crossover.
- Fix: Rz = 130 kohm (res_high_po w = 0.5, l = 200) puts the zero near 0.3 MHz in the left
  half plane.

## Bias that did not start in a transient
- Symptom: the beta-multiplier bias stayed at zero current after a supply ramp in a transient,
  although its operating point was right.
- Cause: the first start-up did not move the bias out of its zero-current state in a transient.
- Fix: the injector feeds vbn, with a flag node held low by a gate capacitor while VDD ramps
  and a leak that pulls it low whenever the bias stops; the only DC solution is the running
  bias (startup bench, t_bias_us about 3 us at tt).

## Loop bench found the low-current state
- Symptom: the loop bench's operating point came out with the core at a few nA.
- Cause: the operating point alone does not see the start-up's action; the zero-current state
  is a DC solution of the core.
- Fix: .nodeset on the core's nodes; the bench prints VREF and the start-up injector's state
  so that a wrong state shows.

## nfet W = 0.42 um, L = 20 um rejected at ss
- Symptom: `Fatal` model error at ss for a narrow, long nfet in the op-amp's bias.
- Cause: that size falls in a bin whose ss parameters are invalid (as for the pfet above).
- Fix: W = 0.6 um at the same L.

## Corner shift lost by `alter delvto`
- Symptom: a mismatch study with `alter` of the threshold moved every corner to the same values.
- Cause: the alter replaced the kit's own corner shift of the parameter instead of adding to it.
- Fix: mismatch only through the kit's own switch and seeds (`.option seed=N`).

## Comparator pull-up leakage
- Symptom: leakage through the comparators' off-state pull-up and the string's header, both
  first drawn as lvt devices.
- Cause: the lvt devices' off current.
- Fix: pfet_01v8 at L = 0.5 um for the pull-up; the string header likewise pfet_01v8 W = 80 um.

## Wrong-way pulse at monitor enable
- Symptom: each comparator's output pulsed high for a few us after MON_EN rose, whatever its
  input (trip bench, transient).
- Cause: the first stage's output started from an undefined level while off.
- Fix: the first-stage output is held at VSS while off, so stage 2 starts with its output low
  and rises only if INP > INN.

## Slow comparator decision
- Symptom: 9 to 12 us to decide with 3 mV of overdrive.
- Cause: a load-sized second-stage pfet (W = 4, L = 8) on the first stage's high-impedance node.
- Fix: a small second-stage pfet (W = 1, L = 3.5), about 3 us; L = 3.5 also cuts the systematic
  offset under 0.1 mV.

## n comparator tail near triode at the lowest edge
- Symptom: the VREF low-edge comparator lost gain at ss, -40 C, 1.62 V (edge 0.73 V).
- Cause: an nfet_01v8 pair left the tail 15 mV out of triode.
- Fix: an nfet_01v8_lvt pair (tail 0.12 V out of triode).

## Mismatch seed set in .control does not repeat
- Symptom: two runs with `set rndseed` gave different mismatch draws.
- Cause: the kit draws its mismatch when the deck is read.
- Fix: `.option seed=N` in the deck's header (as sign-off writes it).

## Recovery after the zero state longer than the RESTART wait
- Symptom: the first whole-circuit run (selftest bench at tt, sequencer netlist in transistors)
  reached DONE with PASS = 0. VREF came back 75 us after the zero state ended; RESTART was 48
  cycles. A stimulus run of bgr and monitor alone gave 50 to 125 us over the corners and both
  supplies (ss, -40 C, 1.98 V the slowest).
- Cause: in the zero state VG rails high and the op-amp's first-stage output o1 falls to
  about 0.07 V, leaving about 2.4 V more across Cc (4 pF) than in regulation. On release only the
  fold current (0.13 uA) recharges it: 9.5 pC / 0.13 uA = 73 us.
- Fix: a clamp nfet (drain VDD, gate VG, source o1; off by 0.55 to 0.75 V in regulation) keeps
  o1 about one VGS below VG in the zero state, and RESTART is 96 cycles. The same stimulus run
  then gave 29 to 72 us of recovery; with the fold current doubled (next entry) 16 to 39 us.

## Whole-circuit run far over its time budget with the sequencer in transistors
- Symptom: one selftest run at tt took 5 min 38 s (the review's budget: 15 s).
- Cause: 1466 transistors of the synthesised sequencer switching on every 1 MHz clock edge.
- Fix: the plan's fallback, the RTL under d_cosim behind kit buffers in transistors: about
  20 s a run at tt and at ss_cold (with the clock as an analog pulse, see below). The idd
  bench keeps the netlist in transistors, for its clock and leakage current.

## d_cosim time reversal
- Symptom: with a d_osc clock fed straight to the RTL, the selftest bench stopped with
  `time reversal ... in Icarus Shim VPI` under sign-off, but ran clean with a bare ngspice
  call. With the clock as an analog pulse read by an adc_bridge it ran, until the first whole
  sign-off run: 1 of its 120 window_verdict runs (ff_hot, 1.98 V, sample 17) stopped the same
  way at 32 us, where MON_EN turns the monitors on.
- Cause: sign-off's ngspice settings include `ngbehavior=hsa`, under which (and, rarely,
  without it) the analog solver can reject a time step that lies past a digital event the
  co-simulated RTL has already taken; the RTL can't go back.
- Fix: the sequencer's synthesised netlist as XSPICE digital gates (synth/thule_seq_gates.ys,
  tools/yosys2xspice.py, cells/thule_seq_dig.spice), with the same transistor buffers at the
  boundary. XSPICE's own event nodes back up with the analog solver. With a digital clock a run
  takes about 10 s at tt and at ss_cold.

## Window bench stuck in gmin stepping
- Symptom: the first window bench (DC sweeps of the monitor's inputs with the bgr in the same
  deck) ran for over 12 minutes at tt under sign-off; the same deck ran in 3 s with a bare
  ngspice call.
- Cause: under the settings above every DC sweep point fell back to gmin stepping.
- Fix: trip points from slow transient ramps, up and down through each edge, their mean
  cancelling the comparator's delay (3.5 s a run).

## Test-mode loop figures from a leaking hold node
- Symptom: the loop bench's test mode gave VREF 0.978 V instead of about 1.0 V.
- Cause: the 1 Gohm feed that sets the held level for the operating point lost 2 mV to the
  switches' leakage, and 2 mV at the op-amp input is 21 mV at VREF.
- Fix: a 1 Mohm feed for the test-mode operating point.

## Start-up over 50 us at ss, -40 C with 20 pF on VREF
- Symptom: the first whole sign-off run gave startup_20p 54.1 us at ss_cold on the 10 us ramp
  (40.4 us with 2 pF).
- Cause: at power-up VG follows VDD up (the mirror's capacitor to VDD), and must then fall
  about 1.3 V; it slews at the fold current over Cc, 0.13 uA / 4 pF, and the bias current is
  lowest at -40 C.
- Fix: the fold current doubled (top sources W = 20 um, cascodes and mirror part widened):
  44.7 us in the same stimulus run, and the restart after the zero state about halved. The
  op-amp's offset sigma rose from 0.48 to 0.52 to 0.54 mV (opamp bench, budget 0.55 mV).
  Wider top sources at the same current (W = 40) made it worse, 59.8 us, by loading the bias
  node vbt.

## Two op-amp devices of one name
- Symptom: found while resizing: the op-amp netlist held two instances named XM2 (a mirror
  part and the second-stage pfet). ngspice ran it, but the fault run planted every XM2 fault in
  the first of them, so the second stage's six faults were never simulated and the mirror
  part's were counted twice.
- Cause: a copied line kept its name.
- Fix: the mirror parts are XMR1 and XMR2; tools/faults.py now stops on two devices of one
  name in a cell, with a test.

## Test-mode phase margin of 29 degrees at ss_cold (a bench fault)
- Symptom: the loop bench gave a test-mode phase margin of 29 degrees at ss_cold, 57 at
  ff_hot and 89 at tt, with the test-mode crossover at 14 kHz at ss_cold.
- Cause: the bench set TM from `v(vdd)` after its AC runs, when that name is the AC vector (1 V
  of AC drive), so TM sat at 1.0 V; at ss, -40 C, the switch S2 was then barely on and OPN
  hung on its own gate capacitance.
- Fix: the bench keeps the supply's DC value from the operating point and sets TM to it:
  89 to 94 degrees at the three corners. Larger hold capacitors, tried first, changed nothing,
  which pointed at the switch.

## Loop bench: a wrong print and a feed resonance
- Symptom: reading the loop bench again, `opnt_v` printed the supply (1.8 V at tt), and the
  test-mode gain margin came out as -88 dB.
- Cause: a line that keeps the supply's value had been put between the measure of OPNT and its
  print; and the 1 MH feed that sets the held level for the operating point resonated with the
  op-amp's input capacitance near 100 Hz, where the phase passes -180 deg at high |T|.
- Fix: the print follows its own measure; the feed is 1e12 H, whose resonance lies under the
  sweep. The margins did not move (test-mode phase margin 89.2 to 93.6 deg); the test-mode gain
  margin is now 17.3 to 19.5 dB. Phase and gain margin are now computed by tools/measure.py loop
  from the written return ratio, with tests, in place of a second copy in the deck's measures;
  the deck no longer repeats the psrr bench's supply rejection.

## vref bench: a measure of an expression
- Symptom: the vref bench stopped at ss_cold and ff_hot with `no such vector as
  v(xdut.opp)-v(xdut.opn)`.
- Cause: ngspice's `meas ... find` takes a vector, not an expression.
- Fix: OPP and OPN measured one by one and subtracted; the measures also got names of their own
  (m_...), so that each figure is printed once and counted once by sign-off.

## CI failed on a pending row with nothing under it
- Symptom: the first clean-clone CI run ended SIGNOFF FAIL: `nothing fails under the pending
  row thule:spec:false_fail`.
- Cause: false_fail is a stretch row; its missing bench is noted, not failed.
- Fix: the row was removed; the unbuilt false-fail run stays listed under the project's own
  key `falsefail`.

## Box TC curve peaked near 5 C
- Symptom: the first crossing run (docs/crossings.md) gave 65.8 to 82.2 ppm/C at fs; a tc run
  on the core's drawn units (res_high_po_0p69) showed VREF peaking near 0 to 5 C at tt, with
  4.6 mV lost from 5 to 105 C against 0.9 mV from 5 to -40 C.
- Cause: R2/R1 = 49/5 left the PTAT share short of the flattest point; the hot side of the
  parabola spans most of the range.
- Fix: R2a = R2b = 51 units (50 put the peak near 30 C, 53 near 100 C: one unit moves it by
  about 28 C), R3 = 41 for VREF near 1.000 V. tc at the locked corners 31 to 33 ppm/C, 28 to
  52 at the crossings (development runs of the tc bench on the schematic; the record is the
  crossing run).

## Mirror gate 24 mV over its low edge at a cold crossing
- Symptom: window margin 23.8 mV at sf, res low, -40 C, 1.62 V (first crossing run).
- Cause: slow pfets at -40 C give the mirror its largest VSG, and VG (0.234 V) came within
  24 mV of the 0.13 VDD edge (0.21 V at 1.62 V).
- Fix: the edge at 0.12 VDD (one string unit moved from segment 1 to segment 2): 46 mV there.

## Loop bench could not read four crossings
- Symptom: the first crossing run's loop rows had no figure: at four cold crossings
  tools/measure.py stopped with "T(0) is not positive" in test mode.
- Cause: the test-mode loop's dominant pole lay under the sweep's 1 Hz start, so T at 1 Hz
  already had a phase past -90 degrees and a negative real part; the check read that as
  positive feedback.
- Fix: the sweep starts at 10 mHz (and the hold feed is 1e16 H, resonating near 2 mHz, under
  it); the measure keeps its check.

## psrr bench: a vector that was not saved
- Symptom: the psrr bench's new VREF-leg part stopped with `RHS "v(vdd) - v(vg)" invalid`.
- Cause: the deck's `.save` list did not hold v(vdd).
- Fix: v(vdd) saved.

## selftest bench: a figure printed twice
- Symptom: `vref_restart_peak_v` came out as a range ("0.99984..0.99984") in `signoff sim`.
- Cause: the measure's vector had the name of the echoed figure, so the log held the line twice.
- Fix: the measure is m_restart_peak; only the echo carries the figure's name. Every new
  measure of the deck starts from a value that reads as a failure (999 mV, 9.99 V), so a measure
  that fails cannot keep an old value.

## Op-amp bias dead, hot, at 1.62 V (design review R10)
- Symptom: VREF about 1 uV 150 us after the ramp at fs, 105 C (10 us ramp) and at ss, 105 C
  (1 ms ramp) in the first crossing run; bias_err -99%.
- Cause: the bias start-up's flag node rode up with VDD through the copy's well capacitance;
  the start-up rested on a leakage race (XSPD against XSC) and on XSCAP's charge.
- Fix: a DC current comparison at the flag: a fixed reference current (a long pfet_01v8 stack
  into an nfet mirror) pulls it down, a copy of the bias from vbp pulls it up. Any injected
  current makes the beta multiplier's only solution a bias at or above its running value, and a
  dead bias leaves the flag low by DC. Every crossing starts (docs/crossings.md).
- On the way: a first comparator with an nfet copy of vbn and the injector pulling vbp saw the
  injector's own current (the bias overshot 150%); the copy moved to vbp, the branch the
  injector does not feed. An nfet W=0.42 L=20 was rejected at ss (`Pclm is not positive`):
  other sizes.

## Start-up overshoot of 25 to 43% (design review R12)
- Symptom: VREF peaked at 1.25 V at tt and 1.40 to 1.43 V at ff_hot after the 10 us ramp,
  1.22 V at ss_cold after the 1 ms ramp; the restart after the zero state peaked at 1.24 V (tt),
  1.41 V (ff_hot) in the selftest bench.
- Cause: the step injector held the op-amp's first stage railed until the core current passed
  about 60%; o1 then had to slew back across Cc at the fold current while VG kept falling. On
  the 1 ms ramp, o1 wound up to VDD while the supply was too low for the mirror.
- Fix: a proportional injector (a follower on VBE of a small pnp against the copy leg's Rs
  voltage) whose error tapers to zero as the core current nears the point where the core's own
  error turns positive; a common-mode part of the injection keeps the input pair out of triode
  at fs, 105 C; an anti-windup nfet XVF on o1. Peaks now 0.997 to 1.011 V at the locked corners
  (schematic, startup and selftest benches) and at most 1.015 V over the crossings.
- On the way: the proportional injector first leaked 5 nA into OPNT at fs, 105 C (+2 mV on
  VREF): an equal lvt device on OPP balances it. XVF at W=40 cut the op-amp's gain at low VG
  (o1 is about a gigaohm): W=4. ss_cold with 20 pF took 47 to 49 us: the top-source bias leg's
  current doubled (39 us). Rejected: a flag-gated kick on the bias legs (the legs overshot,
  68 us) and a 4x-area injector mirror (a slower node, worse cold overshoot over the seeds).

## Layout: first DRC and LVS runs
- Mirror capacitor: capm.11 (MIM spacing to unrelated metal3) from a metal3 bridge to the bottom
  plate. Fix: the plate is reached through the generator's via3/metal4 contact strip.
- met3.6 (minimum area) at isolated via stacks: 0.5 um metal3 and metal4 pads.
- The core's resistors extracted as res_generic_po: Magic's DRC switches the output style, so a
  GDS written after a DRC run lacks the RPM layer. Fix: every GDS is written first, DRC last.
- mcon.2 at the corners of the pnp array's VSS ring: the upright contact rows stop short.
- met1.2 from a 0.12 um gap between a tap strip and its extension: they overlap.
- LU.3 (p-diffusion over 15 um from a well tap) on 20 um pfets: a second li tap strip.
- A short of zd to VSS in the start-up (met3.2): a capacitor lead's via stack dropped inside a
  track channel. Fix: leads run where no track passes.
- LVS refused the op-amp and start-up while their netlists held the estimated wire loads (ideal
  capacitors): they went once the leaves were drawn; the extraction carries the wiring.

## The proportional injector of e53d26b rested at 38% of the current on two seeds (extracted leaves)
- Symptom: the first sign-off run on the extracted leaves (clean clone of commit feede15) gave
  startup_seeds 150 us at ss_cold for samples 4 and 10 (VREF 0.379 V, the bias running), and the
  window bench's margin -352 to -472 mV for the same samples.
- Cause: the injector's error was the 0.8x difference of two mirrored currents of 5x and 4.2x,
  about 1.3 sigmas of their mismatch at -40 C; a seed could cancel it with the core still short
  of the current where its own error turns positive.
- Fix: OPP's share 2.1x against OPNT's 4.1x (a 2.1x error, five sigmas), an off pfet for the
  leakage balance, and the diode XMPD W=1.45 for the scale (W=1.2 overshot to 1.14 V at
  ss_cold, W=2.4 took 63 us at fs_hot with 20 pF). The seed overshoot is not fixed (pending).

## Test mode moved VREF by 11% on the extracted leaves
- Symptom: the same run failed window_verdict in 46 of 120 runs and function at ss_cold: PASS
  read 0 with VREF back at 0.997 V. The monitor's bits showed VREF over its high edge in the TEST
  state (1.107 V at ss_cold).
- Cause: TM's edge couples into VTS and OPN through the extracted wiring (4.3 fF to VTS,
  0.6 fF to OPN): VTS stepped 3.9 mV on 0.5 pF and then grew to 10 mV (OPN's capacitance to the
  input pair's source follows the loop). The schematic, without the wiring, moved 0.4 mV.
- Fix: the hold capacitor CH 30 x 30 um (about 1.8 pF): ss_cold passes.

## Supply rejection at the new corner fs_hot close to its limit
- Symptom: psrr_10k 39.95 dB at fs_hot in that run (40 asked); 40.08 dB with the start-up as
  now (psrr bench, extracted, development run). Not mended: it stands at the limit. Later figures
  and what was tried: "The anti-windup's leakage took the supply rejection under 40 dB" below,
  and docs/opamp.md.

## The sequencer's netlist in transistors runs the self-test short (design review R15, R19)
- Symptom: benches/selftest_tr.sp (the whole self-test at tt with the sequencer's synthesised
  netlist in transistors, CLK through 1 kohm with 5 ns edges) read fail: DONE rose at 163 us
  instead of 258.5 us, PASS 0 (signoff sim at tt, extracted bgr); in the clean-clone CI run of
  commit 335e022 BUSY fell at 32.0 us and DONE never rose.
- Cause, as first written here: the kit's flip-flops taking D on the wrong clock edge. That was
  not shown, and it was wrong (design review R19): the kit's cells compute their functions, and
  the stimulus released RST_N on a clock edge. What was shown since (docs/seq_trace.md): the
  sequencer's netlist alone, with its Icarus run of the same stimulus compared flip-flop by
  flip-flop and cycle by cycle (`make seq-trace`), differs with ngspice's default tolerances from
  the edge into ON (10.75 us), with chgtol = 1e-17 and reltol = 1e-4 from 35.75 us (a counter bit
  changing twice or not at all at an edge), and matches over 80 us with those tolerances and a
  10 ns time-step limit: the simulator's time steps, not the cells.
- Earlier attempts, each on the sequencer alone (280 us, 7 to 12 minutes a run): (1) as built,
  default time step: BUSY never rose; (2) junction areas on every cell transistor and an
  estimated wire load on every net: the waits ran short; (3) the same with gear integration: BUSY
  2 us early and the ON wait 12 cycles long.
- Fix: RST_N and START change in the clock's low phase; chgtol = 1e-17, reltol = 1e-4 and a 10 ns
  step limit in the bench; the bench reads pass only with DONE on the RTL's edge. With the two
  tolerances and no step limit the whole self-test read PASS but DONE came four cycles early.
- Status: mended in simulation: with the step limit the whole self-test reads pass at tt with
  DONE on the RTL's edge (84 min, a development run with no time-out, docs/seq_trace.md). That
  is longer than the bench's 10-minute time-out, so in CI the row has no figure and stays in
  signoff/pending.
- Three attempts at a run that fits CI (the sequencer alone against its Icarus run, 200 us,
  development runs of 2026-12-26, docs/seq_trace.md): ngspice's defaults with the 10 ns step
  limit (about 10 min) differ from 73.75 us; chgtol = 1e-17 with the limit (about 19 min) and
  reltol = 1e-4 with the limit (13 min 55 s) differ from 3.75 us. Only the two tolerances with
  the limit match, and with them the sequencer alone takes 43 min, so no cut of the record or of
  the analog part brings the whole run under the time-out; the row stays in signoff/pending.

## A comparator stuck high read like a good one
- Symptom: the logic bench's first runs around the model read pass with a_lo stuck high and
  with g_lo stuck high (development runs of tests/rtl/tb_thule_logic.sv).
- Cause: both bits are 1 in every state that the sequencer sampled with the monitors on (VA is
  above its low edge in normal and test mode and is not checked in the zero state; VG is above
  its low edge always).
- Fix: off_ok, latched at the end of the OFF state: all six bits must read low with the monitors
  off, as the comparators hold their outputs low. Every stuck-high bit now reads fail. VA's and
  VREF's high-edge bits stuck low still read pass (no state takes those nodes above their high
  edges): listed misses of the logic bench, in signoff/pending.

## Test mode still lifted VREF by 45 to 65 mV on the extracted leaves
- Symptom: the model bench's dvref_tm_mv (extracted leaves, development runs at the five
  corners): +54 mV at tt, +47 ss_cold, +65 ff_hot, +45 fs_hot, +54 ss_hot; 2.6 mV on the
  schematic. In the falsefail bench (10,000 model draws at 1.62 V) every failing draw was VREF
  over its high edge in the TEST state: false-fail rate 0.02 to 0.71% against the stretch row's
  0.1% (clean-clone CI run of commit ce245a8).
- Cause: in the start-up's first row, TM's metal3 track and metal2 riser ran beside those of
  VTS, the hold node (the tracks and risers follow the order in which the nets first appear in
  the row): 6.6 fF from TM to VTS stepped VTS up 5.1 mV when TM rose, and VREF follows VTS about
  10.6 times. Removing that one coupling capacitor from the extracted netlist took back 61 mV;
  TMB's 0.8 fF gave -7 mV, the switches' own charge -1.2 mV, the hold node's droop over the
  test state under 2.4 mV (ff_hot).
- Fix: the row's order in layout/startup.tcl puts VSS, TMB and TM first and OPN, OPNT and VTS
  last, beside static nets: TM to VTS 0.3 fF. dvref_tm_mv -0.4 (tt), +1.4 (ss_cold), -6.4
  (ff_hot), +0.3 (fs_hot), -0.2 mV (ss_hot); false-fail rate 0% at all five corners, the
  model's least window margin over the draws 19.8 mV (ss_cold) to 40.9 mV (fs_hot) (model and
  falsefail benches, extracted leaves, development runs).

## VREF's mismatch is twice the plan
- Symptom: the budget bench (extracted leaves, tt, 20 seeds, the kit's mismatch switched on one
  device group at a time) gave 18.6 mV root sum square (op-amp devices 9.6, mirror 6.2,
  res_high_po 14.7, pnp 0.5 mV) and 20.1 mV with all mismatch on, against the architecture's
  11 mV; over 100 seeds the 3-sigma bound was 46.9 to 51.7 mV (design review R17).
- Cause: the res_high_po units: bodies 10.8 mV, heads 8.4 mV (the heads' mismatch was not in the
  plan), most of it the R2a/R2b tap ratio (30 of 51 units), which acts as an offset at the
  op-amp's input and is amplified about 15 times.
- Fix: every core unit 1.41 x 20.3 um instead of 0.69 x 9.4 um, the same value, so every ratio is
  the same unit count: resistors 6.2 mV, budget 13.45 mV (op-amp 10.8 mV now leads); over 100
  seeds sigma 11.9 to 12.2 mV and the 3-sigma bound 36.9 to 38.7 mV at the five corners
  (sign-off run on a clean clone of commit 8c46b61, extracted). The stretch row (11 mV) is still
  missed: signoff/pending.

## The model's DC temperature sweep under sign-off's ngspice settings
- Symptom: the model bench's DC sweep took about 40 s at tt (3 s in a bare ngspice run) and VREF
  moved by up to 0.46 mV with the path the sweep took to reach a temperature.
- Cause: sign-off's ngspice start-up file sets ngbehavior=hsa; the operating point then needs
  about 8 times the Newton iterations when the temperature steps. An operating point of bgr with
  MON_EN = 1 did not converge at all and fell back to a wrong transient state.
- Fix: `dc temp` with reltol=1e-5 vntol=1e-7 in normal mode (MON_EN = 0), which gives the window
  bench's VREF within 0.01 mV at tt.

## The later release wound the loop up after the slow ramp at ss_cold
- Symptom: with the injection made to end at 70% or more of the core current (design review
  R18), VREF peaked at 1.10 V (1.62 V) and 1.13 V (1.98 V) over 20 seeds at ss_cold after the
  1 ms ramp (startup bench, extracted leaves, development run).
- Cause: the injection keeps pushing while the supply is still too low for the mirror; the
  anti-windup XVF (W=4) no longer kept o1 off the rail: o1 sat about 0.15 V under VDD.
- Fix: XVF W=8 (those seeds 1.00 to 1.02 V), then W=6 (W=8 cost supply rejection, below).

## The later release overshot when hot, after the 10 us ramp
- Symptom: the crossing run gave 1.101 V at ss and 1.095 V at sf, passives low, 105 C, 1.98 V
  (x_startup_peak), and one seed of 20 at ff_hot 1.067 V (startup bench, extracted leaves).
- Cause: the loop slews VG at about 100 mV/us there; the op-amp's input pair loads the taps
  (about 60 kohm) with a few pF, so the taps see the core about 0.25 us late and VG runs 25 to
  30 mV past its working point. Releasing earlier (XSK W=8 to 8.8) or injecting less (0.5x,
  0.75x) lowered the peak but pushed the start-up at fs_hot with 20 pF past 50 us or the
  release under 70% (docs/startup.md has the table).
- Fix: speed-up capacitors across the upper part of each R2 string (VA to OPNT, VB to OPP):
  three MIM squares a side left 1.058 V at that crossing, four give 1.047 V (crossing run of
  commit 875a50e); the loop's phase margin rose too (64.8 to 76 deg at ss_hot).

## The anti-windup's leakage took the supply rejection under 40 dB
- Symptom: psrr_10k 39.93 to 39.98 dB at fs_hot with XVF at W=8 (psrr bench, extracted), 40 dB
  asked.
- Cause: at the working point XVF is in weak inversion; its current, moved by VG (which follows
  VDD) against VBN (which does not), flows into the first stage's output o1.
- Fix: XVF W=6 (40.25 dB), which still holds the slow ramp at ss_cold. The 43 dB aim is not met;
  what was tried: docs/opamp.md.

## A release that moved under 70% when the core changed
- Symptom: with XSK at W=8.8 the release was 70.0% at ff, -40 C, 1.62 V on the old core and
  69.4% on the core with its wider units and speed-up capacitors (release bench, schematic).
- Cause: the release is set by XSK's width in proportion; 0.3 points of margin were lost to the
  core's change.
- Fix: XSK back to W=9 (70.3% there); the speed-up capacitors carry the hot overshoot that
  W=8.8 had been meant to ease.

## A seed study without sign-off's start-up file drew other mismatch
- Symptom: 24 seeds at ss, res low, -40 C, 1.98 V gave 0.96 to 1.03 V in a development run,
  while the same seeds under sign-off's runs peaked elsewhere.
- Cause: the run folder lacked sign-off's .spiceinit (ngbehavior=hsa and the other settings), and
  with it the kit's mismatch draws differ.
- Fix: development runs copy the .spiceinit of a sign-off run folder next to their deck.

## Two cuts of Rs and the sink that overshot cold
- Symptom: with the sink XSK added (release at 70% or more), Rs of 16 units with XSK W=7.6 peaked
  at 1.08 V without mismatch, and 20 units with W=9 at 1.14 V in one seed of eight, at ss, res
  low, -40 C, 1.98 V after the 10 us ramp (startup bench, extracted leaves).
- Cause: a smaller Rs with a larger sink gives the same release but a steeper injection near it,
  which the loop carries on past the working point.
- Fix: Rs of 24 units (2.41 Mohm) with XSK W=9 and the injector scaled to a third.

## Two more attempts at VREF's mismatch: the op-amp's pfet_01v8_lvt devices
- Symptom: after the core's wider units the budget bench gave 13.45 mV (20 seeds, extracted, tt;
  11 mV planned), with the op-amp group (pfet_01v8_lvt, nfet_01v8, nfet_01v8_lvt) leading at
  10.81 mV. With that group split by model in the same deck over 100 seeds (development run,
  2026-12-25, extracted leaves, tt): pfet_01v8_lvt 8.23 mV, nfet_01v8 4.94, mirror 4.28,
  resistors 5.91; root sum square 12.05 mV (the pnps' 0.74 left out), all mismatch on 12.17.
- Cause: the lvt part is the input pair (1600 um2 a device) and the top sources XT1/XT2
  (400 um2 a device; their current mismatch reaches the input through the fold); the
  kit gives pfet_01v8_lvt 10.9 mV um of threshold mismatch, about three times nfet_01v8's.
- Attempts (development runs: the same split deck at tt over 100 seeds with the op-amp's
  schematic and the other three leaves extracted; the start-up bench with the same netlists at
  ss, passives low, 105 C, 1.98 V, the crossing where the hot overshoot is worst, and at ss_cold,
  both ramps, 2 pF). As built on the schematic: lvt 6.17 mV, root sum square 10.67 mV; peak
  1.030 V hot; start-up 26.7 us at ss_cold.
  1. Input pair at twice the area (W=200 L=16, sixteen fingers): lvt 4.85 mV, root sum square
     9.76 mV; the hot peak 1.239 V. The pair's gate capacitance on the taps is what delays the
     loop in the hot overshoot (entry "The later release overshot when hot" above); twice of it
     undoes the speed-up capacitors.
  2. Top sources XT1/XT2 and their diode XTBP at four times the area (each two W=40 L=20 in
     series): lvt 5.06 mV, root sum square 9.91 mV; the hot peak 1.059 V, and the start-up at
     ss_cold 49.8 us with 2 pF (26.7 before; 50 allowed, and 20 pF is slower still): vbt settles
     across four times the gate (the top sources' comment saw the same at W=40).
  With both: lvt 3.75 mV, root sum square 9.13 mV, hot peak 1.272 V.
- Fix: none landed. Neither enlargement holds the start-up without its own cure (more speed-up
  capacitance for the pair's load; a stronger top-bias leg for vbt), which would move the
  supply rejection, the loop and the drawn op-amp again; the stretch row stays in
  signoff/pending with its best figure (13.45 mV, the row's 20 seeds), after three recorded
  attempts (the core's units, above, and these two). On the op-amp's schematic the same split
  gave 10.67 mV as built against 12.05 mV extracted; written as runs, not explained: the devices'
  sizes are the same in both netlists, the fingers split as drawn gave 10.89 mV, and two
  100-seed estimates of one sigma differ by 10% at one standard error.

## Two fault runs timed out on a loaded machine
- Symptom: a clean-clone CI run of commit a81d1cb (2026-12-25, 39 min 12 s, while development
  runs shared the machine) gave fault_coverage 65.43% (212 of 324) against 66.05% in the run of
  8c46b61 on the same circuits: the op-amp's XBR open at drain and open at source read
  `sim-failed` (time-out), counted as escapes.
- Cause: tools/faults.py stopped a run after 900 s; the XBR drain open's run took 497 s alone on
  one core, so six fault runs side by side with other loads went past 900 s.
- Fix: the hang guard at 1800 s. A run that times out still counts as an escape.

## The cascoded mirror first made supply rejection worse
- Symptom: with all three legs cascoded (bgr_mirror's schematic beside the other leaves
  extracted) the VREF leg's own rejection at 10 kHz rose from 32.1 to 54.3 dB at fs_hot, but the
  whole reference fell from 40.27 to 38.55 dB (psrr bench), under the specification's 40 dB.
- Cause: the 40 dB had been the leg's error partly cancelling a second one, VG failing to follow
  VDD at 10 kHz; with the leg's error gone the second stood alone. Most of it was the drawn
  op-amp's VSS-referred capacitance on the Miller path: dropping the extracted capacitors one at
  a time (338 runs) raised the figure most for ncz to VSS (33 fF: the nulling resistor's bar on
  o1's side, to the substrate), o1 to vrb (28 fF) and o1 to VSS (14 fF); with every extracted
  capacitor of the op-amp dropped it read 44.3 dB, the schematic's figure.
- Fix: the nulling resistor moved to VG's side of the Miller capacitor (o1 - Cc - ncz - Rz - VG:
  the same series RC, 41.74 dB), and the op-amp's risers and channel tracks ordered so that the
  VDD-following nets (vbp, vbt, vpc, o1, ncz, VG) lie beside VDD and each other, not beside VSS
  or the inputs (42.42 dB with the risers, 44.11 dB with the tracks too, every leaf extracted).

## The release bench read "VREF does not rise" after the cascodes
- Symptom: `make release` stopped at its first table: tools/release.py found VREF falling along
  the sweep.
- Cause: with the core off the VREF leg's cascode leaks, and VREF at 0.7 uV wandered by 3 pV
  between two points of the sweep; the check took any fall at all as a sweep that does not run
  the core up.
- Fix: the check allows a fall of up to 1 uV between points (a test holds a 3 pV wander and
  fails a 10 mV fall).

## The cascoded mirror moved the temperature curve's peak to the hot end
- Symptom: with the mirror cascoded and the core unchanged (R2 51 units, R3 41), the sign-off
  run's tc_box read 53.9 to 64.1 ppm/C (fs_hot to ss_hot; 60 allowed, 36.4 ppm/C at most
  before); VREF peaked near 90 to 100 C instead of mid-range (tc bench, extracted leaves).
- Cause: the uncascoded VREF leg lost current to its own output conductance as VA fell with
  temperature (its drain-source voltage against the A leg's grows by about 2 mV/K), a negative
  TC that the 51-unit R2 strings had been balanced against. The cascodes removed it.
- Fix: R2a and R2b 49 units (tap 29, k = 0.59 as before) and R3 40 (VREF 1.005 V at tt): 20.0 to
  31.9 ppm/C at the five corners, peaks at 25 to 35 C (tc bench, core's schematic, the other
  leaves extracted); 50 units gave 33.8 to 40.4 ppm/C and VREF 0.990 to 0.995 V.

## The start-up's release fell under 70% with the cascodes, and more sink overshot when hot
- Symptom: after the cascodes and the 49-unit strings the release bench gave 66.4% at ff, -40 C,
  1.62 V (design review R18 asks 70% or more). Raising XSK's width to 9.6 and 10.2 um lifted it
  to 68.5 and 70.9% but VREF then peaked at 1.081 and 1.138 V at ss, passives low, 105 C, 1.98 V
  after the 10 us ramp (startup bench, extracted leaves; 1.025 V with W=9).
- Cause: the release's PTAT part (the sink Isk) grows from cold to hot while its CTAT part
  (VBE/Rs) falls, so a wider sink lifts the hot release (already the highest) more than the cold
  one; near 80% and above, hot, the core arrives at its working point with the op-amp still
  slewing.
- Fix: more of the release from VBE/Rs and less from the sink: Rs 18 units (from 24), XSK W=7.5
  (from 9). The release is 71.4 to 78.4% over the corners and supplies, nearly flat in
  temperature, and that crossing peaks at 1.019 V; the cost is the start-up with 20 pF at
  fs_hot, 49.35 us (47.55 before; 50 allowed), docs/startup.md.

## An unlimited slew boost slammed VG at cold, 1.98 V
- Symptom: a copy of the start-up's injection into the op-amp's o1 (gated by the injector's
  mirror gate NI, 1:1, no limit) cut the 20 pF start-up at fs_hot from 49.35 to 29.5 us, but
  VREF peaked at 1.86 to 1.88 V at ss, -40 C, 1.98 V after the 10 us ramp over seeds, 1.112 V
  in startup_peak_seeds at ss_cold and 1.096 V at ss_hot with 2 pF (startup bench, extracted
  leaves, the op-amp's schematic).
- Cause: the injection is sized for the worst start, so cold at 1.98 V it is about ten fold
  currents; VG was driven far below its working point and the boost, gated by NI alone, ended
  only when NI recovered, which is slow.
- Fix: a limit of one fold current (XSL, the fold's top-source size and gate) and a detector
  of the mirror's current (XBC, XBK) that opens the boost's switch XSW at about a tenth of the
  working current (docs/startup.md).

## A limited boost with a short gate still overshot and leaked into VREF
- Symptom: with the limit (XSL W=20 or 40, L=20) but the NI gate XSB at L=1 and no detector,
  the 20 pF start-up at fs_hot took 35.6 or 33.0 us, but VREF peaked at 1.049 to 1.051 V at
  ss_hot with 2 pF and 1.033 V in one seed at ss_cold; VREF at fs_hot in regulation moved by
  -13 mV.
- Cause: the boost ran until NI rose, past the point where the core was already coming up; and
  XSB at L=1 leaked into o1 in regulation hot, an offset current on the loop's high-impedance
  node.
- Fix: XSB at L=4, and the detector-switched XSW (thick oxide) in series, which ends the boost
  once the mirror conducts; VREF in regulation is the same to 10 uV with and without it (vref
  bench at fs, 27 C and 105 C, schematic). A limit of two fold currents (W=40) saved 0.7 us more
  but peaked at 1.034 V at ss_hot, so one fold current was kept.

## The power-up self-test's record read nothing at 1.98 V
- Symptom: with the selftest bench's end moved to 266 us after RST_N's release (tend, from the
  ramp), every run at 1.98 V printed no VREF, DONE or PASS at the end, and the rows over seeds
  had no value there (`signoff sim signoff/thule.toml selftest --corner tt`, 2026-12-25); the
  runs at 1.62 and 1.8 V read as before.
- Cause: the measures took "at" the record's last time point as printed by ngspice with six
  digits, which rounded past the record's end at 1.98 V (274.182 us).
- Fix: the measures read 10 ns before the last point (benches/selftest.sp, and the same in
  benches/rerun.sp).

## The rerun bench found the START run's BUSY on the supply ramp
- Symptom: the first run of benches/rerun.sp at tt gave a guard of the wrong length and BUSY's
  times at the power-up.
- Cause: BUSY is high from reset, so on the supply ramp it rises with VDD and crosses VDD/2
  once before any run; the START run's rise is BUSY's second, not its first.
- Fix: the bench takes BUSY's rise 2 (and DONE's rise 2, RST_N's rise 2) and says why beside
  the measure.

## The faults bench cut short on a loaded machine
- Symptom: in the clean-clone CI run of commit 29566a4 (44 min 55 s, green) the row
  fault_coverage had no value: "the command of bench faults had not finished after 30 minutes".
- Cause: the fault runs add up to about 29 min at six at a time on a quiet machine, and
  development simulations shared the machine during that CI run; the bench's hang guard was
  30 min, with no room for load.
- Fix: the guard is 50 min (signoff/thule.toml); the clean-clone CI runs of commits d815051
  and fac37b4, on a quiet machine, measured the coverage (59.64%) in 36 min 10 s and 34 min
  13 s in all.

## CI over its budget: a time-out at the end of the run
- Symptom: the clean-clone `.ci/run` of commit 2e8d30b was green but took 50 min 39 s (45 min
  is the budget).
- Cause: selftest_tr, now with the 10 ns step limit, cannot finish in CI (about 84 minutes a
  run); sign-off started it 26 minutes in and it ended at its 20-minute time-out, last of all;
  an 84-minute development simulation shared the machine.
- Fix: the bench's time-out is 10 minutes (it gives no figure in CI either way; its row stays in
  signoff/pending with the development run's result), and development runs stay off the machine
  while CI runs.

## Fault coverage under the stretch row's 90%: three attempts (design review R16, R21)
- Symptom: the self-test detects 230 of the specification's 384 device faults, 59.9%, by the IP's
  own verdict (faults bench, schematic leaves, tt; clean-clone CI runs of commits 2e8d30b,
  b74b7f0, d77f7a3 and d902f8e); 90% is asked (stretch row fault_coverage). The escapes: 6 wrong
  references read good (gate shorts in the op-amp's first stage), 69 with no visible effect in
  normal mode, 47 gate opens, 23 shifts inside every window, 9 diode-connected shorts.
- Attempt 1 (landed, commits 8cc390b and 97f3369): RESTART cut from data (48 cycles for 96) and
  the high-edge check (HIGH, HC). 229 to 230 detected: one source open more. The shorter wait was
  expected to catch faults that slow the restart; in the clean-clone run of d77f7a3 the escapes
  restart in 6.7 to 41.3 us (fault-free 15.03 us; the slowest two are the slew boost's XSL
  gate-drain and XSB gate-source shorts), inside the 47 us wait, which the slowest good restart
  (32.66 us, at a crossing) sets with its margin.
- Attempt 2 (not landed): a step that takes the op-amp's bias through its own start-up. Each of
  the 154 escaping faults' self-test decks of the clean-clone run of d77f7a3 (its faults bench's
  folder: the bgr leaves' and the monitor's schematics, the sequencer's gate view) ran again with
  an ideal switch (100 ohm, ngspice `sw`) from the op-amp's bias line VBN to VSS added in
  bgr_opamp and closed from 98.5 to 114 us, the first half of the zero state, so the bias has to
  start again through XSR1..5, XSRD, XSRM, XSC and XSS at a steady supply before the zero check
  and the restart (development run, 2026-12-26, tt, four at a time, ngspice started from
  sign-off's .spiceinit as the bench's runs are). The fault-free deck passes (restart 15.03 us,
  VREF 1.0046 V, as in the bench's own run). 8 of the 154 then read fail, all opens of the
  start-up's reference (XSR2 source; XSR3, XSR4, XSR5 drain and source; XSRM source): a reference
  of at most VDD / 100 Mohm, 18 nA, through the open starts the bias late or never. 238 of 384,
  62.0%, at most: a real switch and its control add devices, whose own faults count in the list if
  they sit in the op-amp. No gate open and no other class changed verdict. Not landed: 8 faults
  for a new sequencer output, a switch and its model; kept as the later power-down mode's test
  step.
- Attempt 3 (not landed): a check of the op-amp's input offset, which the six wrong references
  carry into VREF. The same 154 decks ran again with OPP - OPN saved (development run, 2026-12-26,
  four at a time, sign-off's .spiceinit): the fault-free part ends at -0.14 mV; XN1B gate-source
  and XN1C gate-drain shorts +8.06 mV (VREF 1.136 V), XN2B gate-source and XN2C gate-drain shorts
  -8.23 mV (0.869 V), XC2 gate-drain short -6.12 mV (0.905 V), XTC1 gate-drain short -6.31 mV
  (0.902 V); every other escape within -0.97 to +1.68 mV (XBK's gate-drain short +1.68 mV, VREF
  1.044 V). Good parts: OPP - OPN at bgr's operating point over the 100 seeds of the vref_seeds
  decks of the same clean-clone run (bgr's extracted leaves), at the five corners' process and
  supply at 27 C and at -40 C (ss, 1.62 V) and 105 C (ff, fs, ss): mean -0.06 to -0.33 mV, sigma
  0.47 to 0.50 mV, extremes -1.42 and +1.43 mV (at 27 C each seed's VREF is the CI run's own, to
  the printed digit). An ideal window of +/- 4 mV standing in for the check reads every good seed
  inside and those 6 outside: 236 of 384, 61.5%; with attempt 2, 244, 63.5%. A real comparator at
  +/- 4 mV needs its own offset under about 0.4 mV sigma so that the good part's 6-sigma edge (3.3
  mV) and the faults' 6.1 mV both keep a margin, plus two bits, a state that shows each bit can
  rise, and the model's and the false-fail bench's part for it. Not landed in this change.
- Cause: the fault model and the self-test's kind. The 9 diode-connected gate-drain shorts leave
  the netlist as it was; the 47 gate opens (100 Mohm with 10 fF) carry no DC current and settle
  before any check, and none changed verdict with the bias restarted (attempt 2). Of the 69 idle
  faults, 19 sit in the start-up's reference (a stack of five, so that one short changes little,
  and opens that the power-up hides), 19 in the start-up slew boost (off in regulation), 12 in the
  IBN line's enable and pull-downs (the pull-downs act only with MON_EN = 0, where only the supply
  current shows them), 4 in the anti-windup and the o1 clamp (idle in regulation), 13 in bias legs
  with wide margins (sink-bias stack of three, tail, cascode biases) and 2 are the lowest sinks'
  gate-source shorts. 90% allows 38 escapes; those 56 alone exceed it, so the row is out of reach
  for a self-test that reads settled nodes against windows.
- Status: missed, best figure 59.9% (230 of 384) in CI; the stretch row stays in signoff/pending.

## The coverage stand-ins first ran under other ngspice settings
- Symptom: the first pass of the two coverage stand-ins (the entry above) gave XTC1's gate-drain
  short VREF 0.908 V, where the faults bench's own run of the same deck had 0.902 V, and the good
  parts' input offsets -1.85 to +1.48 mV; a rerun of the unchanged deck by hand gave 0.908 V
  again.
- Cause: the hand runs started ngspice without sign-off's .spiceinit (ngbehavior = hsa and the
  other settings that every sign-off run reads through SPICE_USERINIT_DIR).
- Fix: every stand-in ran again with that .spiceinit: the unchanged deck gives 0.902 V as in the
  bench, the 500 seeds at 27 C give each seed's VREF as in the CI run, and the entry above has
  those figures (the verdicts did not change).

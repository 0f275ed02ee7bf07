# Fault injection: expected detection and escapes

The specification's faults (10 ohm gate-drain, gate-source and drain-source shorts; 100 Mohm
with 10 fF opens at drain, source and gate) on every MOSFET of the core, mirror and op-amp:
the core has none (pnp and res_high_po only), the mirror 8 (3 when first written), the op-amp 51 (52 then): 354 faults now (330 then). Each is
planted in a copy of the netlist and the whole self-test runs on it at tt (tools/faults.py,
the sign-off bench `faults`, or `make faults`). A fault is detected only by the IP's own
verdict: DONE = 1 with PASS = 0 at the record's end, or DONE never rising (design review R23).
The bench's own check of VREF is not the IP's: a fault that ends with PASS = 1 and VREF outside
1.000 V +/- 60 mV is an escape, of the worst class, and it is counted and listed first. Before
R23 the bench's `pass` (DONE, PASS and VREF in its window) decided, so those faults counted as
detected; the figures of the sections after the first one below were counted that way.

## Expected detection, by device group (before layout)

Written from the circuit's working while the first whole fault run was in progress, with its
first escapes already seen.

| group | devices | expected | why |
|---|---|---|---|
| mirror legs | XMA XMB XMR | all detected | every short or drain/source open moves a leg's current, so VREF or VA leaves its window; a gate open leaves a 2.5 pF gate behind 100 Mohm (250 us), which the timed restart sees |
| input pair | XP1 XP2 | all detected | shorts and drain/source opens unbalance the first stage by far more than a window; a gate open floats a 13 pF gate |
| first stage | XN1A..C XN2A..C XMR1 XMR2 XC1 XC2 XT1 XT2 XTC1 XTC2 | most detected | they carry the fold currents; a short in the middle of a three-high sink stack (XN1B, XN2B), or a gate open on a bias gate, may only shift a current the loop absorbs |
| second stage | XM2 XMO | all detected | VG loses its drive or its sink |
| bias core | XBL XBR XBN1 XBN2 | detected but the gate-drain shorts of the diode-connected XBR and XBN1 | a diode's gate-drain short changes nothing |
| bias legs | XPT XPS XNSB1..3 XPC XNCB XNCB2 XTBN XTBP XPBN XPBP | about half | they set the tail, sink, cascode and top-source biases with wide margins: many faults shift a bias that the loop absorbs |
| bias start-up | XSC XSD1..5 XSPD XSCAP XSIN XSIP XSS | nearly all escape | idle once the bias runs; a fault shows only if it keeps the bias from starting or loads it in regulation (design review R8) |
| IBN line | XENP XENN XIC XIS XID XIP | the faults that kill IBN | IBN feeds the monitors only while MON_EN = 1; a dead line leaves the comparators unbiased (bits low: fail), a line that is only weaker still decides correctly |
| o1 clamp | XCL | shorts detected, opens escape | idle in regulation; an open should only slow the restart, which the 48-cycle wait bounds at 47 us |

Expected overall: about 70 to 80% detected.

## Measured by the IP's verdict

The clean-clone CI run of commit 2e8d30b (the same figures in that of b74b7f0 and in the faults bench of the clean-clone run of d77f7a3; 2026-12-25: RESTART 48 cycles cut from the slowest
good restart, and the high-edge check HIGH, design review R20 and R22; the self-test at every
power-up, RST_N released at VDD = 1.62 V; faults planted in the schematics of bgr's leaves, the
monitor's schematic, the sequencer's gate view, tt; build/signoff/thule/spec/faults/tt/ of that
run, tables from `python3 tools/faults.py --summary faults.csv`): 230 of 384 faults detected,
59.9% (stretch row fault_coverage, 90% asked): the mirror 33 of 48, the op-amp 197 of 336. The
run of commit d815051 before the two changes detected 229 (59.64%): the shorter restart wait and
the high-edge check together caught one more fault, of the class "no visible effect in normal
mode" (70 there, 69 here). The high-edge check was built to see the monitor's own comparators,
which are not in the specification's fault list; which fault changed verdict was not traced
(the earlier run's records are not kept). Counted the old way, with the bench's VREF check, the run of d815051 gave 235 of 384,
61.20%; the review's figure for the run of commit 9f25812 is 207 of 324 by the IP's verdict
(63.9%) against the 214 (66.05%) reported then.

Escapes by class, the worst first:

| escape class | faults |
|---|---|
| PASS with VREF outside 1.000 V +/- 60 mV: a wrong reference read good | 6 |
| no visible effect in normal mode (device idle or redundant there) | 69 |
| gate open: no DC gate current, the gate only slows | 47 |
| shift inside every window | 23 |
| diode-connected: the short changes nothing | 9 |

The six wrong references, each with VREF at the record's end: XN1B gate-source short and XN1C
gate-drain short, 1.136 V; XN2B gate-source short and XN2C gate-drain short, 0.869 V; XC2
gate-drain short, 0.905 V; XTC1 gate-drain short, 0.902 V. All are in the op-amp's first stage
(the three-high sink stacks XN1A..C and XN2A..C, the cascode XC2 and the tail's cascode XTC1):
the short unbalances the first stage by a fixed offset that the loop carries into VREF, while
VA, VG and VREF each still read inside their monitor windows and the zero state and the restart
work as in a good part: the IP's VREF window, cut from the supply-referred string, is wider than
the specification's +/- 60 mV at tt and 1.8 V, since it passed 0.869 and 1.136 V here. The
review counted seven such faults in the run of commit 89bfa7b, on these six devices and XPBN; in
this run XPBN's gate-drain short ends at 1.053 V (inside +/- 60 mV, an escape of the class
"shift inside every window") and its gate-source short leaves VREF at 0 V, which the IP reads
fail. A tighter VREF window cannot close these escapes: the window is a fraction of a supply
that may lie anywhere from 1.62 to 1.98 V (edges 0.45 and 0.68 VDD, 0.81 and 1.22 V at 1.8 V),
and a good part must read inside at either end of that range. What they do carry is the first
stage's offset: OPP - OPN at the record's end is +8.06 mV (XN1B, XN1C), -8.23 mV (XN2B, XN2C),
-6.12 mV (XC2) and -6.31 mV (XTC1), against -0.14 mV in the fault-free run and -1.42 to +1.43 mV
over 100 mismatch seeds at each of the five corners' process and supply, at 27 C and at -40 or
105 C (sigma 0.47 to 0.50 mV; development runs of 2026-12-26 on the decks of the clean-clone run
of d77f7a3: the faults on the schematics, the seeds on bgr's extracted leaves;
docs/failures.md). A check of that offset at about +/- 4 mV is the self-test's later work.

By cell: mirror 33 of 48, op-amp 197 of 336 (the core has no MOSFET). By fault: gate-drain
shorts 36 of 64, gate-source shorts 52 of 64, drain-source shorts 40 of 64, drain opens 41 of
64, source opens 44 of 64 (43 in the run of d815051: the one more is a source open), gate opens
17 of 64. The group table below was not redone for this
run.

## Measured (the bench's verdict, before R23)

Latest: the clean-clone CI run of commit 4f45c5f (2026-12-25), with the op-amp's start-up slew
boost: 230 of 384 faults detected, 59.9% (stretch row fault_coverage, 90% asked). The boost's
five devices (XSL, XSB, XSW, XBC, XBK) add 30 faults, of which 4 are detected (the gate-source
shorts of XSL, XBC and XBK and XSW's gate-drain short); the others escape as idle in normal
mode, since the boost is off there. Of the 354 faults that both runs share, one changed verdict
(the faults bench of commit 9ec7b41, before the boost, `signoff sim signoff/thule.toml faults
--corner tt`, a development run: 227 of 354, 64.12%, as in its sign-off run): the source open
of XPBN, the fold's pfet cascode bias sink, read fail before and reads pass now, VREF ending at
1.0009 V against the fault-free 1.0046 V. It was caught by the restart's timing alone: VREF
came back (0.94 V) about 96 us after the zero state's end (145.5 us) before, just past the 96-cycle wait, and
about 35 us after it with the boost (each run's selftest.dat), which is where good parts restart.
Timing the restart more tightly is the self-test's own later work.

Before the boost: the whole sign-off run of commit bfd6af0 (`signoff run signoff/thule.toml`, a
development checkout, 2026-12-25; the clean-clone CI run of the same circuit is the README's)
detected 227 of 354 faults, 64.12% (its faults.csv and escapes.csv in
build/signoff/thule/spec/faults/tt/). The mirror now has eight MOSFETs (the legs, their
cascodes, the cascode bias's diode XCD and sink XCN), 30 faults more than the 324 of the run of
commit 9f25812 (214 detected, 66.05%). In the mirror: the three legs 18 of 18; the cascodes XCA,
XCB, XCR 10 of 18 (each cascode's drain-source short, two of the three gate-drain shorts and
each gate open leave the leg's current nearly as it was); XCD 2 of 6 and XCN 3 of 6 (a bias
that shifts VC only moves the legs' drain voltages). The table by group below is from the earlier run named next, with
330 faults, before the op-amp's and the mirror's devices changed; it was not redone for the
latest runs.

The whole sign-off run of commit 7749e50 (`.ci/run` on a clean clone, 2026-12-24; the same
figures as the run of d8f01a4 before it): 190 of 330 faults detected, 57.6% (stretch row
fault_coverage, 90% asked). Its faults.csv and escapes.csv are in
build/signoff/thule/spec/faults/tt/ of that run.

| group | detected | against the expectation |
|---|---|---|
| mirror legs | 18 of 18 | as expected |
| input pair | 12 of 12 | as expected |
| first stage | 69 of 84 | as expected (most) |
| second stage | 12 of 12 | as expected |
| bias core | 20 of 24 | as expected |
| bias legs | 34 of 72 | as expected (about half) |
| bias start-up | 8 of 66 | as expected (nearly all escape) |
| IBN line | 14 of 36 | as expected |
| o1 clamp | 3 of 6 | as expected |

By fault type: gate-drain shorts 28 of 55, gate-source shorts 39 of 55, drain-source shorts
36 of 55, drain opens 35 of 55, source opens 37 of 55, gate opens 15 of 55. The overall figure
is under the 70 to 80% expected: the gate opens (40 of 55 escape) were expected to show more
often through the timed restart than they do, and the bias start-up and bias legs make up
almost half of the devices.

The classes:

- `diode-connected: the short changes nothing`: gate-drain short of a diode-connected device.
- `gate open: no DC gate current, the gate only slows`: the kit's MOSFETs draw no gate
  current, so a 100 Mohm gate open shows only as a delay.
- `no visible effect in normal mode (device idle or redundant there)`: VREF at the end within
  2 mV of the fault-free run.
- `shift inside every window`: VREF moved by more than 2 mV but every node stayed inside its
  windows and the restart stayed within its wait.
- `sim-failed`: the run did not simulate; counted as an escape, never as a detection.

## Toward 90%: three attempts

docs/failures.md ("Fault coverage under the stretch row's 90%") records them with their runs:

| attempt | how it was run | detected |
|---|---|---|
| RESTART cut from data (48 cycles) and the high-edge check | landed; faults bench in the clean-clone runs of 2e8d30b, b74b7f0, d77f7a3, d902f8e | 230 of 384, 59.9% (229 before) |
| the op-amp's bias taken through its own start-up in the zero state | the 154 escapes' decks of the clean-clone run of d77f7a3 (schematic) with an ideal switch from VBN to VSS, 98.5 to 114 us (development run, tt) | 8 more (opens of the start-up's reference XSR2..5 and XSRM): 238, 62.0%, at most |
| a window on the op-amp's input offset | the same decks with OPP - OPN saved; an ideal +/- 4 mV window against good parts' -1.42 to +1.43 mV over 100 seeds at the corners (extracted) | 6 more (the six wrong references): 236, 61.5%; both stand-ins 244, 63.5% |

Neither stand-in is built. 90% allows 38 escapes; the 9 diode-connected shorts (the netlist is
unchanged) and the 47 gate opens (no DC effect, and none changed verdict with the bias restarted)
are 56, so a self-test that reads settled nodes against windows cannot reach it; the stretch row
stays in signoff/pending with its best figure, 59.9%.

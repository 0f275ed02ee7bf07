# Fault injection: expected detection and escapes

The specification's faults (10 ohm gate-drain, gate-source and drain-source shorts; 100 Mohm
with 10 fF opens at drain, source and gate) on every MOSFET of the core, mirror and op-amp:
the core has none (pnp and res_high_po only), the mirror 8 (3 when first written), the op-amp 51 (52 then): 354 faults now (330 then). Each is
planted in a copy of the netlist and the whole self-test runs on it at tt (tools/faults.py,
the sign-off bench `faults`, or `make faults`). A fault is detected when the self-test's
verdict is not pass.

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
| o1 clamp | XCL | shorts detected, opens escape | idle in regulation; an open should only slow the restart, which 96 cycles are expected to cover |

Expected overall: about 70 to 80% detected.

## Measured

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

Raising the coverage toward the stretch row's 90% needs monitors of the idle parts (a check
of the bias start-up's flag, of IBN's current) and is open in signoff/pending.

# Start-up: where the injection ends, and why VREF does not overshoot

bgr_startup (cells/bgr_startup.spice) senses the core current with a copy leg of the mirror
(XMCP, 1/5 of a leg) into Rs, less a sink XSK that copies the op-amp's bias line (PTAT). While
the copy is short of VBE/Rs + Isk, a follower clamp (XMX) passes the shortfall to a pfet mirror
that injects into both op-amp inputs, 1.45x into OPNT and 0.72x into OPP: the difference drives
the loop toward more current, the common part keeps the input pair in its range. The injection
falls in proportion to the core current and ends at Icopy = VBE/Rs + Isk, the release.

Design review R18 asked two things of it: that the injection end at 70% of the working current
or more at every corner and temperature, well above the current where the core's own error
turns into a drive upward (the turn-over, below which only the injection moves the core); and
that nothing it injects carry VREF past 1.06 V, at power-up or at the restart after the
self-test's zero state, over seeds and crossings.

## The release against the core's turn-over

benches/release.sp (`make release`, schematic) holds the mirror gate VG at each level from VDD
down to 0.1 V and reads, at each: VREF of a core and mirror alone (the leg current, as a fraction
of its working value), OPNT - OPP of that core alone (its own error), OPNT - OPP with the start-up
connected, and the clamp's current. tools/release.py prints the release (the injection under 1%
of its largest value), the turn-over (the core's own error above +1 mV) and the least drive that
the start-up leaves below 90% of the working current (positive: no current at which the core
could rest). The run at tt, 1.8 V (`make release` of commit bfd6af0, schematic; docs/plot_release.png):

| | -40 C | 27 C | 105 C |
|---|---|---|---|
| release, % of the working current | 74.0 | 74.9 | 76.3 |
| core's turn-over, % | 54.1 | 40.5 | 24.2 |
| least drive under 90%, mV | 6.89 | 6.46 | 6.46 |

The same bench at the five device corners and both supply ends (the same run; `make release` writes them
under build/blocks/release_CORNER_VDD; release / turn-over in %, least drive in mV):

| corner, supply | -40 C | 27 C | 105 C |
|---|---|---|---|
| tt 1.62 V | 72.4 / 54.1 / 6.94 | 73.3 / 40.5 / 6.48 | 74.6 / 24.2 / 6.47 |
| tt 1.98 V | 75.3 / 54.0 / 6.85 | 76.2 / 40.5 / 6.43 | 77.7 / 24.2 / 6.45 |
| ss 1.62 V | 73.4 / 54.1 / 6.48 | 74.1 / 40.5 / 6.17 | 75.2 / 24.2 / 6.31 |
| ss 1.98 V | 76.5 / 54.1 / 6.39 | 77.1 / 40.7 / 6.13 | 78.4 / 24.2 / 6.29 |
| ff 1.62 V | 71.4 / 54.0 / 6.33 | 72.4 / 40.5 / 6.78 | 74.0 / 24.2 / 6.62 |
| ff 1.98 V | 74.2 / 54.0 / 6.23 | 75.1 / 40.5 / 6.74 | 76.9 / 24.2 / 6.60 |
| sf 1.62 V | 72.4 / 54.1 / 6.16 | 73.1 / 40.5 / 6.77 | 74.4 / 24.1 / 6.85 |
| sf 1.98 V | 75.4 / 54.0 / 6.03 | 76.2 / 40.5 / 6.72 | 77.5 / 24.1 / 6.82 |
| fs 1.62 V | 72.3 / 54.0 / 6.62 | 73.4 / 40.5 / 6.12 | 75.0 / 24.2 / 6.88 |
| fs 1.98 V | 75.2 / 54.0 / 6.55 | 76.2 / 40.5 / 6.08 | 78.0 / 24.2 / 6.86 |

The release lies between 71.4% (ff, -40 C, 1.62 V) and 78.4% (ss, 105 C, 1.98 V), 17 points
or more above the turn-over, which sits where I R2 reaches VBE (54% at -40 C, 24% at 105 C) at
every corner. The table is from the schematic without mismatch.

**Rebalanced for the cascoded mirror.** The release is VBE/Rs (falling with temperature) plus
the PTAT sink Isk, against the copy leg's current. With the mirror cascoded (docs/opamp.md) and
the core's R2 strings at 49 units, the start-up as it was (Rs 24 units, XSK W=9) released at
66.4% at ff, -40 C, 1.62 V (under the review's 70%): with W=9 the cascodes alone moved it
from 70.3 to 68.1% there (a reading, not simulated on its own: the copy leg, not cascoded,
works at a larger drain voltage than the legs' mirror devices), and the 49-unit strings about
1.8 points more (68.5% with W=9.6 against 70.3% with the 51-unit ones). Lifting W alone lifted
the hot release more than the cold one, and the hot overshoot with it (release bench; peak from
the startup bench at ss, passives low, 105 C, 1.98 V, 10 us ramp, extracted leaves):

| Rs, XSK | release, least / most | peak at that crossing | fs_hot, 20 pF |
|---|---|---|---|
| 24 units, W=9 | 66.4 / 78.4% | 1.025 V | |
| 24 units, W=9.6 | 68.5 / 82.0% | 1.081 V | |
| 24 units, W=10.2 | 70.9 / 85.5% | 1.138 V | |
| 18 units, W=7.5 (kept) | 71.4 / 78.4% | 1.019 V | 49.35 us (limit 50) |

Fewer Rs units give the release more of the CTAT part and a narrower sink less of the PTAT part,
so it no longer climbs from cold to hot (74.0 to 76.3% at tt, 1.8 V). The release at hot came
down from 79 to 82% to 76 to 78%: the start-up with 20 pF at fs_hot ends later (49.35 us
against 47.55 us before; the loaded start-up's margin is its own later work).

## Two overshoots, two causes

**Cold, slow ramp: windup.** With the 1 ms ramp at -40 C the supply stays for a long time too
low for the mirror to carry the current that the loop asks for; VG sits at the rail and the first
stage's output o1 winds up toward VDD, so that when the supply suffices the loop starts from far
outside its linear range. The anti-windup XVF in the op-amp (gate VBN, source VG, drain o1)
takes part of the first stage's push once VG nears VSS. When the injection was made to end later
(70% or more instead of about 55%), W=4 no longer sufficed: VREF peaked at 1.10 V (1.62 V) and
1.13 V (1.98 V) over 20 seeds at ss_cold after the 1 ms ramp (startup bench, extracted leaves).
W=8 held every seed at its final value, and W=6 does too with the present start-up (1.067 V in
one seed with W=4). W=8 cost supply rejection (below), hence W=6.

**Hot, fast ramp: slewing past the working point.** After the 10 us ramp, hot, with the passives
low, the loop slews VG down at the first stage's fold current over Cc (about 100 mV/us there) as
the core comes up. The op-amp's input pair (1600 um2 a device) puts a few pF on each tap, whose
source resistance is about 60 kohm: the taps follow VA and VB about 0.25 us late, so VG ran
25 to 30 mV past its working point before the loop saw the core, and the mirror current
overshot by 8 to 10%. With the later release this gave 1.101 V at ss, res low, 105 C, 1.98 V and
1.095 V at sf there (crossing run of commit fe7fcb2), and 1.067 V at ff_hot in one seed of 20.
Speed-up capacitors across the upper part of each R2 string (VA to OPNT, VB to OPP, in bgr_core)
let the taps follow VA and VB at once.

Attempts on the hot overshoot (development runs of the startup bench on the extracted leaves,
the ideal capacitors added to the netlist; "ssr" is ss, res low, 105 C, 1.98 V, 10 us ramp; "ffh
s1" ff_hot seed 1; "fs20" the start-up time at fs_hot with 20 pF, limit 50 us):

| change | ssr peak | ffh s1 peak | fs20 | why not kept |
|---|---|---|---|---|
| as drawn before (XSK W=9, no capacitors) | 1.101 V | 1.067 V | 47.65 us | overshoot |
| XSK W=8.5 (earlier release) | | 1.040 V | 49.05 us | release 69% at -40 C |
| XSK W=8 | | 1.019 V | 50.55 us | start-up late, release 65% |
| injector at 0.75x | | 1.016 V | 56.95 us | start-up late |
| injector at 0.5x | 1.003 V | 1.006 V | 77.05 us | start-up late |
| XSK W=8.8 | 1.083 V | 1.055 V | 48.15 us | still over at ssr |
| 2 pF a side | 1.075 V | | | still over |
| 5.4 pF a side, XSK W=9 | 1.046 V | 1.036 V | 47.65 us | kept: three squares drawn |
| three squares drawn (crossing run of commit dab6f82) | 1.058 V | | | 2 mV of margin |
| one more square each side (7.2 pF added, ideal) | 1.046 V | | | kept: four squares drawn |

Larger Cc slows the slewing and helps supply rejection, but the start-up at fs_hot with 20 pF
then ends late: 52.95 us with 25 um squares, 57.15 us with 27 um (limit 50).

## The loaded start-up: where the time goes, and the slew boost

With 20 pF on VREF the slowest start-up is at fs, 105 C, 1.62 V after the 10 us ramp. Its record
before the boost (startup bench, fs_hot, 20 pF, no mismatch, extracted leaves, a development run
of commit 9ec7b41's circuit) splits the 49.35 us as follows:

| from | to | what happens |
|---|---|---|
| 0 us | about 12 us | the supply ramps (1.62 V at 10 us) and the op-amp's bias comes up |
| 12 us | 34 us | VG slews from 1.59 V to about 0.75 V at about 38 mV/us, the first stage's fold current (about 0.15 uA there) over Cc (4 pF); o1 sits at 1.30 V, the core is still off |
| 34 us | 40 us | the mirror conducts, the core comes up, the injection ends; VG settles at 0.53 V |
| 40 us | 49.35 us | VREF settles into 20 pF through R3 (time constant about 4.7 us; 1% in about 19 us from the core's turn-on) |

The slewing of VG is nearly half of it. A smaller Cc would shorten it but takes phase margin, and
an extra sink on VG does nothing (the Miller loop holds VG's slope at the current into o1 over
Cc). So the op-amp's output stage gets a second fold current into o1 while the start-up injects
and the mirror is still off (cells/bgr_opamp.spice, "slew boost at start-up"): a limit device
the size of the fold's top sources (XSL, at most one fold current), a gate on the injector's
mirror gate NI (XSB: on only while the start-up injects) and a switch (XSW) that a 1/20 copy of
a mirror leg (XBC against XBK's 23 nA) opens once the mirror carries about a tenth of its
working current, well before the release at 71 to 78%. In regulation, in the zero state and in
the test states the boost is off; its standing current is XBK's 23 nA, and VREF is the same to
10 uV with XSW held off (vref bench at fs, 27 C and 105 C, schematic). The release does not move:
71.4% (ff, -40 C, 1.62 V) to 78.4% (ss, 105 C, 1.98 V) in `make release` with the boost
(schematic), as before.

Attempts (development runs of the startup bench on the extracted leaves, the changed op-amp's
schematic in place of its extraction where it was not drawn yet; "fs20" the start-up with 20 pF
at fs_hot, no mismatch; peaks with 2 pF unless said):

| boost | fs20 | peak | kept? |
|---|---|---|---|
| none (commit 9ec7b41) | 49.35 us | 1.016 V at ss_hot | before |
| a 1:1 copy of the injection into o1, gated by NI, no limit | 29.5 us (27.4 us at 3x) | 1.86 to 1.88 V at ss, -40 C, 1.98 V over seeds; 1.112 V at ss_cold; 1.096 V at ss_hot | no: cold at 1.98 V the injection is about ten fold currents, VG is slammed low and NI recovers slowly |
| limit XSL W=20 or 40 L=20, gate XSB L=1 | 35.6 / 33.0 us | 1.049 to 1.051 V at ss_hot; 1.033 V at ss_cold, one seed | no: overshoot, and XSB's leakage at L=1 moved VREF at fs_hot by -13 mV |
| detector-switched, limit W=40 | 37.8 us | 1.034 V at ss_hot | no: the peak against 1.016 V for 0.7 us |
| detector-switched, limit W=20 (kept) | 38.5 us | see below | yes |

Before and after, over seeds (the project's rows startup_20p_seeds and startup_peak_20p_seeds:
20 fixed seeds, 20 pF, both ramps, at fs_hot and ss_hot, 80 runs; extracted leaves):

| | fs_hot, 10 us ramp | ss_hot | peak | startup_20p (five corners) |
|---|---|---|---|---|
| before (commit 9ec7b41's circuit, development run) | 47.34 to 52.34 us, 7 seeds over 50 us | 27.5 to 28.2 us | 1.025 V | 49.35 us (fs_hot) |
| after (development run of the startup bench, commit 2df5cc3's circuit) | 35.95 to 37.65 us (seed 17) | 26.84 to 27.44 us | 1.024 V (ss_hot, seed 7) | 37.76 us (ss_cold); fs_hot 36.94 us |

In the same run after the change: startup_seeds at most 24.94 us, startup_peak_seeds 1.035 V
(ff_hot, seed 7), startup_peak_cold_1v98 1.028 V, startup_peak 1.019 V, startup 22.86 us; and
in development runs of the other benches loop_pm 76.2 deg or more (ss_hot), idd_normal 26.0 uA
(tt, schematic), psrr_10k 43.8 dB or more, restart_peak_seeds 1.036 V, the self-test bench's
window_verdict, function and selftest_20p all passing. The slowest loaded start-up over the five
corners is now ss_cold (37.76 us). In the loop bench's operating point at ss_cold NI sits at
1.35 V, not at VDD, so XSB conducts a little there; XSW alone keeps the boost off in regulation
(its gate c at VDD), and the loop's phase margin there is the row loop_pm's.

## The sign-off's five corners

The five corners of signoff/thule.toml stay as they are; no cold corner with the passives low
replaces one. In the crossing run of commit 875a50e the cold crossings with the passives low, the
worst before the change (1.207 and 1.247 V), peak at 0.996 to 0.998 V after either ramp, and
the seed run covers them over 200 seeds (docs/seeds.md). The largest peak is hot at 1.98 V with
the passives low (1.047 V at ss in that run; 1.019 V in the crossing run of commit 713fea0, with
the cascoded mirror and the rebalanced release), which ff_hot (ff, 105 C, 1.98 V, passives low)
carries in CI over 20 seeds (startup_peak_seeds 1.032 V there in the sign-off run of commit
bfd6af0); the cold supply case stays in CI as its own row (startup_peak_cold_1v98). Each of the
five still holds the least margin of some row in that sign-off run: fs_hot tc_box, startup,
startup_20p and settle_err; ff_hot psrr_10k and startup_peak_seeds; ss_hot loop_pm, startup_peak
and restart_peak; ss_cold window_margin, startup_seeds and vref_3sigma; tt the rows held there
alone.

## The self-test at every power-up: release, restart and reset figures

From the self-test at every power-up on (rtl/thule_seq.sv), RST_N's release starts the whole
self-test with no START, after a guard of 8 cycles with BUSY high and the monitors off; a
power-on reset may release RST_N as soon as VDD reaches 1.62 V. The figures below come from
development runs of the new sequence on 2026-12-25, outside sign-off: bgr's leaves extracted,
the monitor's schematic, the sequencer as XSPICE gates, each corner's header as signoff writes
it; times on the 1 us grid of each run's selftest.dat. The project rows powerup_selftest,
reset_busy_held, reset_rerun_pass, reset_settle_err and guard_move hold the same in CI.

Power-up self-test after the 1 ms ramp, RST_N released at VDD = 1.62 V (selftest bench with
tramp = 1 ms; at ff_hot the test runs while VDD still rises to 1.98 V). Start-up is VREF within
1% of its final value for good, from t = 0; restart is from TS0's fall (the zero state's end)
to VREF within 1% of its final value.

| corner | load | VREF in 1% (us) | release (us) | restart (us) | DONE (us) | pass | settle_err (mV) | restart peak (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 2 pF | 766 | 900 | 17 | 1133.5 | 1 | 0.037 | 1.0105 |
| tt | 20 pF | 769 | 900 | 32 | 1133.5 | 1 | 0.394 | 1.0065 |
| ss_cold | 2 pF | 882 | 1000 | 26 | 1233.5 | 1 | 0.060 | 1.0084 |
| ss_cold | 20 pF | 886 | 1000 | 41 | 1233.5 | 1 | 0.475 | 1.0051 |
| ff_hot | 2 pF | 676 | 818 | 14 | 1051.5 | 1 | 0.017 | 1.0114 |
| ff_hot | 20 pF | 679 | 818 | 27 | 1051.5 | 1 | 0.234 | 1.0009 |
| fs_hot | 2 pF | 801 | 1000 | 25 | 1233.5 | 1 | 0.227 | 1.0087 |
| fs_hot | 20 pF | 805 | 1000 | 42 | 1233.5 | 1 | 0.820 | 1.0031 |
| ss_hot | 2 pF | 841 | 1000 | 11 | 1233.5 | 1 | 0.016 | 1.0149 |
| ss_hot | 20 pF | 844 | 1000 | 25 | 1233.5 | 1 | 0.296 | 1.0060 |

After the 10 us ramp at tt (`signoff sim signoff/thule.toml selftest --corner tt`, the same
day): release at 9 us, VREF in 1% at 24 us (2 pF) and 39 us (20 pF), restart 17 and 32 us,
DONE at 242.5 us, pass. The slowest restart, 42 us (fs_hot, 20 pF), is under half of the
96-cycle RESTART wait; the restart wait is cut from data in the self-test's later work.

Reset in the run and the guard (rerun bench, `signoff sim signoff/thule.toml rerun`, five
corners, 2 pF): after the power-up run, START at 260 us (251 us after the release) runs the
test again; RST_N is pulsed low for 2 us 108 us after START (the zero state) or 145 us after it
(the restart, about 21 us after the zero state's end). At every corner and both pulse times
BUSY stayed high from the pulse until the new run's DONE and fell on that edge (busy_held = 1),
the new run read pass, and VREF stayed within 0.225 mV (fs_hot) of its final value from BUSY's
fall on (0.018 mV at ss_hot). MON_EN rose 8.0 us after BUSY; VREF moved by 0.0009 (ff_hot) to
0.009 mV (tt) in the guard, and the comparators' kick when MON_EN rose was 17.6 (tt), 19.9
(ss_cold), 22.6 (fs_hot), 23.4 (ss_hot) and 24.2 mV (ff_hot).

## Where the figures stand

- Every corner of signoff/thule.toml, mismatch and ramps (whole sign-off run of commit bfd6af0,
  the cascoded mirror with the rebalanced release, a development checkout; bgr's leaves
  extracted, and for the restart rows the monitor's schematic beside them; the README's table is
  the clean-clone CI run of the same circuit): startup_peak_seeds (20 seeds, both ramps, tt,
  ss_cold and ff_hot) at most 1.032 V (ff_hot, 10 us ramp, seed 12); startup_peak_cold_1v98
  (ss_cold at 1.98 V, 20 seeds, both ramps) 1.030 V; restart_peak_seeds (20 seeds at both
  supplies at tt, ss_cold, ff_hot) 1.035 V; start-up at most 30.3 us over the seeds, 49.35 us
  with 20 pF at fs_hot (limit 50); with the slew boost, 37.76 us with 20 pF at the five corners
  and 37.65 us over seeds (the section above). Before the cascodes (clean-clone run of commit 8c46b61):
  1.044, 1.025 and 1.041 V, 30.1 and 47.55 us.
- Every crossing, both ramps (crossing run of commit d8f2874, the slew boost in place, bgr's
  leaves extracted, the monitor's schematic in the self-test; docs/crossings.md):
  x_startup_peak at most 1.023 V (ss, res low, 105 C, 1.98 V, 10 us ramp), x_restart_peak at
  most 1.017 V, x_startup at most 23.74 us (32.05 us before the boost), and the whole self-test
  passing at all 40 crossings (x_selftest). Before the boost (crossing run of commit 713fea0):
  1.019 and 1.016 V; before the cascodes (commit 875a50e): 1.047 and 1.033 V.
- 200 seeds after the 1 ms ramp at ss and sf, -40 C, both supplies, passives low (800
  start-ups), and 50 seeds of the whole self-test there (200 runs): seed run of commit d8f2874,
  with the slew boost, extracted (docs/seeds.md): every start-up ends at 0.969 V or more (no
  false state) with its peak at most 1.032 V; every self-test reads pass, its restart peaking at
  most 1.037 V (0.967, 1.034 and 1.040 V in the seed run of commit 71fadb1, before the boost;
  0.958, 1.035 and 1.039 V in that of commit 30fd1cf, before the cascodes). The whole self-test
  after the 1 ms ramp, 24 runs at tt, ss_cold and ff_hot, both supplies, four seeds, passes
  every time with the boost (development run, docs/seeds.md).

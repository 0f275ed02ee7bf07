# bgr_opamp: error amplifier of the bandgap core

`cells/bgr_opamp.spice`, `.subckt bgr_opamp VDD VSS OPP OPN VG MON_EN IBN`. OPP is the
non-inverting input: VG rises when OPP - OPN rises, and VG rising lowers the mirror current.
The core's own start-up (cells/bgr_startup.spice) is described here as well, under "Start-up
and overshoot", since the two blocks share that job.

## Circuit

```
 VDD ──┬────────┬──────────┬─────────────┬──────────────┐
      XPT      XT1 (vbt)  XT2 (vbt)      M2 (gate o1)   bias: beta multiplier
  vs ─┤        XTC1 (vpc) XTC2 (vpc)     │              XBL/XBR, XBN1:XBN2 = 1:8,
 OPP─XP1  XP2─OPN  │          │          VG ── mirror   RB (vrb on top), start-up
      x1   x2      o1 ──Cc──Rz── VG      │              (XSR, XSC, XSS), legs vbs,
      │    │       XC1 (vcn)  XC2 (vcn)  XMO (vbn)      vcn, vbt, vpc
      │    └─────────x2       x1──┘ dn ─ gates of XMR1, XMR2
   fixed sinks XN1*, XN2* (vbs)  +  mirror part XMR1, XMR2 (dn)
 VSS ─────────────────────────────────────────────────────
   anti-windup XVF: drain o1, gate vbn, source VG;  clamp XCL: drain VDD, gate VG, source o1
   slew boost at start-up: VDD ─ XSL (vbt) ─ XSB (NI) ─ XSW (c) ─ o1;  detector XBC (VG) / XBK (vbn) → c
```

- **Stage 1**, p-input folded cascode. The pfet_01v8_lvt pair (W=100 L=16, 1600 um2 each, weak
  inversion, well on the common source) folds into nfet sinks. Each sink is split: a large
  fixed part (three W=3 L=20 in series on the bias node vbs, 0.67 uA) that carries most of the
  current and sets the matching, and a small mirror part (W=2 L=20, gate dn) that turns the two
  fold currents into one output. nfet cascodes (W=16 L=4) carry 0.26 uA up to o1 and dn;
  cascoded pfet current sources (XT W=20 L=20 under XTC W=16 L=4, one gate bias vpc for both)
  sit above them, so both top sources see the same drain voltage and o1 is a VDD-referred node.
- **Stage 2**, pfet_01v8_lvt common source M2 (W=20 L=2, 4.7 uA) from VDD into VG with an nfet
  sink XMO (W=100 L=8, 10x the beta multiplier's XBN1). With the first stage referred to VDD and
  M2's source on VDD, VG follows VDD at 10 kHz (review R5).
- **Compensation**: Cc, four MIM squares of 22.5 x 22.5 um in parallel (2025 um2, about 4 pF;
  the kit's generator draws squares of at most 30 um), in series with Rz, res_high_po_0p35
  l=133.9 (134 kohm, the value of the first cut's w=0.5 l=200), in the order o1 - Cc - ncz - Rz
  - VG. The top plates (c0) are on o1; each square's bottom plate (c1, met3, with its
  capacitance to the substrate) is on ncz, which Rz ties to VG, the low-impedance output, as
  the resistor's bar is (review R14, R27: on o1's side those capacitances cost 3 dB of supply
  rejection, below). Rz puts the zero in the left half plane near 0.3 MHz.
- **Bias**: beta multiplier in weak inversion, Ib = n VT ln 8 / RB = 0.46 uA at tt (RB two
  res_high_po_0p69 l=163.3 in series, 155 kohm, the first cut's value on a drawn width). vrb is
  the top of RB (75 mV at tt, 60 mV at ss -40 C, 94 mV at ff 105 C). The pfet mirror XBL/XBR
  (W=4 L=20) feeds every pfet copy (tail 3x, vbs leg, vcn leg, IBN); the nfet XBN1 (W=10 L=8)
  feeds the second-stage sink and the vbt and vpc legs. The vbt leg now runs 0.28 uA (XTBN
  W=6 into a diode XTBP W=20 L=20 equal to the top sources, 1:1); the first cut ran 0.14 uA
  into a diode of half the top sources' width. The top sources carry the same 0.26 uA as before,
  at the same current density; only the leg that pulls vbt down after power-up is twice as
  strong (see "Start-up and overshoot").
- **Start-up of the bias** (review R10), a current comparison, no latch and no timing:

  ```
   VDD ─┬───────────────┬─────────────┬──────────┐
      XSR1..5 (gate VSS) XSC (gate vbp) XSS (gate sw) ── into vbn
        sr ── XSRD        sw ── XSRM (gate sr)
   VSS ─┴────────────────┴───────────────────────
  ```

  XSR1..5, five pfet_01v8 W=0.5 L=20 in series with their gates on VSS, make a reference
  current of 0.06 to 0.22 uA (mostly set by VDD - |Vt|); the nfet mirror XSRD/XSRM (W=0.5 L=8)
  pulls node sw down with it. XSC, a copy of the bias from vbp with four times XBR's W/L,
  pulls sw up with 1.5 to 2.3 uA when the bias runs. While the bias is under about 3 to 15% of
  its value the reference wins, sw sits near VSS and the injector XSS (pfet_01v8_lvt W=0.42
  L=8, a few uA) pushes current into vbn; above it XSC holds sw within 10 mV of VDD (opamp
  bench, tt) and XSS is off. Why this has one DC state: with any current I_inj pushed into vbn,
  XBN1 carries I2 + I_inj while XBN2 carries I2, so I2 RB = n VT ln(8 (1 + I_inj/I2)): the bias
  runs at or above its design value whenever the injector is on at all. A bias under the
  threshold leaves sw low by DC, so it cannot rest there. Nothing depends on a capacitor's
  charge or on which of two leakages wins. The copy senses XBR, the branch that the injector
  does not feed. Cost: the reference's two branches, 0.25 uA at tt; the injector leaks under
  1 nA into vbn at 105 C (0.65 nA at fs, 1.62 V).
- **Anti-windup** (review R12): XVF, nfet_01v8 W=4 L=8, drain o1, gate vbn, source VG. After a
  slow supply ramp the mirror is short of headroom until VDD is about its VSG (1.3 V at ss,
  -40 C): the loop rails VG at VSS, M2 turns off and o1 winds up to VDD. When the supply
  crosses the mirror's need, o1 had to come back 0.4 to 0.5 V before M2 could lift VG, and VREF
  rose with VDD meanwhile: 1.11 V at tt and 1.21 to 1.25 V at -40 C after the 1 ms ramp. XVF's
  gate is vbn = vrb + VGS(XBN2): once VG is within about 0.1 V of VSS it draws part of the first
  stage's push out of o1 into VG, so M2 keeps conducting (o1 stays 0.6 to 0.7 V under VDD at
  ss, -40 C) and the loop is linear when the supply suffices. Its size is a trade: W=2 left
  1.17 V at ss, -40 C; W=40 took open-loop gain where VG regulates lowest (the first stage's
  output is a node of about a gigaohm, so nA count). With W=4 the op-amp's gain is 80 dB or
  more down to VG = 0.23 V at ss, res low, -40 C, 0.28 V at tt and 0.35 V at 105 C (opamp
  bench; 0.05 to 0.07 V without XVF); at the working point XVF carries pA. The lowest
  regulating VG of all crossings, 0.24 V at sf, res low, -40 C, 1.62 V, keeps a loop gain of
  81.5 dB there (103 dB without XVF; VREF moves 19 uV).
- **XCL**, an nfet clamp (drain VDD, gate VG, source o1) that holds o1 about one VGS below VG in
  the zero state, so the restart after the zero state has less charge to move on Cc.
- **Slew boost at start-up** (review R26): from VDD into o1 through XSL (pfet_01v8_lvt W=20
  L=20 on vbt: at most one fold current), XSB (gate NI, the start-up injector's mirror gate: on
  only while the start-up injects) and XSW (gate c); the detector XBC (a 1/20 copy of a mirror
  leg on VG) against XBK (23 nA on vbn) lifts c to VDD once the mirror carries about a tenth of
  its current, so the boost ends long before the start-up's release and is off in regulation,
  in the zero state and in the test states. With 20 pF on VREF at fs_hot, VG slewed at about
  38 mV/us for 22 of the 49.35 us start-up without it; with it the 20 pF start-up is at most
  37.76 us at the five corners and 37.65 us over 20 seeds at fs_hot and ss_hot (README's table;
  docs/startup.md has the record and the attempts).
- **IBN**: XIC (a copy of XBR) through the switch XIS into the diode XID (nfet_01v8 W=2 L=8):
  0.49 uA at tt while MON_EN = 1. With MON_EN = 0 the switch is open and XIP holds IBN at VSS.

Every MOSFET has junction areas; estimated wire loads (IBN 50 fF, VG 10 fF, vbn 10 fF) are
plain capacitors at the end of the cell.

## Start-up and overshoot (with bgr_startup)

The core's start-up, its release against the core's own turn-over at every corner and both
supplies, and the two overshoot mechanisms met on the way (windup after the slow ramp, held by
XVF; slewing past the working point when hot, held by the core's speed-up capacitors) are in
docs/startup.md. The first cut's history (a switched injector that held the first stage railed
up to 60% of the current and peaked at 1.25 to 1.43 V) is in docs/failures.md.

The injector's lvt pfets leak at 105 C with their VSG at zero (about 1.2 nA per um at L=4):
OPNT carries 2.1 um (XMPI), OPP 1.05 um (XMPP) plus Iz's mirror output XMZP (W=1 L=8), so the
taps see nearly equal leakage.

## What was run, and the figures

The five corners of signoff/thule.toml, from the whole sign-off run `signoff run
signoff/thule.toml` of commit bfd6af0 (2026-12-25, a development checkout, bgr's four leaves
extracted, the monitor's schematic; the README's table is from the clean-clone CI run of the
same circuit), no mismatch:

| figure | tt | ss_cold | ff_hot | fs_hot | ss_hot | limit |
|---|---|---|---|---|---|---|
| start-up, 10 us ramp, 2 pF / 20 pF | 18.2 / 32.8 us | 27.5 / 42.4 us | 13.9 / 28.1 us | 32.0 / 49.4 us | 13.9 / 27.9 us | 50 us |
| bias start-up, 10 us ramp | 5.5 us | 5.0 us | 6.2 us | 8.6 us | 8.3 us | 50 us |
| bias from its design value | 0.3% | 3.3% | -0.2% | -3.0% | -2.1% | +/- 25% |
| largest VREF at start-up, 10 us ramp, 2 pF / 20 pF | 1.0050 / 1.0046 V | 1.0036 / 1.0035 V | 1.0092 / 0.9993 V | 1.0016 / 1.0013 V | 1.0138 / 1.0039 V | 1.06 V |
| largest VREF at start-up, 1 ms ramp, 2 pF / 20 pF | 1.0054 / 1.0054 V | 1.0035 / 1.0035 V | 1.0011 / 1.0011 V | 1.0015 / 1.0015 V | 1.0039 / 1.0039 V | 1.06 V |
| restart after the zero state, largest VREF, 2 pF / 20 pF | 1.0109 / 1.0065 V | 1.0085 / 1.0051 V | 1.0094 / 1.0009 V | 1.0091 / 1.0031 V | 1.0123 / 1.0061 V | 1.06 V |
| VREF after BUSY falls, largest error, 2 pF / 20 pF | 0.04 / 0.39 mV | 0.06 / 0.47 mV | 0.02 / 0.22 mV | 0.21 / 0.80 mV | 0.02 / 0.29 mV | 2 mV |
| phase margin, normal / test mode | 82.5 / 97.7 deg | 81.4 / 90.6 deg | 77.4 / 95.2 deg | 86.5 / 99.9 deg | 76.7 / 94.8 deg | 50 deg |
| VREF supply rejection, 10 kHz | 45.43 dB | 47.68 dB | 43.88 dB | 44.23 dB | 46.18 dB | 40 dB (43 dB project row) |
| box TC, -40 to 105 C | 20.0 ppm/C | 21.9 ppm/C | 21.5 ppm/C | 31.9 ppm/C | 22.7 ppm/C | 60 ppm/C |
bias_level ['tt tramp=1e-05', 'tt tramp=0.001', 'ss_cold tramp=1e-05']
bias_startup ['tt tramp=1e-05', 'tt tramp=0.001', 'ss_cold tramp=1e-05']
startup ['tt tramp=1e-05', 'tt tramp=0.001', 'ss_cold tramp=1e-05']
startup_20p ['tt cload=20p tramp=1e-05', 'tt cload=20p tramp=0.001', 'ss_cold cload=20p tramp=1e-05']
startup_level ['tt tramp=1e-05', 'tt tramp=0.001', 'ss_cold tramp=1e-05']
startup_peak ['tt cload=2p tramp=1e-05', 'tt cload=2p tramp=0.001', 'tt cload=20p tramp=1e-05']
startup_peak_cold_1v98 ['ss_cold tramp=1e-05 vdd=1.98 sample 1', 'ss_cold tramp=1e-05 vdd=1.98 sample 2', 'ss_cold tramp=1e-05 vdd=1.98 sample 3']
startup_peak_seeds ['tt tramp=1e-05 sample 1', 'tt tramp=1e-05 sample 2', 'tt tramp=1e-05 sample 3']
startup_seeds ['tt tramp=1e-05 sample 1', 'tt tramp=1e-05 sample 2', 'tt tramp=1e-05 sample 3']

Gain margin in that run: 7.0 dB (fs_hot) to 8.9 dB (ss_hot), normal mode (loop bench; 7.4 dB at
fs_hot with the uncascoded mirror, so the cascodes did not move it).

Block bench (`make blocks` of commit 713fea0; benches/opamp.sp, tt, 1.8 V, 27 C, schematic):
supply current 8.90 uA with MON_EN = 0 (10.36 uA with it on); systematic offset -0.14 mV;
offset sigma 0.51 mV by the Pelgrom sum, 0.42 mV over the bench's 10 seeds; unity-gain
frequency 743 kHz; input-referred supply rejection 69.2 dB at 10 kHz; VG range with 80 dB of
gain or more 0.30 to 1.63 V; zero state VG 1.771 V; tail margin 531 mV; the start-up reference
0.124 uA a branch, sw 9.7 mV under VDD.

## Earlier runs (commit e53d26b, uncascoded mirror)

Crossings (crossings/crossings.toml: tt, ss, ff, sf, fs, each with res and cap low and high, at
1.62 and 1.98 V and -40 and 105 C, both ramps, 2 pF; 80 start-up runs): every row met. Start-up
12 to 28 us (longest fs, res high, 105 C, 1.62 V), bias start-up at most 7.9 us, bias -4.5 to
+10.1% from its design value, final VREF 0.993 to 1.002 V, largest VREF at most 1.003 V (ss, res
low, 105 C, 1.62 V). In the first run of this configuration, before the repair, the bias
stayed dead at fs, 105 C (both supplies, 10 us ramp) and at ss, 105 C (1 ms ramp), and VREF
was 1 to 2 uV there. The loop at
all 40 crossings: phase margin 60.4 to 77.2 deg normal, 88.1 to 95.1 deg test. The self-test
passes at the eight fs crossings, where it failed at 105 C before; its restart peaks at 1.006 to
1.012 V there.

Mismatch, 20 seeds each, at the two crossings where the bias stayed dead: fs, res low, 105 C,
1.62 V, 10 us ramp: start-up 16.8 to 20.5 us, bias 6.7 to 6.9 us and -1.1 to -0.1% from design,
final VREF 0.974 to 1.025 V, largest VREF at most 1.027 V; ss, res low, 105 C, 1.62 V, 1 ms ramp:
settled before VDD reached 1.62 V in every seed, bias -2.1 to -1.0%, VREF 0.979 to 1.029 V.

## Benches

- `benches/opamp.sp`: op-amp alone, OPN at 0.42 V through 10 kohm, OPP held by a DC servo from
  0.6 VA (1 MH inductor) and driven in AC through 1 F; output into bgr_mirror with its legs in
  140 kohm. Nominal figures with mismatch switched off by `alterparam`, then offsets for seeds
  rndseed to rndseed + 9 with `MC_MM_SWITCH=1`. The VG range uses a second servo (a bench B
  source) that places VG at set levels and reads the open-loop gain there. It also prints the
  bias start-up's state at the working point (reference current, sw, injector leakage) and the
  anti-windup device's current at the working point and at VG = 0.2 V.
- `benches/loop.sp` (a sign-off bench): the bgr's four blocks, loop broken at VG by Tian's
  probe, normal and test mode; prints the core start-up's NI (VDD: injector off).
- `benches/startup.sp` (a sign-off bench): supply ramps of 10 us and 1 ms, VREF, the bias
  resistor's voltage and VDD; tools/measure.py gives the settling times, levels and the largest
  VREF.

## Supply rejection at 10 kHz

The psrr bench splits VREF's rejection: psrr_10k_db for the whole reference, psrr_leg_10k_db
for a copy of the mirror and the core outside the loop with its gate (and its cascode bias's
sink) held at the working point (the VREF leg's own share). Two things decide the whole at 10
kHz, where the loop's gain is 23 to 27 dB: how little the VREF leg's current moves with its own
drain voltage (the cascode's part), and how closely VG follows VDD (the op-amp's part, divided
by the loop gain).

**Before** (uncascoded mirror, sign-off run of commit 8c46b61 and development runs of the psrr
bench at fs_hot, extracted leaves): the whole 40.27 dB at fs_hot (the least of the five corners;
51.1 dB at DC), the leg alone 32.1 dB, flat from DC to 30 kHz: gds/Id = 0.025 per volt, an
Early voltage of 39 V at 0.62 V of VSD, and the kit's pfet_01v8 gives nearly the same gds/Id at
L = 8, 12 and 20 um. The crossing run of commit 875a50e missed 40 dB at two crossings (39.67
and 39.68 dB, ff and fs, passives high, 105 C, 1.98 V). The whole stood above the leg because
the leg's error partly cancelled the second one.

**Which one dominates.** With the leg cascoded and nothing else changed (psrr bench, fs_hot,
the mirror's schematic beside the other leaves extracted) the leg rose to 54.3 dB and the whole
fell to 38.55 dB: the op-amp's part now stood alone, and it was the larger. At 10 kHz VG moved
1.7 mV per volt of VDD against VDD, and VREF 11.8 mV; the op-amp's schematic gave 44.3 dB in the
same place, so 6 dB came from the drawn op-amp's parasitics. Dropping the extracted capacitors
one at a time (338 runs) ranked them: ncz to VSS 33 fF (+2.35 dB when dropped; the nulling
resistor's bar, then between o1 and ncz, over the substrate), o1 to vrb 28 fF (+1.75 dB), o1 to
VSS 14 fF (+0.94 dB), VBN to vbp 41 fF (+0.4 dB). On the schematic, holding VBN ideal gave 48.2
dB (its DC floor): the bias line's own supply ripple (2.9 mV per volt at DC) moves the
second-stage sink XMO's current, which is the op-amp's largest remaining term.

**After**: the nulling resistor on VG's side of Cc (41.74 dB), the op-amp's risers and channel
tracks ordered by what each net follows (44.11 dB, every leaf extracted), then the core's and
the start-up's changes for the TC and the release. In the sign-off run of commit bfd6af0:

| corner | psrr_10k | psrr_leg_10k | psrr at DC | mirror VSD / cascode VSD (VREF leg) |
|---|---|---|---|---|
| tt | 45.43 dB | 53.46 dB | 48.09 dB | 0.31 / 0.48 V |
| ss_cold | 47.68 dB | 43.52 dB | 53.51 dB | 0.22 / 0.39 V |
| ff_hot | 43.88 dB | 60.34 dB | 46.02 dB | 0.42 / 0.56 V |
| fs_hot | 44.23 dB | 54.50 dB | 48.32 dB | 0.39 / 0.23 V |
| ss_hot | 46.18 dB | 53.21 dB | 50.23 dB | 0.42 / 0.20 V |

The leg's own rejection went from 32.1 to 43.5 to 60.3 dB; the whole holds the project's 43 dB
row at every corner (least 43.88 dB at ff_hot, where the DC figure, 46.0 dB, is the floor). The
crossings: docs/crossings.md. The leg is lowest at ss_cold, where the mirror devices sit
closest to their saturation voltage (docs/headroom.md). What is left at 10 kHz is mostly the
bias line's ripple through XMO, and at DC a floor of 46 to 54 dB that the loop does not remove.

Tried on the way (psrr bench at fs_hot, extracted op-amp, the mirror's schematic): Cc of four
20 um squares (loop gain at 10 kHz +2 dB) gave 42.06 dB against 42.42 dB, so the whole did not
follow the loop gain; a larger XCG (VG to VDD, 30 and 40 um squares) changed nothing at 10 kHz;
in the op-amp's schematic, XBN2 or XBL and XBR twice as long (the bias's Early effect) gave 43.4
dB against 44.3 dB. Before the cascodes (uncascoded mirror, same bench): XVF W=4, 6, 8 gave
40.55, 40.37 and 39.98 dB; Cc of 17, 19.5, 25 and 27 um squares 37.99, 38.83, 40.91 and 41.46
dB (the larger ones made the 20 pF start-up at fs_hot 53 and 57 us); the mirror at L = 20 um
39.97 dB; XMO at L = 16 um 40.55 dB.

## Limits and notes

- After the first sign-off run on the extracted leaves: the proportional injector as committed in
  e53d26b (5x into
  OPNT, 4.2x into OPP, a 0.8x error) let 2 of 20 seeds at ss_cold rest with the core at 38% of
  its current (VREF 0.379 V; startup bench, extracted): its error was the difference of two
  larger currents, about 1.3 sigmas of their mismatch at -40 C. The error is now 2.1x (XMPP
  W=3, an off pfet XMPL for the leakage balance) and the diode XMPD W=1.45 scales the whole
  injection (W=1.2: 1.14 V overshoot at ss_cold; W=2.4: 63 us at fs_hot with 20 pF). Over the 20
  seeds at ss_cold every start-up ends at the working point (at most 26.4 us); without mismatch
  the peak is 1.017 V, but over the seeds VREF peaks at up to 1.130 V after the 10 us ramp
  (startup bench, extracted; listed in signoff/pending). The seed figures below were taken with
  the injector of e53d26b.

- Mismatch at one crossing: at ss, res low, -40 C, 1.98 V (10 us ramp) 2 of 20 seeds peaked over
  1.06 V (1.075 and 1.082 V, 5.5 and 6.8% over their own final VREF); without mismatch that
  crossing peaks at 0.996 V. The cause is the cold plant (the mirror current e-folds every 26 mV
  of VG) with the op-amp's linear range of about 16 mV at -40 C: a seed whose op-amp offset and
  injector mismatch (the 0.8x error is the difference of two larger currents) add 5 to 10 mV of
  error in the approach reaches the working point still slewing. Fewer common-mode units (3.4
  instead of 4.2 in OPP) lowered the worst overshoot over 20 seeds from 6.8 to 5.1% but slowed
  fs, res high, 105 C, 1.62 V from 28 to 39 us (55 us with 20 pF): not taken.
- Start-up with 20 pF at fs, res high, 105 C, 1.62 V: 45 us (not a row; 2 pF there: 28 us).
- At ss, -40 C, 1.62 V the first injection is set by headroom (NI comes within 10 to 30 mV of
  VS), not by the clamp; near the release MX is saturated.
- The systematic offset is -0.14 mV at tt (about 2 mV on VREF).
- The anti-windup device costs open-loop DC gain where VG regulates near its floor: loop gain
  81.5 dB at sf, res low, -40 C, 1.62 V (VG 0.24 V), 103 dB without it; VREF moves 19 uV, and the
  supply rejection there is 47.3 dB at 10 kHz and 52.2 dB at DC (45.1 and 50.0 dB without it).
- The first cut's figures (first-stage gain, unity-gain frequency, VG range and the rest at the
  three corners) are in this file as of commit cf06d78.

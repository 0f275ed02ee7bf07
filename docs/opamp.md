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
      x1   x2      o1 ──Rz──Cc── VG      │              (XSR, XSC, XSS), legs vbs,
      │    │       XC1 (vcn)  XC2 (vcn)  XMO (vbn)      vcn, vbt, vpc
      │    └─────────x2       x1──┘ dn ─ gates of XMR1, XMR2
   fixed sinks XN1*, XN2* (vbs)  +  mirror part XMR1, XMR2 (dn)
 VSS ─────────────────────────────────────────────────────
   anti-windup XVF: drain o1, gate vbn, source VG;  clamp XCL: drain VDD, gate VG, source o1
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
  l=133.9 (134 kohm, the value of the first cut's w=0.5 l=200). Each square's bottom plate (c1,
  met3, with its capacitance to the substrate) is on VG, the low-impedance output; the top
  plates (c0) are on ncz (review R14). Rz puts the zero in the left half plane near 0.3 MHz.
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

## What was run, and the figures (schematic)

These runs were made on the netlists of commit e53d26b: the injector at 5x and 4.2x with a
0.5 pF hold capacitor, before the change described under Limits and notes. The final
figures, on the extracted leaves, are in the README's results table.

All runs with the kit's combined models through `signoff sim` (one run at a time), or plain
ngspice for the block bench; every figure below is from the hand-written netlists. The locked
configuration's core and mirror are now drawn; the runs below with `--schematic` use every leaf's
schematic, and a hand-made check with the extracted core and mirror and these two schematics
gave the same start-up figures to 0.1 us and 0.1 mV at tt, ss_cold and ff_hot.

Locked corners (signoff/thule.toml, `--schematic`), both ramps, 2 pF and 20 pF:

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| start-up, 10 us ramp, 2 pF / 20 pF | 16.8 / 31.7 us | 23.6 / 39.3 us | 13.7 / 27.9 us | 50 us |
| start-up, 1 ms ramp | settled at 1.62 V | same | same | 50 us |
| bias start-up (t_bias), 10 us ramp | 5.8 us | 6.4 us | 6.0 us | 50 us |
| bias from its design value | 0.3% | 3.8% | -0.5% | +/- 25% |
| largest VREF, 10 us ramp, 2 pF / 20 pF | 0.9997 / 0.9997 V | 0.9971 / 0.9971 V | 0.9973 / 0.9966 V | 1.06 V |
| largest VREF, 1 ms ramp, 2 pF / 20 pF | 1.0005 / 1.0005 V | 0.9973 / 0.9973 V | 0.9983 / 0.9983 V | 1.06 V |
| restart after the zero state, largest VREF, 2 pF / 20 pF | 1.011 / 1.001 V | 1.008 / 0.998 V | 1.011 / 0.998 V | 1.06 V |
| VREF after BUSY falls, largest error, 2 pF / 20 pF | 0.04 / 0.13 mV | 0.01 / 0.15 mV | 0.02 / 0.15 mV | 2 mV |
| whole self-test (selftest bench) | pass | pass | pass | |
| phase margin, normal / test mode | 70.1 / 91.3 deg | 74.7 / 93.9 deg | 63.8 / 89.5 deg | 50 deg |
| VREF supply rejection, 10 kHz | 44.7 dB | 44.7 dB | 44.4 dB | 40 dB |
| start-up over 20 seeds, 10 us ramp | 16.2 to 17.2 us | 22.4 to 23.9 us | 12.7 to 14.4 us | 50 us |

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

Block bench (benches/opamp.sp, tt, 1.8 V, 27 C): supply current 8.90 uA with MON_EN = 0
(10.36 uA with it on; 8.41 uA in the first cut, and now 0.25 uA more for the bias start-up's
reference and 0.14 uA more in the vbt leg); systematic offset -0.14 mV; offset sigma 0.51 mV
by the Pelgrom sum, 0.42 mV over the bench's 10 seeds; unity-gain frequency 752 kHz; input-referred supply rejection 69.5 dB at 10
kHz; VG range with 80 dB of gain or more 0.28 to 1.63 V; zero state VG 1.771 V; tail margin 531
mV; the start-up reference 0.124 uA a branch, sw 9.7 mV under VDD, the injector's leakage 0.3
pA. The supply current of the whole circuit in normal mode (idd bench with the sequencer in
transistors, extracted core and mirror, these two schematics): 25.3 uA at tt.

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

## Supply rejection at 10 kHz: where it stands

The psrr bench splits VREF's rejection: psrr_10k_db for the whole reference, psrr_leg_10k_db
for a copy of the mirror and the core outside the loop with its gate held at the working VSG
below VDD (the VREF leg's own share). At fs_hot (extracted leaves, development runs) the whole
gives 40.25 dB and the leg alone 32.1 dB at 10 kHz; at DC the whole gives 51.1 dB (40.27 dB at 10 kHz in the sign-off run of commit 8c46b61, the least of the five corners). The locked
row (40 dB) holds at the five corners; the crossing run misses the project's x_psrr_10k at ff
and fs, passives high, 105 C, 1.98 V (39.67 and 39.68 dB); the aim of 43 dB is not met
anywhere hot.

Tried (psrr bench at fs_hot and loop bench at ss_hot, extracted leaves, the change made in the
extracted netlist):

| change | psrr_10k | leg | note |
|---|---|---|---|
| as drawn (XVF W=6, Cc 4 x 22.5 um squares) | 40.25 dB | 32.1 dB | |
| XVF W=8 | 39.98 dB | 32.1 dB | XVF's weak-inversion current, moved by VG against VBN, lands on o1 |
| XVF W=4 | 40.55 dB | 32.1 dB | too weak against windup at ss_cold (1.067 V) |
| Cc 4 x 17 um | 37.99 dB | | phase margin 52 deg |
| Cc 4 x 19.5 um | 38.83 dB | | |
| Cc 4 x 25 um | 40.91 dB | | start-up at fs_hot with 20 pF 52.95 us (limit 50) |
| Cc 4 x 27 um | 41.46 dB | | 57.15 us; phase margin 88 deg |
| mirror legs L 20 um (W scaled to keep W/L) | 39.97 dB | 32.15 dB | the leg's gds/Id does not move with L in the model |
| second-stage sink XMO L 16 um (W scaled) | 40.55 dB | 32.1 dB | |
| fold current 1.44x (with Cc 27 um) | 40.67 dB | | DC rejection fell to 47.9 dB |

So the whole reference is limited by a supply path that a slower loop attenuates (larger Cc
helps, smaller hurts), with XVF's leakage as one measured part of it; the start-up time at
fs_hot with 20 pF, 48 us against 50, leaves no room to slow the loop. The VREF leg's own 32 dB
(flat from DC to 30 kHz) is the leg's output conductance: gds/Id = 0.025 per volt at fs_hot, an
Early voltage of 39 V at 0.62 V of VSD (operating point of the psrr bench's leg copy, one finger
of XMR). The kit's pfet_01v8 model gives nearly the same gds/Id at L = 8, 12 and 20 um (0.023
to 0.025 per volt at the same current and W/L), which is why a longer mirror did not help; a
cascoded mirror would, in the 0.62 V that the VREF leg has at 1.62 V, and is not built. At DC
the loop cancels most of it (51.1 dB for the whole), at 10 kHz only 8 dB of it.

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
- Gain margin is 10.6 to 11.0 dB (locked corners, normal mode).
- The anti-windup device costs open-loop DC gain where VG regulates near its floor: loop gain
  81.5 dB at sf, res low, -40 C, 1.62 V (VG 0.24 V), 103 dB without it; VREF moves 19 uV, and the
  supply rejection there is 47.3 dB at 10 kHz and 52.2 dB at DC (45.1 and 50.0 dB without it).
- The first cut's figures (first-stage gain, unity-gain frequency, VG range and the rest at the
  three corners) are in this file as of commit cf06d78.

# Window monitor (win_string, win_comp_p, win_comp_n, monitor)

The monitor compares the reference's three nodes (VREF, the VBE node VA, the mirror gate VG)
with six taps of one resistor string on the supply. A node is inside its window when
`x_lo = 1` and `x_hi = 0`. Everything is off with `MON_EN = 0`: no current, every bit low, every
tap at VSS.

| bit | compares | comparator |
|---|---|---|
| r_lo, r_hi | VREF > t3, VREF > t6 | n, n |
| a_lo, a_hi | VA > t2, VA > t5 | p, n |
| g_lo, g_hi | VG > t1, VG > t4 | p, n |

## String (cells/win_string.spice)

100 equal res_high_po units (w = 2, l = 10: about 1.83 kohm, 183 kohm in all) from a
pfet_01v8 header (w = 80, l = 0.35, about 110 ohm at ss, -40 C, 1.62 V) to VSS; a small
inverter inside drives the header from MON_EN. Each unit is its own instance, so each draws its
own mismatch (unit sigma 2.06%/sqrt(20) = 0.46%).

| segment | units | tap = fraction of VDD | edge |
|---|---|---|---|
| VSS - t1 | 12 | t1 = 0.12 | VG low |
| t1 - t2 | 10 | t2 = 0.22 | VA low |
| t2 - t3 | 23 | t3 = 0.45 | VREF low |
| t3 - t4 | 8 | t4 = 0.53 | VG high |
| t4 - t5 | 3 | t5 = 0.56 | VA high |
| t5 - t6 | 12 | t6 = 0.68 | VREF high |
| t6 - header | 32 | | |

The high-edge check (design review R22): the sequencer's HC, high only in the self-test's HIGH
state, turns on an nfet_01v8 (w = 4, l = 0.5) from t3 to VSS. The 55 units above t3 then set
t4 to 8/55, t5 to 11/55 and t6 to 23/55 of VDD: VA's high edge falls to about 0.20 VDD and
VREF's to about 0.42 VDD (t5 0.405 V and t6 0.834 V at ff, 105 C, 1.98 V in benches/hc_switch.sp,
the string's schematic alone, 2026-12-26; under VA's lowest, about 0.56 V at 105 C in the model
bench's fit at tt, and under VREF's window), so a good part reads a_hi = r_hi = 1 and a comparator of those two stuck
low reads 0. Every tap at or under t3 sits near VSS, so r_lo, a_lo and g_lo read 1; g_hi is not
read there (VG may sit near its lowered edge of 0.15 VDD). The selftest bench prints the bits'
answer, t_high_us: 0.095 to 0.153 us after HC's rise (project row high_time; development run
of the selftest rows, 2026-12-25, bgr's leaves extracted, this monitor's schematic).

A count is changed by moving unit lines between the segment blocks of the file (each block's
internal nodes are local). The header's drop lowers each tap by its fraction of about 1 mV.
VG's low edge moved from 0.13 to 0.12 VDD after the crossing run (docs/crossings.md): at sf, res
low, -40 C, 1.62 V the mirror's VSG is largest and VG sat 23.8 mV over the 0.13 VDD trip point.

## Comparators (cells/win_comp_p.spice, cells/win_comp_n.spice)

Both are a differential pair on a current-mirror load, a common-source second stage on a
current source, and an inverter to the CMOS level; IB (the bias cell's nfet_01v8 w = 2, l = 8
diode line at 0.5 uA) sets the currents. EN = 0 opens the tail and the second stage with series
nfet switches, pulls the second-stage output to VDD (OUT = 0) and holds the first-stage output at
VSS, so that after EN rises OUT starts at 0 and rises only if INP > INN (no wrong-way pulse).

| | win_comp_n (0.6 to 1.4 V) | win_comp_p (under 0.6 V) |
|---|---|---|
| pair | nfet_01v8_lvt w = 10, l = 4 | pfet_01v8_lvt w = 10, l = 8, bulk VDD |
| load | pfet_01v8_lvt w = 4, l = 8 | nfet_01v8 w = 4, l = 8 |
| currents | tail 0.5 uA, stage 2 0.25 uA | bias 0.25, tail 0.5, stage 2 0.25 uA |
| headroom at the tight corner (ss, -40 C, 1.62 V) | tail 0.12 V out of triode at 0.73 V (t3), pair 0.25 V at 1.10 V (t6) | pair 0.37 V at 0.21 V (t1), tail 0.46 V |

The n pair is lvt because an nfet_01v8 pair left its tail only 15 mV out of triode at t3 at
ss, -40 C, 1.62 V (design review R2). The second-stage device is small (n: pfet w = 1, l = 3.5;
p: nfet w = 1, l = 1), sized so that its current at the balance level of the first stage equals
the second-stage source: systematic offset within 0.15 mV at every corner.

## Results (benches/trip.sp, DC sweep of each input against its own tap, 0.1 mV steps)

Trip minus tap (mV), 20 fixed seeds (`.param MC_MM_SWITCH=1`, `.options seed=1..20`) at each
corner: mean / sigma / worst.

| edge | tt, 27 C, 1.8 V | ss, -40 C, 1.62 V, res high | ff, 105 C, 1.98 V, res low |
|---|---|---|---|
| r_lo (n) | +0.24 / 2.25 / -5.75 | +0.25 / 2.35 / -5.95 | +0.22 / 2.22 / -5.75 |
| r_hi (n) | +0.06 / 1.58 / -3.45 | +0.03 / 1.69 / -3.75 | +0.03 / 1.57 / -3.45 |
| a_lo (p) | +0.80 / 1.80 / +6.15 | +0.89 / 1.80 / +6.25 | +0.70 / 1.77 / +5.95 |
| a_hi (n) | +0.36 / 1.81 / -3.55 | +0.42 / 1.90 / -3.65 | +0.35 / 1.79 / -3.45 |
| g_lo (p) | +0.22 / 2.08 / +4.85 | +0.32 / 2.12 / +5.05 | +0.11 / 2.07 / +4.75 |
| g_hi (n) | +0.34 / 1.03 / +2.45 | +0.37 / 1.10 / +2.65 | +0.33 / 1.01 / +2.35 |

Pooled over the edges of one type: n 1.7 mV, p 1.9 mV sigma (limit 3 mV). Without mismatch the
trip equals the tap within +/- 0.15 mV at tt, ss and ff at 1.62 and 1.98 V. Tap minus its
fraction of VDD: -0.1 to -0.6 mV mean (the header), sigma 0.3 to 0.8 mV.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| idd_on_ua (string + six comparators) | 14.3 | 12.2 | 16.8 |
| idd_off_ua (IB left live) | 0.0001 | 0.0001 | 0.011 |

Every bit crosses mid-supply once, at its tap, when its input is swept from 0 to VDD (tt; ss
and ff at -40 and 105 C). With the inputs 3 mV inside their windows each bit is final 1.5 us
(p) to 3.2 us (n) after MON_EN rises; the enable kicks VREF through 200 kohm by about
+40 / -35 mV for about 0.3 us (no load capacitance in that run).

## Open points

- The edges are the plan's starting fractions; they are re-derived from the reference's
  corner figures by changing the unit counts.
- The kit draws mismatch when the deck is read: a seed set inside `.control` does not repeat a
  draw; `.options seed=N` does.

* bgr_opamp: error amplifier of the Thule-ref bandgap core, with its self-biased bias
*
* Two-stage Miller op-amp. OPP is the non-inverting input: VG rises when OPP - OPN rises.
*   Stage 1: p-input folded cascode. pfet_01v8_lvt pair (weak inversion, 1600 um2 each) into
*     fixed nfet current sinks (large, matched) in parallel with a small nfet mirror that turns
*     the two fold currents into one output; nfet cascodes up to o1 and to dn (the mirror's
*     diode node); cascoded pfet current sources from VDD above them. Both top sources see the
*     same drain voltage (common cascode bias vpc), so o1 is set by VDD-referred devices and
*     VG follows VDD (supply rejection, design review R5).
*   Stage 2: pfet_01v8_lvt common source M2 (source VDD, drain VG) with an nfet current-sink
*     load; Miller capacitor Cc (MIM) from o1, in series with a res_high_po nulling resistor
*     Rz on to VG, that puts the compensation zero in the left half plane. Rz sits on VG's side,
*     so the Miller node ncz and the bar's capacitance to the substrate hang on the
*     low-impedance output, not on o1 (supply rejection, design review R27).
*   Bias: beta multiplier (nfet pair 1:8 in weak inversion, res_high_po RB, pfet_01v8_lvt
*     mirror), about 0.46 uA a branch at tt; vrb is the top of RB (vrb = Ib * RB).
*   Start-up of the bias: a current comparison at node sw, no latch, no timing. A fixed reference
*     current (XSR1..5 into XSRD, mirrored by XSRM) pulls sw down; a copy of the bias (XSC, four
*     times the bias pfet) pulls it up. While the bias is under about 3 to 15% of its value the
*     reference wins, sw sits near VSS and the injector XSS (pfet, gate sw) pushes current into
*     VBN; above that XSC holds sw near VDD and XSS is off. Any current pushed into VBN makes the
*     beta multiplier's only solution a bias at or above its running value, and a dead bias
*     leaves sw low by DC: the running bias is the only DC state, with no race between leakages
*     and no stored charge. The reference draws 0.06 to 0.22 uA in each of its two branches.
*   Anti-windup: XVF (gate VBN, source VG, drain o1) keeps M2 conducting when the loop wants the
*     mirror harder on than the supply allows (a slow supply ramp, VG at the rail): o1 does not
*     wind up to VDD, and the loop takes hold without overshoot once the supply suffices.
*   Slew boost at start-up: while the start-up injects (NI low) and the mirror is still off (a
*     1/20 copy of a leg under a tenth of its current), XSL-XSB-XSW source up to one more fold
*     current into o1, so that VG slews from VDD to the mirror's threshold at about twice the
*     rate; off in regulation and in the self-test's states.
*   IBN: gate line of an nfet_01v8 W=2 L=8 diode carrying 0.5 uA, live while MON_EN = 1;
*     pulled to VSS, with its current off, while MON_EN = 0.
* Supply current at tt, 1.8 V, 27 C: 8.9 uA with MON_EN = 0 (budget 10 uA), of which 0.25 uA is
* the bias start-up's reference (opamp bench).
* Junction areas: 0.29 um diffusion extension (ad = as = 0.29 w per side; multi-finger devices
* share inner diffusions). No estimated wire loads: the leaf is drawn (layout/opamp.tcl) and its
* extraction carries them.
*
* Ports: VDD VSS OPP OPN VG MON_EN IBN VBN NI (VBN: the bias line VBN, for the start-up's sink;
* NI: the start-up injector's mirror gate, at VDD once the start-up has released)
.subckt bgr_opamp VDD VSS OPP OPN VG MON_EN IBN VBN NI

* ---- beta multiplier ----------------------------------------------------------------------
* XBL, XBR: pfet_01v8_lvt W=4 L=20, strong inversion (VSG about 0.8 V) so that every pfet copy
* below (same L, width ratio) is an accurate multiple of the bias; lvt leaves headroom for
* XBR + XBN2 + RB at 1.62 V and -40 C.
XBL VBN vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBR vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XBN1 (1x) and XBN2 (8x): weak inversion, so Ib = n*VT*ln(8)/RB, about 75 mV over RB.
* L = 8 gives the nfet copies of VBN (second-stage sink above all) a high output resistance.
XBN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBN2 vbp VBN vrb VSS sky130_fd_pr__nfet_01v8 w=80 l=8 nf=8 ad=12.8 as=14.5 pd=100 ps=118
* RB: two res_high_po_0p69 l=163.3 in series, 155 kohm (the value of the first cut's two
* w=0.5 l=115): 0.46 uA at tt. 0.69 um, the kit's second drawn width, for a bar of drawable
* length; two bars of 163 um.
XRB1 vrb rb1 VSS sky130_fd_pr__res_high_po_0p69 l=163.3
XRB2 rb1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=163.3

* ---- start-up of the bias -----------------------------------------------------------------
* XSR1..5: the reference current, five pfet_01v8 W=0.5 L=20 in series with their gates on VSS:
* 0.06 to 0.22 uA over process, supply and temperature (mostly VDD - |Vt|). Thick oxide for a
* small overdrive, so that a short stack gives a small current; W=0.5 because 0.42 at L=20 falls
* in a model bin that ss rejects. It sets nothing but the threshold: it only has to stay well
* above the leakage of a dead bias (nA at 105 C) and well under the running copy.
XSR1 sr VSS sr1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSR2 sr1 VSS sr2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSR3 sr2 VSS sr3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSR4 sr3 VSS sr4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSR5 sr4 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
* XSRD, XSRM: nfet 1:1 mirror (W=0.5 L=8, long for a flat output) that turns the reference into
* the pull-down on sw.
XSRD sr sr VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSRM sw sr VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
* XSC: copy of the bias from vbp, W/L four times XBR's (W=4 L=5): 1.5 to 2.3 uA when the bias
* runs, seven times the largest reference or more, so it holds sw within tens of mV of VDD; the
* threshold, reference / 4, lies at 3 to 15% of the bias. It copies XBR, the branch that the
* injector does not feed, so it sees only current that the bias loop itself carries.
XSC sw vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XSS: injector into VBN while sw is low; W=0.42 L=8 limits it to a few uA, enough to charge
* the nfet gates on VBN (about 14 pF) in a few us; lvt for a strong drive at 1.62 V, -40 C.
* Running, its VSG is about 10 mV (XSC holds sw there): it leaks under 1 nA at 105 C (0.65 nA at
* fs, 1.62 V), 0.2% of the bias.
XSS VBN sw VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- bias legs ------------------------------------------------------------------------------
* XPT: tail, 3x XBR (1.4 uA at tt). VSD - VSDsat stays above 0.2 V at ss, -40 C, 1.62 V with
* the inputs at 0.51 V (design review R2).
XPT vs vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
* Sink bias leg: 0.3 uA into a three-high stack at half the width of the fixed sinks.
XPS vbs vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=20 ad=0.75 as=0.75 pd=5.78 ps=5.78
XNSB1 vbs vbs nsb1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58
XNSB2 nsb1 vbs nsb2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58
XNSB3 nsb2 vbs VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58
* nfet cascode bias: 0.1 uA into two W=0.6 L=20 diodes in series (vcn about 0.8 V): puts the
* fold nodes x1, x2 at 0.22 to 0.32 V, above the sinks' VDSsat and below the pair's source
* minus 0.1 V at every corner.
XPC vcn vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 ad=0.23 as=0.23 pd=2.18 ps=2.18
XNCB vcn vcn ncb VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XNCB2 ncb vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
* Top-source bias: nfet copy of VBN (W=6 L=8, 0.28 uA) into a diode equal to the top sources
* (W=20 L=20): the top sources carry the diode's current, 1:1. The leg's current is what pulls
* vbt down from VDD after power-up, across 1000 um2 of pfet gate: at 0.14 uA (W=3 into a diode
* of W=10, 1:2, the first cut) vbt took 15 us at ss, -40 C, and the top sources with it; the
* start-up with 20 pF on VREF took 45 to 47 us there, 39 us at 0.28 uA.
XTBN vbt VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTBP vbt vbt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pfet cascode bias: 0.09 uA into a narrow, long diode (VSG about 0.25 V above the cascodes'),
* so the top sources sit at VSD 0.2 to 0.3 V, just in saturation, leaving room above o1.
XPBN vpc VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBP vpc vpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- first stage ----------------------------------------------------------------------------
* Input pair: pfet_01v8_lvt W=100 L=16 (eight 12.5 um fingers, common-centroid): 1600 um2 each,
* sigma(Vt) = 10.9/40 = 0.27 mV a device, 0.39 mV for the pair; weak inversion (gm about
* 10.5 uS at 0.7 uA). Well tied to the common source vs (no body effect; works down to 0 V in).
XP1 x1 OPP vs vs sky130_fd_pr__pfet_01v8_lvt w=100 l=16 nf=8 ad=14.5 as=18.1 pd=125 ps=155
XP2 x2 OPN vs vs sky130_fd_pr__pfet_01v8_lvt w=100 l=16 nf=8 ad=14.5 as=18.1 pd=125 ps=155
* Fixed sinks (0.67 uA each): three W=3 L=20 in series (W/L = 0.05, 180 um2 a side): VDSsat
* 0.14 to 0.25 V and gm/I about 7, so their mismatch counts 0.1 mV at the input. Their gate
* is the bias node vbs, so their size costs no speed.
XN1A x1 vbs n1a VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1B n1a vbs n1b VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1C n1b vbs VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN2A x2 vbs n2a VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN2B n2a vbs n2b VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN2C n2b vbs VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Mirror part (about 0.3 uA each: the pair's half less the fixed sink plus the fold current),
* gate dn: small (W=2 L=20, 0.2 pF on dn) so the mirror pole stays near 1 MHz (estimate); in
* strong inversion its input-referred mismatch depends on L and current, not W: about 0.2 mV.
XMR1 x1 dn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 x2 dn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nfet cascodes, 0.26 uA, weak inversion (W=16); L = 4 keeps DIBL small (o1 and dn differ by 0.5 V).
XC1 o1 vcn x1 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC2 dn vcn x2 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Top sources, 0.26 uA (equal to the bias diode XTBP): W=20 L=20 (400 um2). The fold current sets
* o1's slew into Cc, and with it the restart after the zero state and the start-up at ss,
* -40 C with 20 pF on VREF (0.13 uA at W=10 took 73 us and 54 us). Their current density is
* that of the diode, so VSDsat stays low (0.07 to 0.15 V) and they fit under o1 at ff 105 C
* where M2's VSG is only 0.4 V; mismatch about 0.23 mV at the input. Wider at the same current
* (W=40) put so much gate on vbt that the bias settled slower at -40 C.
XT1 t1 vbt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT2 t2 vbt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pfet cascodes, same gate vpc: both top sources at the same VSD (no systematic offset).
XTC1 o1 vpc t1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XTC2 dn vpc t2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- second stage and compensation --------------------------------------------------------------
* M2: pfet_01v8_lvt W=20 L=2 at 4.7 uA, moderate inversion: gm2 about 55 uS puts the output
* pole (12 pF of mirror gates) near 0.8 MHz; VSG 0.4 V at ff 105 C still leaves the top
* stack 0.25 V. VG spans 0.1 V to VDD - 0.2 V with at least 80 dB of open-loop gain.
XM2 VG o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=26 ps=39
* XMO: sink load, 10x XBN1 (4.6 uA); VDSsat 0.1 V lets VG reach 0.2 V; L = 8 for a high output
* resistance, so VG keeps following VDD.
XMO VG VBN VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=8 nf=10 ad=14.5 as=17.4 pd=125 ps=150
* Rz: res_high_po_0p35 l=133.9, 134 kohm (the value of the first cut's w=0.5 l=200): zero near
* 0.3 MHz in the left half plane, lifts the phase at the loop's crossover (pm 70 deg instead of
* 55 with Rz = 1/gm2). The narrowest drawn width keeps the bar short (134 um). It lies between
* Cc and VG (the series RC is the same either way round): with it on o1's side (o1 - Rz - ncz -
* Cc - VG) the bar's capacitance to the substrate and its coupling to the bias resistor RB beside
* it (ncz to VSS 33 fF, o1 to vrb 28 fF, extracted) put VSS-referred load on the Miller path, and
* with the cascoded mirror the whole reference gave 38.55 dB of supply rejection at 10 kHz at
* fs_hot against 41.74 dB this way round (psrr bench, extracted op-amp, mirror's schematic).
XRZ ncz VG VSS sky130_fd_pr__res_high_po_0p35 l=133.9
* XCL: o1 clamp for the zero state. With VG railed high, o1 would fall to about 0.07 V and
* leave about 2.4 V across Cc to be recharged by the fold current on release (75 us at
* tt, 125 us at ss, -40 C). The nfet, drain VDD, gate VG, source o1, holds o1 about one VGS
* below VG once VG is near the rail, which cuts that charge; in regulation its VGS = VG - o1 is
* -0.55 to -0.75 V at every corner (loop bench operating points), so it is off there.
* W = 1 L = 1: sources the first stage's full pull-down (under 1 uA) with little overdrive.
XCL VDD VG o1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XVF: anti-windup for a supply too low for the mirror (a slow ramp), when the loop wants the
* mirror harder on than the supply allows and VG sits at the rail. Its gate is VBN (= vrb + the
* VGS of XBN2), its source VG, its drain o1: once VG falls to within about 0.1 V of VSS it draws
* part of the first stage's push out of o1 into VG, so M2 keeps conducting (o1 stays 0.6 to
* 0.7 V under VDD at ss, -40 C, instead of winding up to VDD) and the loop is in its linear range
* when the supply crosses the mirror's need: no overshoot (without it VREF peaked at 1.11 V at
* tt and 1.21 to 1.25 V at -40 C after the 1 ms ramp). Size: W=6 L=8. W=2 left 1.17 V at ss,
* -40 C (too weak); W=4 let o1 wind up to about 0.15 V under VDD at ss, -40 C after the 1 ms
* ramp once the start-up's injection ended later (70% or more of the core current): VREF 1.10 to
* 1.13 V with the start-up of that time, 1.067 V in one seed of 20 with the present one (startup
* bench, extracted leaves); W=6 holds those seeds at their final values. Larger costs supply
* rejection: at the working point XVF is in weak inversion, and its current, modulated by VG
* (which follows VDD) against VBN (which does not), flows into o1: psrr_10k at fs_hot 40.55 dB
* with W=4, 40.37 with W=6, 39.98 with W=8 (psrr bench, extracted leaves). W=40 cost gain where
* VG regulates lowest (ss, res low, -40 C, 1.62 V: VG 0.26 to 0.27 V).
XVF o1 VBN VG VSS sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Cc: four MIM squares 22.5 x 22.5 um in parallel (the generator's squares are at most 30 um),
* 2025 um2 in all, about 4 pF: loop crossover 150 to 310 kHz over corners. The top plate (c0)
* is on o1; the bottom plate (met3, the kit's c1, the second terminal), with its capacitance to
* the substrate, is on ncz, which Rz ties to VG, the low-impedance output.
XCC1 o1 ncz sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCC2 o1 ncz sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCC3 o1 ncz sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCC4 o1 ncz sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* ---- slew boost at start-up ---------------------------------------------------------------------
* With 20 pF on VREF at fs, 105 C, 1.62 V, VG slewed from VDD to the mirror's threshold at the fold
* current over Cc (about 38 mV/us: 22 us of the 49.35 us start-up), and only then did VREF begin
* its 4.7 us R3 x 20 pF settling (startup bench, extracted leaves, before the boost). The boost
* sources a second fold current into o1 while the start-up injects and the mirror is still off,
* so VG slews at about twice the rate; it ends by itself on either condition. Three devices in
* series from VDD to o1, and a detector of the mirror's current:
* XSL: the limit, pfet_01v8_lvt W=20 L=20 on vbt, the top sources' size and gate: at most one
*   fold current (0.26 uA at tt). Twice that (W=40) saved 0.7 us more at fs_hot with 20 pF but
*   lifted the 2 pF peak at ss_hot to 1.034 V (1.016 V without a boost); unlimited (a 1:1 copy
*   of the injection alone, up to ten fold currents at -40 C, 1.98 V) slammed VG low and VREF
*   peaked at 1.11 V at ss, -40 C over seeds.
XSL sb vbt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* XSB: the gate, pfet_01v8_lvt W=1.45 L=4 on NI, the start-up injector's mirror gate (the size of
*   its diode XMPD): on only while the start-up injects; NI sits at VDD in the zero state of the
*   self-test and after the release, so the boost is off in regulation and in the test states.
XSB sc NI sb VDD sky130_fd_pr__pfet_01v8_lvt w=1.45 l=4 ad=0.42 as=0.42 pd=3.48 ps=3.48
* XSW: the switch into o1, pfet_01v8 W=0.42 L=1 on c: off once the mirror conducts about a tenth
*   of its working current, long before the release (71 to 78%), so the loop settles alone and
*   the phase margin is untouched. Thick oxide and L=1: off in regulation, with its gate at VDD,
*   it leaks nothing that moves VREF: 1.00604 V at fs, 27 C and 1.00156 V at fs, 105 C, 1.62 V,
*   the same to 10 uV with XSW's gate tied to VDD (vref bench, schematic, no mismatch).
XSW o1 c sc VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XBC, XBK: the detector. XBC copies a mirror leg at 1/20 (W=2 L=12 against W=40 L=12, 0.25 uA
*   working); XBK, nfet_01v8 W=0.5 L=8 on VBN (1/20 of XBN1, about 23 nA), pulls c low while the
*   copy is under about a tenth of its working current. In regulation c sits at VDD and XBK's
*   23 nA is the boost's whole standing current.
XBC c VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBK c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---- IBN bias line for the monitors and Iz ------------------------------------------------------
* MON_EN inverter: minimum devices (logic level in, no static current).
XENP enb MON_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XENN enb MON_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XIC: bias copy equal to XBR (0.46 uA at tt); XIS: series switch, on while MON_EN = 1.
XIC ic vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIS IBN enb ic VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XID: the line's diode, nfet_01v8 W=2 L=8 (the size that the monitors and Iz copy).
XID IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* XIP: pulls IBN to VSS while MON_EN = 0.
XIP IBN enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bgr_opamp

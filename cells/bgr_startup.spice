* bgr_startup: start-up of the Thule-ref core, and the self-test stimulus
*
* Start-up (design review R3, R12, R18). A copy leg on VG (1/5 of a mirror leg) drives Rs, and a
* sink XSK (a copy of the op-amp's bias line VBN, PTAT) draws from the same node, so that
* VS = (Icopy - Isk) * Rs measures the core current itself, not a diode voltage. A follower clamp
* MX (gate VC = VBE + VGS, source VS) holds VS at about VBE while the copy alone would leave it
* lower, and the current it adds, VBE/Rs + Isk - Icopy, is the injection: mirrored from NI into
* OPNT (1.45x) and into OPP (0.72x). The difference lifts OPNT above OPP (about 65 mV with the
* core off, tapering to nothing); the common part lifts the op-amp's inputs so that its pair
* steers with the core off. The injection falls in proportion to the core current and ends at
* Icopy = VBE/Rs + Isk: 74.0% (-40 C), 74.9% (27 C) and 76.3% (105 C) of the working current at
* tt, 1.8 V, 71.4 to 78.4% over the five device corners at 1.62 and 1.98 V (the release bench,
* benches/release.sp, `make release`, schematic; docs/startup.md). VBE/Rs alone falls with
* temperature and the PTAT sink rises as it falls, so the release stays above the current at which
* the core's own error turns into a drive upward (54% at -40 C, 40% at 27 C, 24% at 105 C, same
* bench) with a margin of 17 points or more. No step, no edge, no RC. Where the op-amp still slews
* as the core reaches its working point (hot, passives low, the 10 us ramp), the core's speed-up
* capacitors (bgr_core) keep VG from running past it. With the core off the injector is on by DC,
* so a dead core is not a DC state.
*
* Stimulus. TM = 0: S1 joins OPN to OPNT (normal mode) and S3 lets the hold capacitor CH track
* OPNT. TM = 1: S1 and S3 open and S2 joins OPN to VTS, the held sample of OPNT: the loop keeps
* regulating on the held level (never a resistor copy of the core current, design review R6).
* TS0 = 1 (with TM = 1): VTS is pulled to VSS, the injector is held off and Iz (about 0.5 uA, a
* copy of the IBN line) is sourced into OPP, which sits on 29 units of R2b (about 140 kohm with
* the mirror off) and so rises about 70 mV above OPN: the op-amp rails VG high whatever the sign
* of its offset (design review R4). When TS0 and TM fall, the core restarts through the same
* start-up path as at power-up.
*
* Ports: VDD VSS VG OPNT OPN OPP TM TS0 IBN VBN NI (NI: the injector's mirror gate, out to the
* op-amp's slew boost XSB)
.subckt bgr_startup VDD VSS VG OPNT OPN OPP TM TS0 IBN VBN NI
* --- current sense ---------------------------------------------------------------------------
* Copy leg: same L as the mirror legs (12 um) so it tracks them, W = 8 um: 1/5 of a leg, 1 uA.
XMCP VS VG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Rs: 18 units of res_high_po_0p35 (the narrowest drawn width, about 1 kohm per um), l = 100 um:
* 100.5 kohm a unit, 1.81 Mohm in all. VS is (1 - 0.34) uA x 1.81 Mohm = 1.2 V at the working
* current (tt); at 1.62 V the copy leg leaves saturation near 1.4 V, which only matters above the
* release. Rs and XSK share the release between a CTAT part (VBE/Rs) and a PTAT part (Isk): with
* the cascoded mirror and the core of 49-unit R2 strings, 24 units with W=9 released at 66.4%
* (ff, -40 C, 1.62 V), and raising W alone to lift the cold release lifted the hot one more: W=9.6
* (68.5 to 82.0%) carried VREF to 1.081 V, W=10.2 (70.9 to 85.5%) to 1.138 V at ss, passives
* low, 105 C, 1.98 V after the 10 us ramp (1.025 V with W=9; startup bench, extracted leaves).
* 18 units with W=7.5 give the cold end more of VBE/Rs and the hot end less of Isk: 71.4 to
* 78.4%, and 1.019 V at that crossing. Earlier, with the uncascoded mirror: at ss, -40 C, 1.98 V,
* passives low, 20 units (sink W=9) carried VREF to 1.14 V in one mismatch seed of eight and 16
* units (sink W=7.6) to 1.08 V without mismatch, when the core had no speed-up capacitors and the
* op-amp no anti-windup. Rs is the same material as the core's R2, so the threshold VBE / Rs moves
* with the core's current over the resistor corners.
XRS1 VS rs1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRS2 rs1 rs2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRS3 rs2 rs3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRS4 rs3 rs4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRS5 rs4 rs5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRS6 rs5 rs6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRS7 rs6 rs7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRS8 rs7 rs8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRS9 rs8 rs9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRS10 rs9 rs10 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRS11 rs10 rs11 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRS12 rs11 rs12 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRS13 rs12 rs13 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRS14 rs13 rs14 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRS15 rs14 rs15 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRS16 rs15 rs16 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRS17 rs16 rs17 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRS18 rs17 VSS VSS sky130_fd_pr__res_high_po_0p35 l=100
* XSK: sink on VS, an nfet_01v8 copy of the op-amp's bias line VBN (W=7.5 L=8 against the bias
* diode's W=10 L=8: about 0.34 uA at tt, 0.75 of the bias current, PTAT like it). The clamp lets
* go at Icopy = VBE/Rs + Isk (see the header). With Rs, W sets the release: 71.4% of the working
* current at the lowest (ff, -40 C, 1.62 V) and 78.4% at the highest (ss, 105 C, 1.98 V) over the
* five device corners at both supplies (`make release`, schematic; docs/startup.md). A later
* release drives the core closer to its working point before the loop alone takes over, which
* costs overshoot when hot (see Rs); an earlier one costs time with 20 pF at fs, 105 C, 1.62 V
* (49.35 us at fs_hot with this release before the op-amp's slew boost, 37.76 us at most over
* the corners with it; startup bench, extracted leaves; 50 allowed). L = 8 as the bias diode so
* that the copy is accurate.
XSK VS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=8 ad=2.17 as=2.17 pd=15.58 ps=15.58
* --- reference VC = VBE + VGS ----------------------------------------------------------------
* XMR1..5: bias of the reference, five pfet_01v8 W=0.5 L=20 in series with their gates on VSS:
* 0.06 to 0.22 uA (thick oxide for a small overdrive; W=0.5 because 0.42 at L=20 falls in a model
* bin that ss rejects). Its value moves VC only logarithmically.
XMR1 VC VSS mr1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMR2 mr1 VSS mr2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMR3 mr2 VSS mr3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMR4 mr3 VSS mr4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMR5 mr4 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
* XMD: nfet_01v8_lvt diode, the same device as MX (W=10 L=1, weak inversion), so that the clamp
* level VC - VGS(MX) is VBE to within nVT ln(I_MX / I_ref); lvt so that VC (1.38 V at ss,
* -40 C) fits under 1.62 V with the bias's headroom.
XMD VC VC VE VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* XQR: the kit's small pnp (0.68 x 0.68 um emitter) at the reference current: about Q1's current
* density, so its VBE is about VA and moves with the core's own onset over temperature.
XQR VSS VSS VE sky130_fd_pr__pnp_05v5_W0p68L0p68
* XMTS: TS0 = 1 pulls VC to VSS: MX off, no injection in the zero state. W=0.42 L=0.5 sinks far
* more than the reference bias.
XMTS VC TS0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- follower clamp and injector ----------------------------------------------------------------
* MX: the follower clamp, nfet_01v8_lvt W=10 L=1 (as XMD): in weak inversion from 0.7 uA down, so
* VS is clamped within a few nVT; it carries VBE/Rs - Icopy (0.3 to 0.7 uA with the core off).
XMX NI VC VS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* XMPD: the injector's mirror diode, pfet_01v8_lvt W=1.45 L=4 (it sets the injection's scale:
* at W=1.2 the larger 2:1 error below overshot to 1.14 V at ss_cold, at W=2.4 the start-up at fs,
* 105 C, 1.62 V with 20 pF took 63 us; startup bench on the extracted leaves). NI sits 0.5 to 0.9 V under VDD with
* the core off. At -40 C and 1.62 V that leaves MX only 10 to 30 mV of drain voltage, so there the
* first injection (0.45 uA) is set by the headroom rather than by the clamp; near the release,
* where the clamp sets the taper, the current is small, NI high and MX saturated. NI at VDD
* means the injector is off.
XMPD NI NI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.45 l=4 ad=0.42 as=0.42 pd=3.48 ps=3.48
* XMPI, XMPP: 1.45x into OPNT, 0.72x into OPP (W=2.1 and W=1.05, L=4 as the diode). The 0.72x
* difference is the error; the common 0.72x lifts both inputs. A 2:1 ratio keeps the difference
* at about four sigmas of the two devices' mismatch at -40 C (sigma(dVt) about 6.6 mV at these
* areas, scaled from 3.9 mV at 6/3 um: about 25% of the current in weak inversion); at 6/3 um a
* 0.8:1 difference let 2 of 20 seeds at ss_cold rest with the core at 38% of its current
* (startup bench, extracted leaves). The scale is a third of the 6/3 um of
* the release at VBE/Rs alone: the sink XSK keeps the injection on to 73-80% of the working
* current, and at the old scale that later release carried VREF to 1.1 V at ss, -40 C, 1.98 V.
* Running, their VSG is zero, and at 105 C an lvt pfet of L=4 leaks about 1.2 nA per um of width
* (into a node 1.3 V below VDD): OPNT's 2.1 um are balanced by OPP's 1.05 um and Iz's XMZP
* (below), so the leakage moves both taps alike.
XMPI OPNT NI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.1 l=4 ad=0.61 as=0.61 pd=4.78 ps=4.78
XMPP OPP NI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=4 ad=0.3 as=0.3 pd=2.68 ps=2.68
* --- stimulus --------------------------------------------------------------------------------
* INV2: TM -> TMB for the switches that close in normal mode.
XMI2N TMB TM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2P TMB TM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* S1: OPN to OPNT in normal mode. nfet_01v8_lvt W = 1 um: the nodes sit at 0 to 0.5 V, so an
* n switch with its gate at VDD has at least 0.9 V of drive at 1.62 V; its 0.15 um L keeps the
* charge it injects small. It carries no DC current (OPN is a gate).
XS1 OPN TMB OPNT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* S2: OPN to VTS in test mode; same device.
XS2 OPN TM VTS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* S3: VTS tracks OPNT in normal mode; minimum width so that the charge it injects when it opens
* (about 0.3 fF x 0.9 V) moves VTS by under 1 mV on CH.
XS3 VTS TMB OPNT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CH: hold capacitor, MIM 30 x 30 um (about 1.8 pF, the generator's largest square). It holds the
* level against the charge that TM's edge couples into VTS and OPN through the wiring; with
* 0.5 pF and 4.3 fF from TM, that step, which OPN's coupling to the input pair's source then
* grows, moved VTS by 10 mV and VREF by 11% at ss_cold. Every 1 fF from TM moves VTS about 1 mV
* and VREF about 10 mV: layout/startup.tcl keeps TM's track and riser away from VTS and OPN
* (under 1 fF in all, extracted). 16 cycles of hold lose well
* under 1 mV to the switches' leakage. Bottom plate (met3, c1) on VSS, where its capacitance to the substrate
* does nothing; the top plate (c0) on VTS.
XCH VTS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* S0: TS0 pulls VTS to VSS (the 0 V stimulus).
XS0 VTS TS0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Iz: IBN copy (nfet_01v8 W = 2 um, L = 8 um, as the bias line's own diode: 0.5 uA), switched by
* TS0 in series, into a 1:1 pfet_01v8_lvt mirror that sources it into OPP. L = 8 um keeps the copy
* within a few percent; lvt so it still sources with OPP near 0 V at 1.62 V; W = 1 um so that
* XMZP's leakage (its VSG is near zero in normal mode, and the off switch XMZS pulls zd a little
* below VDD) completes the injector's leakage balance: at 105 C, 1.62 V (fs) OPNT gets 7.2 nA
* and OPP 7.5 nA.
XMZN zn IBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMZS zd TS0 zn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZD zd zd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZP OPP zd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bgr_startup

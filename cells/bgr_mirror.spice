* bgr_mirror: the three equal current legs of the Thule-ref core (A, B and VREF legs), cascoded
*   Each leg: a pfet_01v8 mirror device (gate VG) under a pfet_01v8_lvt cascode (gate VC); about
*   5 uA a leg. The loop holds the A and B legs; the VREF leg follows them only as far as its
*   current does not move with its own drain voltage, which the cascode provides: the VREF leg's
*   own supply rejection at 10 kHz (psrr bench, psrr_leg_10k_db, extracted leaves) is 43.5 to 60.3
*   dB at the five sign-off corners, against 32 dB for the uncascoded legs (design review R27).
*   Headroom: at 1.62 V the VREF leg has VDD - VREF = 0.62 V for both devices. VC sits one
*   diode (XCD) below VDD and so follows it: the mirror devices' VSD is VSG(XCD) - VSG(cascode),
*   0.21 V (-40 C) to 0.45 V (105 C) over the 40 crossings; there the least VSD over VDSAT (the kit
*   model's) is 52 mV for the mirror devices (sf, passives high, -40 C, 1.62 V) and 70 mV for the
*   cascodes (fs, passives low, 105 C, 1.62 V) (headroom run, `make headroom`, schematic leaves,
*   docs/headroom.md). VC's diode current is PTAT, so the split moves toward the mirror devices
*   when hot, where their VDSAT is largest too.
* Ports: VDD, VSS, VG (common gate, driven by the op-amp), VBN (the op-amp's bias line, for the
* cascode bias's sink), VA, VB, VREF (the three cascodes' drains).
.subckt bgr_mirror VDD VSS VG VBN VA VB VREF
* XMA, XMB, XMR: pfet_01v8 (thick |Vt| of about 1.06 V, as the specification names) at long L.
*   W/L = 40/12 puts the legs near weak inversion: VSG 1.09 V (fs_hot) to 1.33 V (ss_cold) (psrr
*   bench, vsg_v, sign-off corners): VG 0.23 to 0.89 V over the 40 crossings (headroom run), well
*   above VSS everywhere (design review R1). W x L = 480 um2 for the match of the legs: the mirror's
*   share of VREF's mismatch sigma is in the budget bench's mirror group (signoff/thule.toml,
*   vref_sigma_budget). Four 10 um fingers each, so the three legs are drawn common-centroid.
*   Junction areas: 0.29 um source and drain extension per finger side.
XMA da VG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=12 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
XMB db VG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=12 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
XMR dr VG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=12 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
* XCA, XCB, XCR: pfet_01v8_lvt cascodes, W=40 L=1 (four 10 um fingers, drawn with the mirror's
*   pattern). lvt because a thick pfet's VSG (1.3 V at ss, -40 C) leaves no room in 0.62 V; wide
*   and short so that they run in weak inversion with a VDSAT of 60 to 110 mV and little gate
*   capacitance on VC (at most about 1 pF for the three). Their match matters little: a cascode's offset
*   moves only its mirror device's VSD. Body on VDD (the legs share one n-well).
XCA VA VC da VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
XCB VB VC db VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
XCR VREF VC dr VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
* XCD: the cascode bias's diode, pfet_01v8_lvt W=0.42 L=6: narrow and long, so that at 0.28 uA
*   its VSG exceeds the cascodes' by the mirror devices' VSD. L=7 left the cascodes 25 mV over
*   VDSAT at fs, passives low, 105 C, and L=6.5 44 mV (operating points of the schematic at 1.62
*   V, five processes, passives low and high); L=6 leaves both kinds 52 mV or more.
XCD VC VC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XCN: the diode's sink, an nfet_01v8 copy of the op-amp's bias line VBN (W=6 L=8 against the
*   bias diode's W=10 L=8: 0.28 uA at tt). It runs as soon as the bias does, before the core:
*   the op-amp's bias has its own start-up, and with VC still near VDD the cascodes would hold
*   the legs off. Supply current 0.28 uA (tt) on top of the legs' 15 uA.
XCN VC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
* VG to VDD: MIM 20 x 20 um (about 0.8 pF). Keeps VG riding on VDD above the loop's bandwidth
* (supply rejection, design review R5) and is part of the op-amp's output load. Top plate (c0)
* on VG, bottom plate (c1, met3, with its capacitance to the substrate) on VDD (design review
* R14): on VG that substrate capacitance would tie VG to VSS and work against VG following VDD;
* on VDD it only adds to the supply's decoupling.
XCG VG VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends bgr_mirror

* bgr_mirror: the three equal current legs of the Thule-ref core (A, B and VREF legs)
*   pfet_01v8 (thick |Vt| of about 1.06 V, as the specification names) at long L.
*   Each leg carries about 5 uA. W/L = 40/12 puts the legs near weak inversion, VSG about 1.2 V
*   at 27 C, so VG sits 0.2 V (ss, -40 C, 1.62 V) to 1.1 V (ff, 105 C, 1.98 V) above VSS
*   (design review R1). L = 12 um keeps the Early voltage high (about 50 V at VSD = 0.8 V);
*   the A and B legs are held by the loop and the VREF leg tracks them, since all three see the
*   same change of VSD when VDD moves. W x L = 480 um2 gives sigma(Vt) = 5.9/sqrt(480) = 0.27 mV,
*   about 0.8% leg-to-leg current in weak inversion.
*   Four fingers each (nf = 4, 10 um fingers) so the three legs can be drawn common-centroid.
*   Junction areas: 0.29 um source and drain extension per finger side.
* Ports: VDD, VG (common gate, driven by the op-amp), VA, VB, VREF (the three drains).
.subckt bgr_mirror VDD VSS VG VBN VA VB VREF
XMA da VG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=12 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
XMB db VG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=12 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
XMR dr VG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=12 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
XCA VA VC da VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
XCB VB VC db VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
XCR VREF VC dr VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
XCD VC VC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCN VC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
* VG to VDD: MIM 20 x 20 um (about 0.8 pF). Keeps VG riding on VDD above the loop's bandwidth
* (supply rejection, design review R5) and is part of the op-amp's output load. Top plate (c0)
* on VG, bottom plate (c1, met3, with its capacitance to the substrate) on VDD (design review
* R14): on VG that substrate capacitance would tie VG to VSS and work against VG following VDD;
* on VDD it only adds to the supply's decoupling.
XCG VG VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends bgr_mirror

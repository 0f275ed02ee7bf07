* release: the start-up's injection against the core current, by DC sweep of the mirror gate
* The loop is opened at VG: a source sweeps the mirror gate from VDD (core off) down past the
* working point, so the legs' current runs from zero through its nominal value. Two copies of
* core and mirror share that gate:
*   - with the start-up (TM = TS0 = 0, normal mode) and the op-amp, which is there only for its
*     bias line VBN (the start-up's sink copies it); the op-amp's output drives a dummy node;
*   - the core and mirror alone, for the core's own error.
* Printed per temperature (-40, 27, 105 C), against the leg current as a fraction of its value
* at the working point (VREF / VREF at the working point, the core alone):
*   ddrive = OPNT - OPP with the start-up (positive: VG is driven down, the current up),
*   dcore  = OPNT - OPP of the core alone (its own error: negative under the turn-over),
*   imx    = the clamp MX's current, the injection (it is mirrored into OPNT and OPP).
* The working point is where dcore falls through zero at the top of the sweep; the turn-over is
* where it rises through zero; the release is where imx falls under 1% of its largest value.
* Typical devices (tt), 1.8 V; schematic leaves. tools/release.py reads the three tables.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/bgr_core.spice
.include ../../cells/bgr_mirror.spice
.include ../../cells/bgr_startup.spice
.include ../../cells/bgr_opamp.spice
.param vdd=1.8
VDD vdd 0 {vdd}
VG vg 0 {vdd}
* with the start-up
Xcore va vb vref opnt opp 0 bgr_core
Xmir vdd 0 vg vbn va vb vref bgr_mirror
Xst vdd 0 vg opnt opn opp tm ts0 ibn vbn ni bgr_startup
Xamp vdd 0 opp opn vgx men ibn vbn ni bgr_opamp
Rgx vgx 0 1meg
Cgx vgx 0 10p
Rtm tm 0 1k
Rts0 ts0 0 1k
Rmen men 0 1k
* the core alone
Xcore2 va2 vb2 vref2 opnt2 opp2 0 bgr_core
Xmir2 vdd 0 vg vbn va2 vb2 vref2 bgr_mirror
.control
set num_threads=1
save v(vref2) v(opnt) v(opp) v(opnt2) v(opp2) @m.xst.xmx.msky130_fd_pr__nfet_01v8_lvt[id]
option temp=-40
dc VG 1.8 0.1 -0.002
wrdata release_m40.dat v(vref2) v(opnt)-v(opp) v(opnt2)-v(opp2) @m.xst.xmx.msky130_fd_pr__nfet_01v8_lvt[id]
option temp=27
dc VG 1.8 0.1 -0.002
wrdata release_27.dat v(vref2) v(opnt)-v(opp) v(opnt2)-v(opp2) @m.xst.xmx.msky130_fd_pr__nfet_01v8_lvt[id]
option temp=105
dc VG 1.8 0.1 -0.002
wrdata release_105.dat v(vref2) v(opnt)-v(opp) v(opnt2)-v(opp2) @m.xst.xmx.msky130_fd_pr__nfet_01v8_lvt[id]
.endc
.end

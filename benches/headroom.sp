* Thule-ref headroom: the mirror legs' saturation at the working point (bgr_mirror)
* Normal mode, 2 pF on VREF; one operating point of the whole bgr. For each of the three legs the
* deck prints the mirror device's and the cascode's drain-source voltage less the kit model's
* VDSAT, in mV (the BSIM4 saturation voltage, [vdsat] of the device inside the kit's subcircuit),
* and the least of each kind over the legs: mirror_sat_mv and cascode_sat_mv. The VREF leg has
* the least room at 1.62 V (VDD - VREF = 0.62 V for both devices). Device names are the
* schematic's (crossings/headroom.toml runs the leaves' schematics: an extracted netlist renames
* its devices). It also prints VG, VREF, the VREF leg's two drain-source voltages and VDD - VC.
.include $ROOT/cells/bgr.spice
Vdd vdd 0 dc {vdd}
Xdut vdd 0 vref va vg tm ts0 men ibn bgr
Rtm tm 0 1k
Rts0 ts0 0 1k
Rmen men 0 1k
Cload vref 0 2p
.control
set num_threads=1
op
let ma = 1000 * (abs(@m.xdut.xmirror.xma.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmirror.xma.msky130_fd_pr__pfet_01v8[vdsat]))
let ca = 1000 * (abs(@m.xdut.xmirror.xca.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmirror.xca.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "mirror_a_sat_mv = $&ma"
echo "cascode_a_sat_mv = $&ca"
let mb = 1000 * (abs(@m.xdut.xmirror.xmb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmirror.xmb.msky130_fd_pr__pfet_01v8[vdsat]))
let cb = 1000 * (abs(@m.xdut.xmirror.xcb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmirror.xcb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "mirror_b_sat_mv = $&mb"
echo "cascode_b_sat_mv = $&cb"
let mr = 1000 * (abs(@m.xdut.xmirror.xmr.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmirror.xmr.msky130_fd_pr__pfet_01v8[vdsat]))
let cr = 1000 * (abs(@m.xdut.xmirror.xcr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmirror.xcr.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "mirror_r_sat_mv = $&mr"
echo "cascode_r_sat_mv = $&cr"
let ms = ma
if mb < ms
  let ms = mb
end
if mr < ms
  let ms = mr
end
let cs = ca
if cb < cs
  let cs = cb
end
if cr < cs
  let cs = cr
end
let t = v(vdd) - v(xdut.xmirror.dr)
echo "vsd_mirror_r_v = $&t"
let t = v(xdut.xmirror.dr) - v(vref)
echo "vsd_cascode_r_v = $&t"
let t = v(vdd) - v(xdut.xmirror.vc)
echo "vsc_v = $&t"
let t = v(vg)
echo "vg_v = $&t"
let t = v(vref)
echo "vref_v = $&t"
echo "mirror_sat_mv = $&ms"
echo "cascode_sat_mv = $&cs"
.endc
.end

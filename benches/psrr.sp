* Thule-ref psrr: supply rejection of VREF, 10 Hz to 10 MHz
* 1 V AC on the supply at the corner's DC level, normal mode, 2 pF load on VREF; the deck writes
* VREF's response (real and imaginary); tools/measure.py reads it at 10 kHz (psrr_10k_db).
* The VREF leg's own rejection (design review R5; psrr_leg_10k_db): the loop holds the A and B
* legs, and VG follows VDD, but the VREF leg also sees the ripple on its drain-source voltage,
* which nothing corrects. A second copy of the mirror and the core, outside the loop, has its
* gate held at the working VSG on VDD (VG2 = VDD - VSG exactly, also at AC): its VREF2 moves
* only through the legs' own output conductance, so |VDD / VREF2| is the VREF leg's own
* rejection. The copy's VSG is the working circuit's, read from the operating point, and its
* cascode bias's sink has its gate held at the working circuit's VBN (a DC level on VSS, as VBN
* is). The deck also prints the VREF leg's two drain-source voltages at the working point:
* the mirror device's (VDD - dr) and its cascode's (dr - VREF).
.include $ROOT/cells/bgr.spice
Vdd vdd 0 dc {vdd} ac 1
Xdut vdd 0 vref va vg tm ts0 men ibn bgr
Rtm tm 0 1k
Rts0 ts0 0 1k
Rmen men 0 1k
Cload vref 0 2p
* the VREF leg alone: mirror and core copies, gate at the working VSG below VDD
Vsg2 vdd vg2 dc 1.2
Vbn2 vbn2 0 dc 0.5
* the copy: gate and sink bias held as in the working circuit
Xm2 vdd 0 vg2 vbn2 va2 vb2 vref2 bgr_mirror
Xc2 va2 vb2 vref2 opnt2 opp2 0 bgr_core
Cload2 vref2 0 2p
.save v(vdd) v(vref) v(vg) v(vref2) v(xdut.vbn) v(xdut.xmirror.dr)
.control
set num_threads=1
op
let vsg = v(vdd) - v(vg)
let vr = v(vref)
set vsg_s = "$&vsg"
let vbn = v(xdut.vbn)
set vbn_s = "$&vbn"
echo "vsg_v = $vsg_s"
let t = v(vdd) - v(xdut.xmirror.dr)
echo "vsd_mirror_v = $&t"
let t = v(xdut.xmirror.dr) - v(vref)
echo "vsd_cascode_v = $&t"
alter vsg2 dc = $vsg_s
alter vbn2 dc = $vbn_s
op
let vr2 = v(vref2)
echo "vref_leg_v = $&vr2"
ac dec 20 10 10meg
let vr = real(v(vref))
let vi = imag(v(vref))
let lr = real(v(vref2))
let li = imag(v(vref2))
wrdata psrr.dat vr vi
wrdata psrr_leg.dat lr li
.endc
.end

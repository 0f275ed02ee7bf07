* Thule-ref window: margin of each monitored node inside its window's actual trip points
* One part: the reference (bgr) runs in its self-test state (MON_EN = 1, normal mode) and gives
* the three node values; the monitor of the same run (same mismatch draw, biased from the bgr's
* IBN line as in the whole circuit) has its three inputs driven through 10 kohm from separate
* ramps. Each ramp crosses both of its node's edges slowly (0.2 mV/us over 80 mV about the tap,
* fast in between), up and then down; each comparator's actual trip point is the mean of the
* input at its rising and at its falling output edge, which cancels its delay. The edges'
* nominal taps (fractions of VDD from the string's unit counts) place the ramps; a trip
* outside +/- 40 mV of its tap is a failed measure, which voids the run.
* tools/measure.py takes the least distance of each node inside its two trips (margin_mv;
* negative when a node is outside its window). The bgr's operating point is steered to the
* working state by .nodeset; vref_v, va_v and vg_v are printed so that a wrong state shows
* (the power-up itself is the startup and vref benches').
* (A DC sweep of the trips runs into gmin stepping at every point under signoff's settings.)
.include $ROOT/cells/bgr.spice
.include $ROOT/cells/monitor.spice
Vdd vdd 0 {vdd}
Xbgr vdd 0 vref va vg tm ts0 men ibn bgr
Rtm tm 0 1k
Rts0 ts0 0 1k
Rmen men vdd 1k
Cload vref 0 2p
* HC (the high-edge check) low: the windows of normal mode
Xmon vdd 0 men ibn sref sva svg r_lo r_hi a_lo a_hi g_lo g_hi 0 monitor
* ramp timing: settle S, slow ramp R across 80 mV, jump J between a node's two edges
.param S=20u R=400u J=20u W=40m
* VREF's edges at 0.45 and 0.68 VDD, VA's at 0.22 and 0.56, VG's at 0.12 and 0.53
Vsr sr0 0 pwl(0 {0.45*vdd-W} {S} {0.45*vdd-W} {S+R} {0.45*vdd+W} {S+R+J} {0.68*vdd-W} {S+2*R+J} {0.68*vdd+W} {2*S+2*R+J} {0.68*vdd+W} {2*S+3*R+J} {0.68*vdd-W} {2*S+3*R+2*J} {0.45*vdd+W} {2*S+4*R+2*J} {0.45*vdd-W})
Rsr sr0 sref 10k
Vsa sa0 0 pwl(0 {0.22*vdd-W} {S} {0.22*vdd-W} {S+R} {0.22*vdd+W} {S+R+J} {0.56*vdd-W} {S+2*R+J} {0.56*vdd+W} {2*S+2*R+J} {0.56*vdd+W} {2*S+3*R+J} {0.56*vdd-W} {2*S+3*R+2*J} {0.22*vdd+W} {2*S+4*R+2*J} {0.22*vdd-W})
Rsa sa0 sva 10k
Vsg sg0 0 pwl(0 {0.12*vdd-W} {S} {0.12*vdd-W} {S+R} {0.12*vdd+W} {S+R+J} {0.53*vdd-W} {S+2*R+J} {0.53*vdd+W} {2*S+2*R+J} {0.53*vdd+W} {2*S+3*R+J} {0.53*vdd-W} {2*S+3*R+2*J} {0.12*vdd+W} {2*S+4*R+2*J} {0.12*vdd-W})
Rsg sg0 svg 10k
* the bits drive the sequencer's synchroniser inputs: about 5 fF each
Cb1 r_lo 0 5f
Cb2 r_hi 0 5f
Cb3 a_lo 0 5f
Cb4 a_hi 0 5f
Cb5 g_lo 0 5f
Cb6 g_hi 0 5f
.nodeset v(vref)=1.0 v(xbgr.vb)=0.7 v(va)=0.7 v(vg)={vdd-1.25} v(xbgr.opp)=0.41 v(xbgr.opnt)=0.41 v(xbgr.opn)=0.41
.save v(vref) v(va) v(vg) v(sref) v(sva) v(svg) v(r_lo) v(r_hi) v(a_lo) v(a_hi) v(g_lo) v(g_hi) v(vdd)
.tran 1u {2*S+4*R+2*J} 0 2u
.control
set num_threads=1
run
let x = v(vdd)[0]/2
set half = "$&x"
meas tran vref_v find v(vref) at=10u
meas tran va_v find v(va) at=10u
meas tran vg_v find v(vg) at=10u
echo vref $&vref_v > window.txt
echo va $&va_v >> window.txt
echo vg $&vg_v >> window.txt
meas tran up find v(sref) when v(r_lo)=$half rise=1
meas tran dn find v(sref) when v(r_lo)=$half fall=1
let trip = (up + dn)/2
let lag_mv = (up - dn)/2*1000
echo vref_lo $&trip >> window.txt
echo "lag_r_lo_mv = $&lag_mv"
meas tran up find v(sref) when v(r_hi)=$half rise=1
meas tran dn find v(sref) when v(r_hi)=$half fall=1
let trip = (up + dn)/2
let lag_mv = (up - dn)/2*1000
echo vref_hi $&trip >> window.txt
echo "lag_r_hi_mv = $&lag_mv"
meas tran up find v(sva) when v(a_lo)=$half rise=1
meas tran dn find v(sva) when v(a_lo)=$half fall=1
let trip = (up + dn)/2
let lag_mv = (up - dn)/2*1000
echo va_lo $&trip >> window.txt
echo "lag_a_lo_mv = $&lag_mv"
meas tran up find v(sva) when v(a_hi)=$half rise=1
meas tran dn find v(sva) when v(a_hi)=$half fall=1
let trip = (up + dn)/2
let lag_mv = (up - dn)/2*1000
echo va_hi $&trip >> window.txt
echo "lag_a_hi_mv = $&lag_mv"
meas tran up find v(svg) when v(g_lo)=$half rise=1
meas tran dn find v(svg) when v(g_lo)=$half fall=1
let trip = (up + dn)/2
let lag_mv = (up - dn)/2*1000
echo vg_lo $&trip >> window.txt
echo "lag_g_lo_mv = $&lag_mv"
meas tran up find v(svg) when v(g_hi)=$half rise=1
meas tran dn find v(svg) when v(g_hi)=$half fall=1
let trip = (up + dn)/2
let lag_mv = (up - dn)/2*1000
echo vg_hi $&trip >> window.txt
echo "lag_g_hi_mv = $&lag_mv"
.endc
.end

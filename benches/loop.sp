* bgr loop: loop gain of the op-amp loop that holds the core, in normal and test mode
* The deck writes the return ratio T (loop.dat, loop_test.dat: real and imaginary part);
* tools/measure.py loop gives phase margin, crossover, DC gain, gain margin and |T| at 10 kHz.
* The bgr's four blocks are instantiated here as in cells/bgr.spice, with one change: the loop is
* broken at VG by Tian's probe (a 0 V source in series between the op-amp output and everything
* that VG drives: mirror gates, start-up copy leg and, as in the whole circuit, the monitor's VG
* comparators, represented by their 20 fF estimated input load). A 0 A current source into the
* load side completes the probe: two AC runs give the return ratio exactly, with the loading kept
* and the operating point untouched.
*   T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(vg)/v(vgm) (voltage run), Ti = -i_amp/i_load (current run)
* Normal mode: TM = TS0 = 0 (the start-up block's S1 joins OPN to OPNT). Test mode: TM = 1, and
* the hold capacitor keeps OPNT's level, set for the operating point by a 1 Mohm feed from a
* source at that level through 1e16 H: a short at DC, open over the whole sweep (its resonance
* with the held node lies near 2 mHz, under the sweep's 10 mHz start), so the held node sees
* only its capacitor and the op-amp's input, as in the circuit (the feed is 1e15 ohm, i.e. open, in normal mode).
* VREF loaded with 2 pF (no DC load). The working point is found with .nodeset; the start-up
* block's own injector is in the circuit and is off at the working point (its gate NI is printed:
* high is off).
.include $ROOT/cells/bgr_core.spice
.include $ROOT/cells/bgr_mirror.spice
.include $ROOT/cells/bgr_opamp.spice
.include $ROOT/cells/bgr_startup.spice

Vdd vdd 0 dc {vdd} ac 0
* MON_EN low (normal mode) through 1 kohm
Ven en0 0 dc 0
Ren en0 en 1k
Vtm tm0 0 dc 0
Rtm tm0 tm 1k
Vts ts00 0 dc 0
Rts ts00 ts0 1k
Xamp vdd 0 opp opn vg en ibn vbn ni bgr_opamp
* Tian probe at VG
Vinj vgm vg dc 0 ac 1
Iinj 0 vgm dc 0 ac 0
XM vdd 0 vgm vbn va vb vref bgr_mirror
XC va vb vref opnt opp 0 bgr_core
XS vdd 0 vgm opnt opn opp tm ts0 ibn vbn ni bgr_startup
* the monitor's two VG comparator inputs (estimated gate and wire load)
Cmon vgm 0 20f
Cl vref 0 2p
* test mode only: holds VTS at OPNT's working level for the operating point (open in normal mode)
Vhold vh 0 dc 0.4
Rhold vh lh 1e15
Lhold lh xs.vts 1e16
.nodeset v(vgm)={vdd-1.25} v(vg)={vdd-1.25} v(va)=0.7 v(vb)=0.7 v(vref)=1.0 v(opp)=0.41 v(opnt)=0.41 v(opn)=0.41

.control
set num_threads=1
* ---------------- normal mode ----------------
op
let t = v(vref)
echo "vref_v = $&t"
let t = v(vg)
echo "vg_v = $&t"
let t = v(opnt)
set vopnt = "$&t"
echo "opnt_v = $&t"
* the supply's DC value, kept as a string: after the AC runs v(vdd) names an AC vector
let t = v(vdd)
set vdd_s = "$&t"
let t = v(ni)
echo "startup_ni_v = $&t"
* run 1 (plot ac1): voltage injection; run 2: current injection
ac dec 20 0.01 100meg
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 0.01 100meg
let tv = -ac1.v(vg)/ac1.v(vgm)
let ia = -i(vinj)
let ti = -ia/(ia+1)
let tl = (tv*ti-1)/(tv+ti+2)
let tre = real(tl)
let tim = imag(tl)
wrdata loop.dat tre tim
* ---------------- test mode ----------------
alter vtm dc = $vdd_s
alter rhold = 1e6
alter vhold dc = $vopnt
op
let t = v(vref)
echo "vref_test_v = $&t"
* run 3 (plot ac3): voltage injection; run 4: current injection
alter @iinj[acmag] = 0
alter @vinj[acmag] = 1
ac dec 20 0.01 100meg
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 0.01 100meg
let tv = -ac3.v(vg)/ac3.v(vgm)
let ia = -i(vinj)
let ti = -ia/(ia+1)
let tl = (tv*ti-1)/(tv+ti+2)
let tre = real(tl)
let tim = imag(tl)
wrdata loop_test.dat tre tim
.endc
.end

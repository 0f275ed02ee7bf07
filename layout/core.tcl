# bgr_core (cells/bgr_core.spice): ports VA VB VREF OPNT OPP VSS.
#
# Resistors. Every unit is one res_high_po_1p41 bar, l = 20.3 um, and all units sit in one array of
# rows. Each row holds three interleaved lanes, A B C A B C ..., and one dummy bar at each end:
# lane A carries R2a, lane B R2b (so the two are interleaved unit by unit, with the same tap), lane
# C carries R3 and then R1. A lane runs as a serpentine: left to right in even rows, right to left
# in odd rows, the string's joints alternating between the bar's ends; with an odd number of units
# a row, every string leaves a row on its far side, where a short metal1 drop joins it to the next
# row. Joints run on metal2 tracks: lane A's over its own end contacts, lanes B and C on tracks
# just outside the row. Every string starts at VSS on the top row (the top tap strip); its other
# end, the taps and R1's ends go down on metal3 risers to a bus under the array. Unused lane slots
# (last row) and the end bars are dummies with both ends on VSS, which LVS drops.
#
# Bipolars. A 5 x 5 array of pnp_05v5_W3p40L3p40 at the kit's pitch: Q1 in the centre, the eight Q2
# around it, sixteen dummies in the outer ring (emitter, base and collector on VSS). Bases are tied
# to the collector ring (VSS) in li; the Q2 emitters meet in a metal1 ring around Q1; Q1's emitter
# leaves on metal2.
#
# Counts and taps as in cells/bgr_core.spice:
set nR1  5        ;# R1 units, VB to the Q2 emitters (VC)
set nR2  49       ;# R2a and R2b units each, VA (VB) to VSS
set nTap 29       ;# OPNT and OPP: units of R2a and R2b between the tap and VSS
set nR3  40       ;# R3 units, VREF to VSS
set k    17       ;# units of one lane in one row (odd)

# the counts must be the netlist's: a changed netlist stops the drawing until they are edited
lassign [read_cell [file join $cells bgr_core.spice] bgr_core] - cdevs
foreach {pre want} [list XR1_ $nR1 XR2A_ $nR2 XR2B_ $nR2 XR3_ $nR3] {
    set got [llength [lsearch -all [dict keys $cdevs] $pre*]]
    if {$got != $want} { error "$got units ${pre}* in the netlist, $want drawn" }
}
foreach {pre tap} {XR2A_ OPNT XR2B_ OPP} {
    # units between the tap and VSS: those after the one whose second node is the tap
    for {set i 1} {$i <= $nR2} {incr i} {
        if {[lindex [dict get $cdevs $pre$i] 1 1] eq $tap} { break }
    }
    if {$nR2 - $i != $nTap} { error "$tap is [expr {$nR2 - $i}] units from VSS in the netlist, $nTap drawn" }
}

leaf bgr_core

set rdev sky130_fd_pr__res_high_po_1p41   ;# the unit, as in the netlist
set rw  1.41      ;# its drawn width
set rl  20.3      ;# its length
set bp  1.89      ;# bar pitch of the generator (1.41 um bars, 0.48 um apart)
set rp  27.7      ;# row pitch: 24.46 um bar with its end contacts, and room for four tracks
set hy  11.15     ;# end-contact centre from the bar centre (metal1 pads 10.095 to 12.2)
array set tky {0 11.15 1 12.73 2 13.43}   ;# joint track of lanes A, B, C from the row centre
set ye  14.45     ;# tap strips above the top row and below the bottom row, from its centre
set nb   [expr {3*$k + 2}]            ;# bars a row, with the two end dummies
set used [list $nR2 $nR2 [expr {$nR3 + $nR1}]]
set rows [expr {int(ceil(max($nR2, $nR3 + $nR1) / double($k)))}]
foreach n $used {
    if {$n <= ($rows-1)*$k} { error "a lane with $n units leaves a whole row of dummies" }
}

proc yrow {r} { global rp; return [expr {-$r * $rp}] }
# slot s of lane l: row, position along the lane's direction, x of its bar
proc slot {l s} {
    global k bp
    set r [expr {$s / $k}]
    set p [expr {$s % $k}]
    set q [expr {$r % 2 == 0 ? $p : $k - 1 - $p}]
    return [list $r $p [expr {(3*$q + $l + 1) * $bp}]]
}
# side of slot s where the string leaves for slot s+1: +1 top, -1 bottom (rows run downward)
proc outside {s} { global k; return [expr {($s % $k) % 2 == 0 ? -1 : 1}] }
# the joint track's y for lane l at side sd of row r
proc track {l r sd} { global tky; return [expr {[yrow $r] + $sd * $tky($l)}] }
proc pad {r sd} { global hy; return [expr {[yrow $r] + $sd * $hy}] }

# terminal L S SD: bring lane l's end contact at side sd of slot s up to metal3; returns x y
proc terminal {l s sd} {
    lassign [slot $l $s] r p x
    set yp [pad $r $sd]
    set yt [track $l $r $sd]
    if {$l > 0} { vw metal1 $x $yp $yt 0.36 }
    stack $x $yt 1 3
    return [list $x $yt]
}

# ---- resistor array ---------------------------------------------------------------------------
set xmid [expr {($nb - 1) * $bp / 2.0}]
for {set r 0} {$r < $rows} {incr r} {
    dev $rdev XRR$r $xmid [yrow $r] w $rw l $rl nx $nb guard 0
}
set xL -1.6
set xR [expr {($nb - 1) * $bp + 1.6}]
set yT [expr {[yrow 0] + $ye}]
set yB [expr {[yrow [expr {$rows-1}]] - $ye}]

# strings: lane, first slot, units, the net at each end (the first end is in the top row)
set strings [list \
    [list 0 0 $nR2 VSS VA] \
    [list 1 0 $nR2 VSS VB] \
    [list 2 0 $nR3 VSS VREF] \
    [list 2 $nR3 $nR1 VC VB]]
array set term {}
foreach st $strings {
    lassign $st l s0 n n0 n1
    # joints between consecutive units
    for {set s $s0} {$s < $s0 + $n - 1} {incr s} {
        lassign [slot $l $s] r p x
        set sd [outside $s]
        if {$p == $k - 1} {
            # row change: a metal1 drop from this bar's bottom contact to the next row's top one
            vw metal1 $x [pad $r -1] [pad [expr {$r+1}] 1] 0.36
            continue
        }
        lassign [slot $l [expr {$s+1}]] r1 p1 x1
        set y [track $l $r $sd]
        foreach xx [list $x $x1] {
            if {$l > 0} { vw metal1 $xx [pad $r $sd] $y 0.36 }
            via1 $xx $y
        }
        hw metal2 $x $x1 $y 0.36
    }
    # the ends: the first unit enters from the side opposite to the one it leaves by
    set sin [expr {-[outside $s0]}]
    if {$s0 == 0} {
        # VSS end in the top row: straight up to the top tap strip
        lassign [slot $l 0] r p x
        vw metal1 $x [pad 0 1] $yT 0.36
    } else {
        set term($n0) [terminal $l $s0 $sin]
    }
    set se [expr {$s0 + $n - 1}]
    set term($n1,$l) [terminal $l $se [outside $se]]
}
# the taps: the joint between unit nTap and nTap+1 of R2a (OPNT) and R2b (OPP), counted from VSS
foreach l {0 1} nm {OPNT OPP} {
    set s [expr {$nTap - 1}]
    lassign [slot $l $s] r p x
    if {$p == $k - 1} { error "a tap on a row change is not drawn" }
    set y [track $l $r [outside $s]]
    stack $x $y 2 3
    set term($nm) [list $x $y]
}
# dummies: unused lane slots (last row) shorted over their body and tied down to the bottom strip;
# the end bars tied to the side strips at both contacts
foreach l {0 1 2} n $used {
    for {set s $n} {$s < $rows * $k} {incr s} {
        lassign [slot $l $s] r p x
        vw metal1 $x [pad $r -1] [pad $r 1] 0.36
        vw metal1 $x [pad $r -1] $yB 0.36
    }
}
for {set r 0} {$r < $rows} {incr r} {
    foreach sd {1 -1} {
        hw metal1 $xL 0 [pad $r $sd] 0.4
        hw metal1 [expr {($nb - 1) * $bp}] $xR [pad $r $sd] 0.4
    }
}
# substrate tap ring (VSS) around the array
tap p [expr {$xL - 0.25}] [expr {$yT - 0.25}] [expr {$xR + 0.25}] [expr {$yT + 0.25}]
tap p [expr {$xL - 0.25}] [expr {$yB - 0.25}] [expr {$xR + 0.25}] [expr {$yB + 0.25}]
tap p [expr {$xL - 0.25}] [expr {$yB - 0.25}] [expr {$xL + 0.25}] [expr {$yT + 0.25}]
tap p [expr {$xR - 0.25}] [expr {$yB - 0.25}] [expr {$xR + 0.25}] [expr {$yT + 0.25}]

# every metal3 riser goes straight down from its terminal: no two may share a column
set xs {}
foreach {nm xy} [array get term] { lappend xs [lindex $xy 0] }
set xs [lsort -real $xs]
for {set i 1} {$i < [llength $xs]} {incr i} {
    if {[lindex $xs $i] - [lindex $xs [expr {$i-1}]] < 1.0} { error "two risers share a column" }
}

# ---- bipolar array -----------------------------------------------------------------------------
set pq   6.44                                   ;# the kit's array pitch for this cell
set yvb  [expr {$yB - 1.2}]                      ;# bus: VB join, VA to Q1
set yva  [expr {$yB - 2.0}]
set ypt  [expr {$yB - 3.0}]                      ;# top edge of the bipolar array
set xq   [expr {[lindex $term(VC) 0] + $pq}]     ;# Q1 column: the top-left Q2 under R1's VC end
set yq   [expr {$ypt - 3.35 - 2*$pq}]
for {set i 0} {$i < 5} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
        set x [expr {$xq + ($i-2)*$pq}]
        set y [expr {$yq + ($j-2)*$pq}]
        set inner [expr {$i >= 1 && $i <= 3 && $j >= 1 && $j <= 3}]
        if {$i == 2 && $j == 2} { set nm XQ1 } elseif {$inner} { set nm XQ2_$i$j } else { set nm XQD_$i$j }
        dev sky130_fd_pr__pnp_05v5_W3p40L3p40 $nm $x $y nx 1 ny 1
        # base ring to collector ring (VSS), in li across the gap between them, below the emitter
        rect locali [expr {$x-0.45}] [expr {$y-2.9}] [expr {$x+0.45}] [expr {$y-2.2}]
        if {!$inner} {
            # dummy: emitter to its base ring on the outer side
            if {$j == 4} { set d {0 1} } elseif {$j == 0} { set d {0 -1} } elseif {$i == 0} { set d {-1 0} } else { set d {1 0} }
            lassign $d dx dy
            mcon [expr {$x + $dx*2.225}] [expr {$y + $dy*2.225}]
            if {$dx == 0} { vw metal1 $x $y [expr {$y + $dy*2.225}] 0.4 } else { hw metal1 $x [expr {$x + $dx*2.225}] $y 0.4 }
        }
    }
}
# Q2 emitters: a metal1 ring through the eight emitters around Q1
set x1 [expr {$xq - $pq}]; set x3 [expr {$xq + $pq}]
set y1 [expr {$yq - $pq}]; set y3 [expr {$yq + $pq}]
hw metal1 $x1 $x3 $y1 1.0
hw metal1 $x1 $x3 $y3 1.0
vw metal1 $x1 $y1 $y3 1.0
vw metal1 $x3 $y1 $y3 1.0
# VSS ring on the outer collector ring of the array, joined to the resistor array's tap ring
set ax1 [expr {$xq - 2*$pq - 3.35 + 0.375}]; set ax2 [expr {$xq + 2*$pq + 3.35 - 0.375}]
set ay1 [expr {$yq - 2*$pq - 3.35 + 0.375}]; set ay2 [expr {$yq + 2*$pq + 3.35 - 0.375}]
foreach {a b c d} [list $ax1 $ay1 $ax2 $ay1  $ax1 $ay2 $ax2 $ay2  $ax1 $ay1 $ax1 $ay2  $ax2 $ay1 $ax2 $ay2] {
    # one row of mcons along each side; the upright rows stop short of the corners
    rect viali [expr {min($a,$c)-0.085+($a==$c?0:0.3)}] [expr {min($b,$d)-0.085+($b==$d?0:0.7)}] \
               [expr {max($a,$c)+0.085-($a==$c?0:0.3)}] [expr {max($b,$d)+0.085-($b==$d?0:0.7)}]
    rect metal1 [expr {min($a,$c)-0.15}] [expr {min($b,$d)-0.15}] [expr {max($a,$c)+0.15}] [expr {max($b,$d)+0.15}]
}
vw metal1 $ax1 $ay2 $yB 0.3
vw metal1 $ax2 $ay2 $yB 0.3

# ---- risers and bus ----------------------------------------------------------------------------
# VC: R1's end straight down onto the top-left Q2's emitter
lassign $term(VC) x y
vw metal3 $x $y [expr {$yq + $pq}] 0.4
stack $x [expr {$yq + $pq}] 1 3
# VA: R2a's end down to the bus, across on metal2 and down onto Q1's emitter
lassign $term(VA,0) x y
vw metal3 $x $y $yva 0.4
via2 $x $yva
hw metal2 $xq $x $yva 0.4
vw metal2 $xq $yva $yq 0.4
via1 $xq $yq
# VB: R1's end and R2b's end joined on the bus
lassign $term(VB,1) xb y
vw metal3 $xb $y $yvb 0.4
via2 $xb $yvb
lassign $term(VB,2) x y
vw metal3 $x $y $yvb 0.4
via2 $x $yvb
hw metal2 $x $xb $yvb 0.4
# VREF, OPNT, OPP end just under the array
foreach nm {VREF,2 OPNT OPP} {
    lassign $term($nm) x y
    vw metal3 $x $y [expr {$yB - 2.4}] 0.4
}

# ---- speed-up capacitors (XCFA: OPNT over VA, XCFB: OPP over VB) -------------------------------
# One 2 x ny array of equal MIM squares right of the resistor array, below its bottom row: the left
# column is XCFA, the right XCFB (the generator joins each column's plates, the columns stay
# apart). Top plates leave upward on metal4 stubs, bottom plates downward; all four nets reach
# their metal3 risers on metal4 runs at four levels near the array's bottom edge (the taps
# lowest, VA highest), each with a via3 onto its own riser.
set cfa [lsort [lsearch -all -inline [dict keys $cdevs] XCFA*]]
set cfb [lsort [lsearch -all -inline [dict keys $cdevs] XCFB*]]
if {[llength $cfa] != [llength $cfb] || [llength $cfa] == 0} { error "XCFA and XCFB: equal, non-zero counts of squares" }
foreach c [concat $cfa $cfb] {
    lassign [dict get $cdevs $c] m n p
    set want [expr {[string match XCFA* $c] ? {OPNT VA} : {OPP VB}}]
    if {$n ne $want || [dict get $p w] != 30 || [dict get $p l] != 30} { error "$c: a 30 x 30 um square, top plate on the tap" }
}
set cw 30
set ny [llength $cfa]
set pc [expr {$cw + 3.06}]                              ;# column pitch
set hh [expr {$ny * ($cw + 1.6) / 2.0}]                 ;# half height of the array
# VA and VB land on their terminals' own pads; the taps 1.2 and 2.4 um under the lower of the two
set yva_t [lindex $term(VA,0) 1]
set yvb_t [lindex $term(VB,1) 1]
if {$yva_t - $yvb_t < 1.2} { error "VA's terminal must sit at least 1.2 um above VB's" }
set lvl [dict create OPNT [expr {$yvb_t - 2.4}] OPP [expr {$yvb_t - 1.2}] VB $yvb_t VA $yva_t]
set xc [expr {$xR + 4.0 + $pc}]
set yc [expr {$yB - 3.0 - 1.4 - $hh}]
dev sky130_fd_pr__cap_mim_m3_1 XCF $xc $yc w $cw l $cw nx 2 ny $ny
set xr [dict create VB [expr {$xc + $pc + 3.0}] VA [expr {$xc + $pc + 4.4}]]
set rx [dict create OPNT [lindex $term(OPNT) 0] OPP [lindex $term(OPP) 0] VA [lindex $term(VA,0) 0] VB [lindex $term(VB,1) 0]]
foreach i {-0.5 0.5} top {OPNT OPP} bot {VA VB} yb [list [expr {$yc - $hh - 2.2}] [expr {$yc - $hh - 1.0}]] {
    set x [expr {$xc + $i * $pc - 0.73}]
    set xb [expr {$x + ($cw - 0.4) / 2.0 + 1.6}]
    # top plate: up to its level, then left to its riser
    set y [dict get $lvl $top]
    vw metal4 $x [expr {$yc + $hh - 0.5}] [expr {$y + 0.3}] 0.52
    hw metal4 [dict get $rx $top] [expr {$x + 0.26}] $y 0.6
    via3 [dict get $rx $top] $y
    # bottom plate: down, right to its lane, up beside the array to its level, left to its riser
    set y [dict get $lvl $bot]
    set xl [dict get $xr $bot]
    vw metal4 $xb [expr {$yb - 0.3}] [expr {$yc - $hh + 0.5}] 0.52
    hw metal4 [expr {$xb - 0.26}] [expr {$xl + 0.3}] $yb 0.6
    vw metal4 $xl [expr {$yb - 0.3}] [expr {$y + 0.3}] 0.6
    hw metal4 [dict get $rx $bot] [expr {$xl + 0.3}] $y 0.6
    via3 [dict get $rx $bot] $y
}

# ports (schematic order VA VB VREF OPNT OPP VSS)
foreach nm {VA VB VREF OPNT OPP} key {VA,0 VB,1 VREF,2 OPNT OPP} {
    set x [lindex $term($key) 0]
    pin $nm metal3 [expr {$x-0.2}] [expr {$yB - 2.4}] [expr {$x+0.2}] [expr {$yB - 0.5}]
}
pin VSS metal1 $xL [expr {$yB - 0.15}] $xR [expr {$yB + 0.15}]

finish bgr_core

# bgr_mirror (cells/bgr_mirror.spice): ports VDD VG VA VB VREF.
# The three legs (pfet_01v8 W=40 L=12, four 10 um fingers each) as twelve single-finger devices in
# two rows of one shared n-well, common-centroid in both directions, a dummy at each row end:
#     top    D A B R R B A D
#     bottom D R B A A B R D
# Each leg has two fingers in each row, on mirrored positions, and in each row one finger with
# its source on the left and one with it on the right. Gates meet in one metal1 strap between
# the rows; sources and drains go up to metal2 straps across each row and meet in metal3 risers
# at the ends. Well taps run along the top and bottom. The MIM capacitor XCG (20 x 20 um) sits to
# the right: top plate (metal4) on VG, bottom plate (metal3) on VDD.
# Dummies have gate, source and drain on VDD: LVS drops them as shorted devices.

leaf bgr_mirror

set px 12.94                       ;# device pitch: the generated n-wells abut
set rows {6.0 {D A B R R B A D} -6.0 {D R B A A B R D}}
array set net {A VA B VB R VREF D VDD}
# strap height in each row, relative to the row centre
array set strap {VDD 3.75 VA 1.25 VB -1.25 VREF -3.75}
set xl  [expr {-4*$px}]            ;# array edges (n-well of the end devices)
set xr  [expr {4*$px}]
set xva [expr {$xr*-1 - 0.85}]     ;# risers: VA on the left; VG stack, VB, VREF, VDD on the right
set xvg [expr {$xr + 0.85}]
set xvb [expr {$xr + 1.85}]
set xvr [expr {$xr + 2.85}]
set xvd [expr {$xr + 3.85}]
array set riser [list VA $xva VB $xvb VREF $xvr VDD $xvd]
set ytap 12.1                      ;# well taps at +/- ytap

set k 0
foreach {yc pat} $rows {
    set i 0
    foreach d $pat {
        set x [expr {($i - 3.5) * $px}]
        dev sky130_fd_pr__pfet_01v8 XM$k $x $yc w 10 l 12 nf 1 guard 0
        # source on the outer side of each half-row, so each leg has one of each orientation
        set src [expr {$i <= 3 ? "l" : "r"}]
        foreach side {l r} sx [list [expr {$x - 6.145}] [expr {$x + 6.145}]] {
            set n [expr {$side eq $src ? "VDD" : $net($d)}]
            set y [expr {$yc + $strap($n)}]
            via1 $sx $y
            lappend vias($yc,$n) $sx
        }
        # dummies: the outer gate contact to the well tap (VDD)
        if {$d eq "D"} {
            set yg [expr {$yc > 0 ? $yc + 5.2 : $yc - 5.2}]
            set yt [expr {$yc > 0 ? $ytap : -$ytap}]
            rect metal1 [expr {$x-1}] $yg [expr {$x+1}] $yt
        }
        incr i
        incr k
    }
    # metal2 straps from the first via of each net to its riser, via2 onto the riser
    foreach n {VDD VA VB VREF} {
        set y [expr {$yc + $strap($n)}]
        set xs [lsort -real $vias($yc,$n)]
        set x1 [expr {min([lindex $xs 0], $riser($n))}]
        set x2 [expr {max([lindex $xs end], $riser($n))}]
        hw metal2 $x1 $x2 $y 0.5
        via2 $riser($n) $y
    }
}

# Gates: one metal1 strap over the inner gate contacts of the twelve legs (the dummies' inner
# contacts stay clear of it), up to metal2 and across to the capacitor's stack.
set xg1 [expr {-3*$px + 0.98}]
set xg2 [expr {3*$px - 0.98}]
rect metal1 $xg1 -0.795 $xg2 0.795
via1 [expr {$xg2 - 1}] 0
hw metal2 [expr {$xg2 - 1}] $xvg 0 0.5
stack $xvg 0 2 4

# Well: one n-well over both rows and the taps
rect nwell $xl [expr {-$ytap - 0.5}] $xr [expr {$ytap + 0.5}]
foreach yt [list $ytap -$ytap] {
    tap n [expr {$xl + 0.3}] [expr {$yt - 0.25}] [expr {$xr - 0.3}] [expr {$yt + 0.25}]
    hw metal1 [expr {$xr - 0.5}] [expr {$xvd + 0.2}] $yt 0.3
    stack $xvd $yt 1 3
}

# Capacitor, mirrored so that its bottom-plate contact strip (metal4 over via3, on the plate's
# edge) faces the VDD riser; no metal3 may come within 1.34 um of the top plate, so the plate is
# reached only through that strip. The top plate (metal4) is reached over the top from the VG stack.
set xc [expr {$xvd + 0.9 + 10.93}]
dev sky130_fd_pr__cap_mim_m3_1 XCG $xc 0 w 20 l 20
select cell XCG
sideways
select clear
via3 $xvd 0
hw metal4 $xvd [expr {$xc - 10.5}] 0 1.0
vw metal4 $xvg 0 11.3 1.0
hw metal4 [expr {$xvg - 0.5}] $xc 11.3 1.0
vw metal4 $xc 8 11.8 2.0

# Risers and ports (schematic order VDD VG VA VB VREF)
pin VDD  metal3 [expr {$xvd-0.25}] -$ytap [expr {$xvd+0.25}] $ytap
pin VG   metal4 [expr {$xvg-0.5}] 2 [expr {$xvg+0.5}] 10
pin VA   metal3 [expr {$xva-0.25}] [expr {-6+$strap(VA)}] [expr {$xva+0.25}] [expr {6+$strap(VA)}]
pin VB   metal3 [expr {$xvb-0.25}] [expr {-6+$strap(VB)}] [expr {$xvb+0.25}] [expr {6+$strap(VB)}]
pin VREF metal3 [expr {$xvr-0.25}] [expr {-6+$strap(VREF)}] [expr {$xvr+0.25}] [expr {6+$strap(VREF)}]

finish bgr_mirror

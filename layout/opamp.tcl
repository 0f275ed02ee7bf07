# bgr_opamp (cells/bgr_opamp.spice): ports VDD VSS OPP OPN VG MON_EN IBN VBN NI.
# Drawn in rows from the netlist (see draw_rows in bgr.tcl): the device list below is the whole
# placement; nets and sizes come from the netlist.
#   Input pair XP1/XP2: sixteen single fingers in four rows, each row in an n-well tied to vs, a
#   dummy at each row end, rows ABBA / BAAB / ABBA / BAAB (common centroid in both directions).
#   Fold sinks XN1x/XN2x interleaved ABBAAB in one row; top sources XT1/XT2, their cascodes
#   XTC1/XTC2, the nfet cascodes XC1/XC2 and the mirror XMR1/XMR2 side by side in pairs.
#   Rows hold devices of like width: the bias start-up's reference stack XSR1..5 has a pfet row of
#   its own, its nfet mirror XSRD/XSRM shares a short nfet row with the anti-windup XVF and the
#   slew boost's detector sink XBK, and the bias copy XSC and injector XSS, then the slew boost's
#   gate XSB, switch XSW and detector copy XBC, end the row of the bias legs; the boost's limit
#   XSL (the top sources' size) ends theirs. RB (two bars) and Rz lie along x in one stack on top.
#   The Miller capacitor (four MIM squares, two columns of two) sits right of the pair's rows: top
#   plates joined over it, bottom plates (VG) joined under it, both led to their risers on metal4.

set pair1 {dummy:XP1:vs XP1.f XP2.f XP2.f XP1.f dummy:XP1:vs}
set pair2 {dummy:XP1:vs XP2.f XP1.f XP1.f XP2.f dummy:XP1:vs}
set rows [list \
    {n VSS  XMO XBN2 XBN1 XC1 XC2} \
    {n VSS  XN1A XN2A XN2B XN1B XN1C XN2C XMR1 XMR2} \
    {n VSS  XNSB1 XNSB2 XNSB3 XNCB XNCB2 XTBN XPBN XID XIP XENN XCL} \
    {n VSS  XVF XSRD XSRM XBK} \
    [concat p vs $pair1] \
    [concat p vs $pair2] \
    [concat p vs $pair1] \
    [concat p vs $pair2] \
    {p VDD  XT1 XT2 XTC1 XTC2 XM2 XPT XTBP XSL} \
    {p VDD  XBL XBR XPS XPC XIC XIS XENP XPBP XSC XSS XSB XSW XBC} \
    {p VDD  XSR1 XSR2 XSR3 XSR4 XSR5} \
    {n VSS  stack:XRB1,XRB2,XRZ} \
]

# Riser order, from the rows outward: the nets that sit on VSS or on the inputs, then VSS, then VDD
# as a shield, then the nets that follow VDD (the start-up's NI and the slew boost's c, sb, sc, at
# or near VDD in regulation; the bias gates vbp, vbt, vpc; the first stage's output o1, the Miller
# node ncz, VG). Each row's channel orders its tracks the same way. A
# VDD-following wire beside a VSS-side one couples the supply into that node. In the rows' own
# order o1's riser ran between vrb's and x1's, vbp's beside VBN's, and o1's track beside vrb's:
# the cascoded reference's supply rejection at 10 kHz at fs_hot was 41.74 dB so, 42.42 dB with
# this riser order (both with the mirror's schematic) and 44.11 dB with the tracks ordered too
# (every leaf extracted; psrr bench).
set riser_order {OPP OPN vs x1 x2 dn vcn vbs vrb VBN IBN enb MON_EN sr sw VSS VDD NI c sb sc vbp vbt vpc o1 ncz VG}
leaf bgr_opamp
lassign [read_cell [file join $cells bgr_opamp.spice] bgr_opamp] ports devs
# the Miller capacitor: an even number of equal MIM squares in parallel (top plate first)
set caps {}
dict for {name d} $devs { if {[string match *cap_mim* [lindex $d 0]]} { lappend caps $name } }
lassign [dict get $devs [lindex $caps 0]] model cnets par
lassign $cnets ctop cbot
set cw [dict get $par w]
set ny [expr {[llength $caps] / 2}]
foreach c $caps {
    lassign [dict get $devs $c] m n p
    if {$n ne $cnets || [dict get $p w] != $cw || [dict get $p l] != $cw || [llength $caps] % 2 || $cw > 30} {
        error "$caps: the Miller capacitor is drawn as an even number of equal MIM squares of at most 30 um in parallel"
    }
}
draw_rows $devs $rows 0 0 [concat $ports $cnets]

# The generator's 2 x ny array joins each column's plates; the two columns are joined over the
# array (top plates: the generator's metal4 stubs over each column's centre) and under it (bottom
# plates: its contact strips, 1.6 um right of each column's top plate).
set pc [expr {$cw + 3.06}]                              ;# column pitch
set hh [expr {$ny * ($cw + 1.6) / 2.0}]                 ;# half height of the array
# beside the four rows of the input pair, which are the narrowest
set px 0
foreach r [lrange $rows_box 4 7] { set px [expr {max($px, [lindex $r 2])}] }
set xc [expr {$px + 2.0 + $pc}]
set yc [expr {([lindex $rows_box 4 0] + [lindex $rows_box 7 1]) / 2.0}]
dev sky130_fd_pr__cap_mim_m3_1 XCC $xc $yc w $cw l $cw nx 2 ny $ny
set xt {}; set xb {}
foreach i {-0.5 0.5} {
    set x [expr {$xc + $i * $pc - 0.73}]
    lappend xt $x
    lappend xb [expr {$x + ($cw - 0.4) / 2.0 + 1.6}]
}
foreach x $xt { vw metal4 $x [expr {$yc + $hh - 0.5}] [expr {$yc + $hh + 1.4}] 0.52 }
foreach x $xb { vw metal4 $x [expr {$yc - $hh - 1.4}] [expr {$yc - $hh + 0.5}] 0.52 }
set yt [expr {$yc + $hh + 1.0}]
set yb [expr {$yc - $hh - 1.0}]
hw metal4 [riser_point $ctop $yt] [expr {[lindex $xt 1] + 0.26}] $yt 0.8
hw metal4 [riser_point $cbot $yb] [expr {[lindex $xb 1] + 0.26}] $yb 0.8

draw_risers
riser_pins $ports
finish bgr_opamp
unset riser_order

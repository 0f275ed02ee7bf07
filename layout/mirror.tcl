# bgr_mirror (cells/bgr_mirror.spice): ports VDD VSS VG VBN VA VB VREF.
# Drawn in rows from the netlist (see draw_rows in bgr.tcl): the device list below is the whole
# placement; nets and sizes come from the netlist. Rows, bottom up:
#   nfet row on a VSS substrate tap: XCN, the cascode bias's sink.
#   pfet rows on VDD n-wells, each leg a quarter of its fingers in each row, common-centroid in
#   both directions, a dummy (every terminal on VDD) at each row end:
#     cascodes   D A B R R B A D   and the cascode bias's diode XCD at the row's end
#     mirror     D A B R R B A D
#     mirror     D R B A A B R D
#     cascodes   D R B A A B R D
#   In each row a leg's left finger is flipped and its right finger is not, so that each leg has
#   one finger of each orientation in each row (their drain-source asymmetries cancel).
#   The mirror's rows sit between the cascodes' rows: the mirror devices (L = 12 um), whose match
#   sets the legs' currents, are nearest the centre.
# The MIM capacitor XCG (VG to VDD) lies above the rows, its plates led to their risers on metal4.

set rows {
    {n VSS  XCN}
    {p VDD  dummy:XCA:VDD XCA.f~ XCB.f~ XCR.f~ XCR.f XCB.f XCA.f dummy:XCA:VDD XCD}
    {p VDD  dummy:XMA:VDD XMA.f~ XMB.f~ XMR.f~ XMR.f XMB.f XMA.f dummy:XMA:VDD}
    {p VDD  dummy:XMA:VDD XMR.f~ XMB.f~ XMA.f~ XMA.f XMB.f XMR.f dummy:XMA:VDD}
    {p VDD  dummy:XCA:VDD XCR.f~ XCB.f~ XCA.f~ XCA.f XCB.f XCR.f dummy:XCA:VDD}
}

leaf bgr_mirror
lassign [read_cell [file join $cells bgr_mirror.spice] bgr_mirror] ports devs
lassign [dict get $devs XCG] model cnets par
draw_rows $devs $rows 0 0 [concat $ports $cnets]

# XCG above the rows: its top plate (metal4) and its bottom plate (the generator's metal4
# contact strip on its right edge) lead to their risers on metal4 over the cap and beside it.
lassign $cnets ctop cbot
set cw [dict get $par w]; set cl [dict get $par l]
set xc [expr {2.0 + $cw / 2.0 + 0.93}]
set yc [expr {$rows_top + 2.0 + $cl / 2.0}]
set ys [expr {$yc + $cl / 2.0 + 1.5}]
dev sky130_fd_pr__cap_mim_m3_1 XCG $xc $yc w $cw l $cl
hw metal4 [riser_point $ctop $yc] [expr {$xc - $cw / 2.0 + 1.0}] $yc 1.0
set xs [expr {$xc + $cw / 2.0 + 0.5}]
vw metal4 $xs [expr {min($ys, $yc)}] [expr {max($ys, $yc)}] 0.6
hw metal4 [riser_point $cbot $ys] $xs $ys 1.0

draw_risers
riser_pins $ports
finish bgr_mirror

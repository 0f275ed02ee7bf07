# bgr_startup (cells/bgr_startup.spice): ports VDD VSS VG OPNT OPN OPP TM TS0 IBN VBN NI.
# Drawn in rows from the netlist (see draw_rows in bgr.tcl): the device list below is the whole
# placement; nets and sizes come from the netlist. Rows, bottom up:
#   nfet row on a VSS substrate tap: the TM inverter's nfet (flipped, so that its VSS source
#   comes first), Iz's copy and switch; MD and MX, the clamp's matched pair (same device, W=10
#   L=1), side by side; the reference pnp XQR beside them (the kit's fixed W0p68L0p68 cell:
#   collector is the substrate, base tied in li to the row's VSS tap, emitter VE up to MD's
#   source); the TS0 pull-down; then the switches S1, S3, S0, S2.
#   The order sets the channel's tracks and the risers (one a net, in the order that the nets
#   first appear): VSS, TMB and TM come first, at the far end of the channel and the riser
#   column from the hold node, and OPN, OPNT and VTS come last, side by side, their neighbours
#   static nets (VS, OPNT, VDD). With TM's track and riser beside VTS's (the order MD MX XQR
#   XMTS XMZN XMZS XMI2N XS0 XS3 XS1 XS2), 6.6 fF from TM to VTS stepped VTS up 5.1 mV when
#   TM rose and VREF 54 mV in test mode (extracted, tt). Now the extraction finds no capacitance
#   from TM to VTS and 0.48 fF from TM to OPN (sign-off's own extraction of bgr_startup, which
#   every `make signoff` repeats: the capacitors between TM and VTS or OPN in any bench folder's
#   cells.spice, run of commit bfd6af0), and VREF moves -1.5 to +0.5 mV when TM rises (the model
#   bench's dvref_tm_mv from the transistors' record at the five corners, same run).
#   pfet rows on VDD n-wells: the reference's bias stack XMR1..5 with the copy leg XMCP (same
#   L as the mirror legs); then the injector's mirror XMPD, XMPI, XMPP side by side (their 2 :
#   1 ratio sets the start-up error), Iz's mirror XMZD/XMZP
#   and the TM inverter's pfet.
#   Rs (eighteen 100 um bars) lies along x on top, folded into one stack; the sink XSK (a copy of
#   the op-amp's bias line VBN) sits in the nfet row beside Iz's copy.
# The hold capacitor CH (MIM) sits beside the first row when it fits there, else above the rows.

# rows, bottom up: n (substrate tap, VSS) or p (n-well tap) with the tap's net, then the devices
set rows {
    {n VSS  XMI2N~ XMZN XMZS XSK XMD XMX XQR XMTS XS1 XS3 XS0 XS2}
    {p VDD  XMR1 XMR2 XMR3 XMR4 XMR5 XMCP}
    {p VDD  XMPD XMPI XMPP XMZD XMZP XMI2P}
    {n VSS  stack:XRS1,XRS2,XRS3,XRS4,XRS5,XRS6,XRS7,XRS8,XRS9,XRS10,XRS11,XRS12,XRS13,XRS14,XRS15,XRS16,XRS17,XRS18}
}

leaf bgr_startup
lassign [read_cell [file join $cells bgr_startup.spice] bgr_startup] ports devs
lassign [dict get $devs XCH] model cnets par
draw_rows $devs $rows 0 0 [concat $ports $cnets]

# CH beside the first row when it fits there, else above the rows. Its top plate (metal4) and its
# bottom plate (the generator's metal4 contact strip on its right edge) lead to their risers on
# metal4, at heights where no metal3 track crosses the risers: the top plate through the first
# row's device band, the bottom plate under the cap (beside the first row) or over it.
lassign $cnets ctop cbot
set cw [dict get $par w]; set cl [dict get $par l]
lassign [lindex $rows_box 0] r0 r1 rx
set beside [expr {$cl + 2.0 < $r1 - $r0}]
if {$beside} {
    set xc [expr {$rx + 2.0 + $cw / 2.0 + 0.93}]
    set yc [expr {$r0 + 1.0 + $cl / 2.0 + 0.2}]
    set ys [expr {$r0 - 0.5}]
} else {
    set xc [expr {2.0 + $cw / 2.0 + 0.93}]
    set yc [expr {$rows_top + 2.0 + $cl / 2.0}]
    set ys [expr {$yc + $cl / 2.0 + 1.5}]
}
dev sky130_fd_pr__cap_mim_m3_1 XCH $xc $yc w $cw l $cl
hw metal4 [riser_point $ctop [expr {$beside ? $r0 + 3.0 : $yc}]] [expr {$xc - $cw / 2.0 + 1.0}] \
    [expr {$beside ? $r0 + 3.0 : $yc}] 1.0
set xs [expr {$xc + $cw / 2.0 + 0.5}]
vw metal4 $xs [expr {min($ys, $yc)}] [expr {max($ys, $yc)}] 0.6
hw metal4 [riser_point $cbot $ys] $xs $ys 1.0

draw_risers
riser_pins $ports
finish bgr_startup

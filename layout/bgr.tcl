# Thule-ref bgr: the four leaves of the reference (bgr_mirror, bgr_core, bgr_startup, bgr_opamp),
# each drawn as its own cell from the kit's device generators and joined by explicit metal.
# Each leaf is written to build/layout/CELL.gds; cells/bgr.spice joins them.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bgr.tcl
#
# Environment: LEAVES (default "mirror core startup opamp") picks leaves; LAYOUT_DRC=1 prints
# Magic's full-rule DRC of each leaf after drawing them all; CELLS reads the netlists of the leaves
# drawn in rows from another folder than cells/.
#
# Coordinates are in um. Magic's sky130A grid is 5 nm; every number below is on it.
# Contacts are painted as Magic's sky130A tech draws them: mcon (viali) and licon at the cut size,
# via1 0.26, via2 0.28, via3 0.32 um with their own enclosure, plus metal pads around each
# (metal3 and metal4 pads 0.5 um square, for their minimum area).

set here  [file dirname [file normalize [info script]]]
set out   [file join [file dirname $here] build layout]
set cells [file join [file dirname $here] cells]
if {[info exists env(CELLS)]} { set cells $env(CELLS) }   ;# another netlist folder, for trials
file mkdir $out
drc off
units internal
snap internal

proc u {x} { return [expr {round($x / 0.005)}] }
proc bx {x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] \
               [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
}
# rect LAYER x1 y1 x2 y2: one painted rectangle
proc rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
# sq LAYER x y s: a square of side s centred on (x, y)
proc sq {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
# hw/vw: a horizontal or vertical wire of width w on LAYER, given by its centre line
proc hw {layer x1 x2 y w} { set h [expr {$w/2.0}]; rect $layer $x1 [expr {$y-$h}] $x2 [expr {$y+$h}] }
proc vw {layer x y1 y2 w} { set h [expr {$w/2.0}]; rect $layer [expr {$x-$h}] $y1 [expr {$x+$h}] $y2 }

# Single cuts with their metal pads, centred on (x, y).
proc mcon {x y} { sq viali $x $y 0.17; sq locali $x $y 0.33; sq metal1 $x $y 0.29 }
proc via1 {x y} { sq via1 $x $y 0.26; sq metal1 $x $y 0.36; sq metal2 $x $y 0.36 }
proc via2 {x y} { sq via2 $x $y 0.28; sq metal2 $x $y 0.38; sq metal3 $x $y 0.5 }
proc via3 {x y} { sq via3 $x $y 0.32; sq metal3 $x $y 0.5; sq metal4 $x $y 0.5 }
# stack x y FROM TO: every cut between two metal levels (1 = metal1 ... 4 = metal4; 0 = li)
proc stack {x y from to} {
    for {set m $from} {$m < $to} {incr m} {
        switch $m { 0 {mcon $x $y} 1 {via1 $x $y} 2 {via2 $x $y} 3 {via3 $x $y} }
    }
}

# tap TYPE x1 y1 x2 y2: a well (n, in nwell) or substrate (p) tap strip along its long side,
# with one row of licons, li, one row of mcons and metal1 over it.
proc tap {t x1 y1 x2 y2} {
    rect ${t}subdiff $x1 $y1 $x2 $y2
    if {abs($x2-$x1) >= abs($y2-$y1)} {
        set c [expr {($y1+$y2)/2.0}]
        set a [expr {min($x1,$x2)}]; set b [expr {max($x1,$x2)}]
        rect ${t}subdiffcont [expr {$a+0.2}] [expr {$c-0.085}] [expr {$b-0.2}] [expr {$c+0.085}]
        rect locali  [expr {$a+0.12}] [expr {$c-0.085}] [expr {$b-0.12}] [expr {$c+0.085}]
        rect viali   [expr {$a+0.2}]  [expr {$c-0.085}] [expr {$b-0.2}]  [expr {$c+0.085}]
        rect metal1  [expr {$a+0.12}] [expr {$c-0.15}]  [expr {$b-0.12}] [expr {$c+0.15}]
    } else {
        set c [expr {($x1+$x2)/2.0}]
        set a [expr {min($y1,$y2)}]; set b [expr {max($y1,$y2)}]
        rect ${t}subdiffcont [expr {$c-0.085}] [expr {$a+0.2}] [expr {$c+0.085}] [expr {$b-0.2}]
        rect locali  [expr {$c-0.085}] [expr {$a+0.12}] [expr {$c+0.085}] [expr {$b-0.12}]
        rect viali   [expr {$c-0.085}] [expr {$a+0.2}]  [expr {$c+0.085}] [expr {$b-0.2}]
        rect metal1  [expr {$c-0.15}]  [expr {$a+0.12}] [expr {$c+0.15}]  [expr {$b-0.12}]
    }
}

# pin NAME LAYER x1 y1 x2 y2: metal in the top cell with the port's label on it. Ports are
# numbered in the order of the schematic's .subckt line.
proc pin {name layer x1 y1 x2 y2} {
    global portno
    incr portno
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $portno
}

# dev GENERATOR NAME x y PARAMETERS: one device from the kit's generator, its bounding box
# centred on (x, y) (the generated MOSFETs, resistors and capacitors are drawn about their
# own centre; the pnp cell is square about its emitter). devll: its lower-left corner on (x, y).
proc dev {gen name x y args} { eval [list place $gen $name $x $y 0.5 0] $args }
proc devll {gen name x y args} { eval [list place $gen $name $x $y 0 0] $args }
# devrot: turned a quarter left (a resistor bar lying along x), lower-left corner on (x, y)
proc devrot {gen name x y args} { eval [list place $gen $name $x $y 0 90] $args }
proc place {gen name x y f rot args} {
    box values 0 0 0 0
    eval [list magic::gencell sky130::$gen $name] $args
    select cell $name
    if {$rot} { rotate $rot; select cell $name }
    set b [box values]
    set dx [expr {[u $x] - round([lindex $b 0] + $f * ([lindex $b 2] - [lindex $b 0]))}]
    set dy [expr {[u $y] - round([lindex $b 1] + $f * ([lindex $b 3] - [lindex $b 1]))}]
    move e ${dx}i
    move n ${dy}i
    select clear
}

# leaf NAME: start a new top cell
proc leaf {name} {
    global portno
    set portno 0
    load $name
    box values 0 0 0 0
}

# finish NAME: print the leaf's size and write build/layout/NAME.gds
proc finish {name} {
    global out
    select top cell
    set b [box values]
    set w [expr {([lindex $b 2]-[lindex $b 0])*0.005}]
    set h [expr {([lindex $b 3]-[lindex $b 1])*0.005}]
    puts [format "%s: %.2f x %.2f um, %.0f um2" $name $w $h [expr {$w*$h}]]
    select clear
    gds write [file join $out $name.gds]
}

# magic_drc NAME: Magic's full-rule DRC of a drawn leaf. Run only after every GDS is written:
# the DRC's own CIF style stays behind and would leave layers such as RPM out of a later GDS.
proc magic_drc {name} {
    global env
    load $name
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {
        puts "  drc: $why ([llength $boxes])"
        foreach bb [lrange $boxes 0 [expr {[info exists env(DRC_ALL)] ? 999 : 2}]] { puts "    at [lmap v $bb {expr {$v*0.005}}]" }
        incr n [llength $boxes]
    }
    puts "$name: Magic DRC errors $n"
    drc off
}

# ---- leaves drawn in rows from their netlist (bgr_startup, bgr_opamp) ---------------------------
# Each device's model, size and nets are read from cells/CELL.spice; the leaf's script lists the
# devices row by row, left to right. Every terminal goes straight up to its net's metal3 track in
# the channel above its row: a source or drain contact column through a via at its top end and a
# metal2 stub over the gate contacts; a gate along metal1 to its device's left side and up; a
# resistor's top end to its left and up, its bottom end on a metal2 stub over the bar; a pnp's
# emitter on a metal2 stub. A net that leaves its row (or is a port, or a tap's net) runs down a
# metal2 riser at the leaf's left edge, one column a net. A pfet row shares one n-well with a tap
# strip along its foot, an nfet or resistor row a substrate tap strip; each tap strip runs left to
# its net's riser. The channel holds one track a net and nothing is searched: a net's path is its
# stubs, its track in each row it touches and its riser.

# via1v, via2v: cuts with narrow pads for 0.26 um stubs on 0.44 um pitch
proc via1v {x y} { sq via1 $x $y 0.26; rect metal1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
                   rect metal2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}] }
proc via2v {x y} { sq via2 $x $y 0.28; rect metal2 [expr {$x-0.14}] [expr {$y-0.23}] [expr {$x+0.14}] [expr {$y+0.23}]
                   sq metal3 $x $y 0.42 }

# read_cell FILE SUBCKT: the subcircuit's ports, and each X device: name -> {model nets params}
proc read_cell {file sub} {
    set f [open $file]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set in 0
    set ports {}
    set devs [dict create]
    foreach line [split $text \n] {
        set t [regexp -all -inline {\S+} $line]
        if {[llength $t] == 0 || [string index [lindex $t 0] 0] eq "*"} continue
        set k [string tolower [lindex $t 0]]
        if {$k eq ".subckt" && [lindex $t 1] eq $sub} { set in 1; set ports [lrange $t 2 end]; continue }
        if {!$in} continue
        if {$k eq ".ends"} break
        if {[string index $k 0] ne "x"} continue
        set nets {}; set model ""; set par [dict create]
        foreach w [lrange $t 1 end] {
            if {[string match *=* $w]} {
                lassign [split $w =] a b
                dict set par [string tolower $a] $b
            } elseif {[string match sky130_fd_pr__* $w]} {
                set model $w
            } elseif {$model eq ""} {
                lappend nets $w
            }
        }
        dict set devs [lindex $t 0] [list $model $nets $par]
    }
    return [list $ports $devs]
}

# fet NAME MODEL W L NF D G S X Y0 FLIP: a generated MOSFET (W a finger) with its diffusion's
# lower-left corner at (X, Y0). Contact columns alternate D S D ... (S D S ... when flipped).
# Records its terminals; returns the x of its right diffusion edge. The generator's cell (gate
# contacts on top only, no guard ring): diffusion 0.13 um (nfet, poly end cap) or 0.31 um (pfet,
# n-well) above the cell's foot and 0.18 um (pfet) inside its side; contact columns every
# L + 0.29 um from 0.145 um inside the diffusion; gate contact strips 0.16 to 0.39 um (nfet) or
# 0.205 to 0.435 um (pfet) above the diffusion.
proc fet {name model w l nf d g s x y0 flip} {
    global row_terms
    set p [string match *pfet* $model]
    devll $model $name [expr {$x - ($p ? 0.18 : 0)}] [expr {$y0 - ($p ? 0.31 : 0.13)}] \
        w $w l $l nf $nf guard 0 topc 1 botc 0
    set pitch [expr {$l + 0.29}]
    lassign [expr {$flip ? [list $s $d] : [list $d $s]}] a b
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + 0.145 + $k * $pitch}]
        set ys [expr {$y0 + $w - 0.2}]
        via1v $xs $ys
        lappend row_terms [list [expr {$k % 2 ? $b : $a}] $xs $ys s]
    }
    # gate contacts (one per finger, above the diffusion) joined, and led to the left side
    set yg [expr {$y0 + $w + ($p ? 0.32 : 0.275)}]
    set xf0 [expr {$x + 0.29 + $l / 2.0}]
    set xf1 [expr {$xf0 + ($nf - 1) * $pitch}]
    set xg  [expr {$x - 0.45}]
    hw metal1 $xg $xf1 $yg 0.23
    lappend row_terms [list $g $xg $yg g]
    return [expr {$x + $nf * $pitch + 0.29}]
}

# res NAME MODEL L R0 R1 X Y0: a generated res_high_po bar, lower-left corner at (X, Y0), R0 at
# its top end, R1 at its bottom end. Returns its right edge.
proc res {name model l r0 r1 x y0} {
    global row_terms
    if {[scan [string range $model end-3 end] {%dp%d} i f] != 2} {
        error "$name: $model has no drawn width; name the kit's drawn device (res_high_po_0p35 ...)"
    }
    set wb [expr {$i + $f / 100.0}]
    devll $model $name $x $y0 w $wb l $l nx 1 guard 0
    set xc [expr {$x + $wb / 2.0}]
    set yt [expr {$y0 + $l + 4.16 - 1.0}]
    via1v $xc [expr {$y0 + 1.0}]
    lappend row_terms [list $r1 $xc [expr {$y0 + 1.0}] s]
    hw metal1 [expr {$x - 0.6}] $xc $yt 0.26
    lappend row_terms [list $r0 [expr {$x - 0.6}] $yt g]
    return [expr {$x + $wb}]
}

# pnp NAME MODEL C B E TAPNET X Y0: one of the kit's fixed pnp cells, lower-left corner at (X, Y0);
# the collector is the substrate (the row's tap net) and the base is tied to it in li across the
# gap between the two rings; the emitter is a terminal. Returns the cell's right edge.
proc pnp {name model c b e tnet x y0} {
    global row_terms
    if {$c ne $tnet || $b ne $tnet} { error "$name: base and collector must be on $tnet" }
    set sz [expr {[string match *W0p68* $model] ? 3.98 : 6.7}]
    devll $model $name $x $y0 nx 1 ny 1
    set h [expr {$sz / 2.0}]
    set yb [expr {[string match *W0p68* $model] ? 0.5 : 0.45}]
    rect locali [expr {$x + $h - 0.4}] [expr {$y0 + $yb}] [expr {$x + $h + 0.4}] [expr {$y0 + $yb + 0.6}]
    via1v [expr {$x + $h}] [expr {$y0 + $h}]
    lappend row_terms [list $e [expr {$x + $h}] [expr {$y0 + $h}] s]
    return [expr {$x + $sz}]
}

# rstack NAMES DEVS X Y0: resistor bars (res_high_po_0pXX) lying along x, stacked upward from Y0
# in the order given, the leftmost lead at X. Neighbours that share a net are joined by a metal1
# drop at alternate ends, right then left (a series string folds). Every other end, and a joined
# net that other devices use too, leads out sideways on metal1 and up to the channel, the lower
# bars' leads further out. Returns {right top}.
proc rstack_plan {names devs} {
    set info {}
    set wmax 0
    foreach nm $names {
        lassign [dict get $devs $nm] model nets par
        if {[scan [string range $model end-3 end] {%dp%d} i f] != 2} {
            error "$nm: $model has no drawn width; name the kit's drawn device (res_high_po_0p35 ...)"
        }
        set wb [expr {$i + $f / 100.0}]
        set wmax [expr {max($wmax, $wb)}]
        lappend info [list $nm $model $wb [dict get $par l] [lrange $nets 0 1]]
    }
    set outside {}
    dict for {nm d} $devs {
        if {[lsearch $names $nm] < 0} { foreach net [lindex $d 1] { lappend outside $net } }
    }
    # each bar's nets as {left right}: a net shared with the bar above sits at the joint's end
    # (right for the 1st, 3rd, ... bar), a net shared with the bar below at the other end
    set n [llength $info]
    set ends {}
    for {set k 0} {$k < $n} {incr k} {
        set nets [lindex $info $k 4]
        set above [expr {$k + 1 < $n ? [lindex $info [expr {$k+1}] 4] : {}}]
        set a ""
        foreach net $nets { if {[lsearch $above $net] >= 0} { set a $net } }
        if {$a ne ""} {
            set o [lindex $nets [expr {[lindex $nets 0] eq $a}]]
            lappend ends [expr {$k % 2 == 0 ? [list $o $a] : [list $a $o]}]
        } else {
            set b ""
            if {$k > 0} { foreach net $nets { if {[lsearch [lindex $ends end] $net] >= 0} { set b $net } } }
            if {$b ne ""} {
                set o [lindex $nets [expr {[lindex $nets 0] eq $b}]]
                lappend ends [expr {$k % 2 == 0 ? [list $b $o] : [list $o $b]}]
            } else {
                lappend ends $nets
            }
        }
    }
    # leads: {side net bar}
    set leads {}
    for {set k 0} {$k < $n} {incr k} {
        foreach net [lindex $ends $k] sd {l r} {
            set up [expr {$k + 1 < $n && [lsearch [lindex $ends [expr {$k+1}]] $net] >= 0}]
            set dn [expr {$k > 0 && [lsearch [lindex $ends [expr {$k-1}]] $net] >= 0}]
            if {!$up && !$dn || $up && !$dn && [lsearch $outside $net] >= 0} {
                lappend leads [list $sd $net $k]
            }
        }
    }
    return [list $info $ends $leads [expr {$wmax + 0.6}] $wmax]
}
proc rstack {names devs x y0} {
    global row_terms
    lassign [rstack_plan $names $devs] info ends leads pitch wmax
    set nl [llength [lsearch -all -index 0 $leads l]]
    set xb [expr {$x + 0.7 * $nl + 0.6}]
    set right $xb
    set n [llength $info]
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $info $k] nm model wb l nets
        set y [expr {$y0 + $k * $pitch + ($wmax - $wb) / 2.0}]
        devrot $model $nm $xb $y w $wb l $l nx 1 guard 0
        set len [expr {$l + 4.16}]
        lappend pads [list [expr {$xb + 1.0875}] [expr {$xb + $len - 1.0875}] [expr {$y + $wb / 2.0}]]
        set right [expr {max($right, $xb + $len)}]
        # the drop to the bar above, at the end that they share
        if {$k + 1 < $n} {
            foreach net [lindex $ends $k] sd {0 1} {
                if {[lsearch [lindex $ends [expr {$k+1}]] $net] >= 0} {
                    set px [expr {$xb + ($sd ? $len - 1.0875 : 1.0875)}]
                    vw metal1 $px [expr {$y + $wb / 2.0}] [expr {$y0 + ($k + 1) * $pitch + $wmax / 2.0}] 0.26
                }
            }
        }
    }
    # leads, the top bar's nearest the bars
    set j(l) 0; set j(r) 0
    foreach t [lsort -integer -decreasing -index 2 $leads] {
        lassign $t sd net k
        lassign [lindex $pads $k] pl pr yc
        if {$sd eq "l"} {
            set xt [expr {$xb - 0.6 - 0.7 * $j(l)}]
            hw metal1 $xt $pl $yc 0.26
        } else {
            set xt [expr {$right + 0.6 + 0.7 * $j(r)}]
            hw metal1 $pr $xt $yc 0.26
        }
        incr j($sd)
        lappend row_terms [list $net $xt $yc g]
    }
    return [list [expr {$right + 0.6 + 0.7 * $j(r)}] [expr {$y0 + $n * $pitch}]]
}

# draw_rows DEVS ROWS X0 Y0 EXTRA: place ROWS (bottom up) from x = X0, y = Y0, and draw their
# channels. A row: {n|p TAPNET token ...}; a token is a device name (the whole device), NAME.f
# (one finger of it; every finger must be placed), NAME~ (flipped), dummy:NAME:NET (one finger
# of NAME's size with every terminal on NET) or stack:R1,R2,... (resistors lying along x, stacked;
# see rstack). EXTRA: nets that get a riser in any case. A leaf may set the global riser_order (a
# list of nets): those nets' risers come first, nearest the rows, in that order, and each
# channel's tracks follow the same order; the rest keep the order in which they first appear.
# Sets riser_x(net), the riser of each net, and riser_y(net), the heights it must reach;
# rows_box: each row's foot, its channel's top and its right end.
proc draw_rows {devs rows x0 y0 extra} {
    global row_terms riser_x riser_y rows_right rows_top rows_box
    array unset riser_x; array unset riser_y
    set yb $y0
    set nd 0
    array set fingers {}
    set rowsets {}
    set placed {}
    set rows_box {}
    set toptaps {}
    set rows_right $x0
    foreach row $rows {
        set kind [lindex $row 0]
        set tnet [lindex $row 1]
        set row_terms {}
        set y0r [expr {$yb + 1.25}]
        set x [expr {$x0 + 0.6}]
        set top $y0r
        foreach tok [lrange $row 2 end] {
            set flip [string match *~ $tok]
            set tok [string trimright $tok ~]
            set finger [string match *.f $tok]
            if {[string match dummy:* $tok]} {
                lassign [split $tok :] - ref dn
                set finger 1
            } else {
                set ref [string map {.f ""} $tok]
            }
            if {[string match stack:* $tok]} {
                # resistors lying along x, stacked: the stack's leads stand left of its bars
                set names [split [string range $tok 6 end] ,]
                foreach nm $names {
                    if {![dict exists $devs $nm]} { error "$nm is in a row but not in the netlist" }
                    lappend placed $nm
                }
                lassign [rstack $names $devs $x $y0r] sr st
                set top [expr {max($top, $st)}]
                set x [expr {$sr + 1.3}]
                continue
            }
            if {![dict exists $devs $ref]} { error "$ref is in a row but not in the netlist" }
            lappend placed $ref
            lassign [dict get $devs $ref] model nets par
            if {[string match *pnp* $model]} {
                lassign $nets c b e
                set x [pnp $ref $model $c $b $e $tnet [expr {$x + 0.3}] $y0r]
                set top [expr {max($top, $y0r + ([string match *W0p68* $model] ? 3.98 : 6.7))}]
                set x [expr {$x + 1.3}]
                continue
            }
            if {[string match *res_high_po* $model]} {
                set x [res $ref $model [dict get $par l] [lindex $nets 0] [lindex $nets 1] [expr {$x + 0.6}] $y0r]
                set top [expr {max($top, $y0r + [dict get $par l] + 4.16)}]
                set x [expr {$x + 1.0}]
                continue
            }
            lassign $nets d g s b
            set nf [expr {[dict exists $par nf] ? [dict get $par nf] : 1}]
            set w [expr {[dict get $par w] / double($nf)}]
            set l [dict get $par l]
            if {[info exists dn]} {
                set d $dn; set g $dn; set s $dn; set b $tnet; unset dn
                set name XD[incr nd]
                set nf 1
            } elseif {$finger} {
                incr fingers($ref)
                set name ${ref}_$fingers($ref)
                set nf 1
            } else {
                set fingers($ref) $nf
                set name $ref
            }
            if {$b ne $tnet} { error "$ref: body $b in a row tapped to $tnet" }
            set x [fet $name $model $w $l $nf $d $g $s $x $y0r $flip]
            set top [expr {max($top, $y0r + $w + 0.5)}]
            set x [expr {$x + 1.3}]
        }
        set rows_right [expr {max($rows_right, $x)}]
        # well and tap along the row's foot
        set yt [expr {$yb + 0.25}]
        if {$kind eq "p"} {
            if {$top - $yt > 14.0} {
                # tall pfets: a second tap strip over the gate contacts keeps every p-diffusion
                # within 15 um of a well tap (latch-up rule); li only, so the gate leads and the
                # metal2 stubs cross it, joined to the riser through an mcon left of the row
                set y2 [expr {$top + 0.6}]
                rect nsubdiff $x0 [expr {$y2 - 0.25}] $x [expr {$y2 + 0.25}]
                rect nsubdiffcont [expr {$x0 + 0.2}] [expr {$y2 - 0.085}] [expr {$x - 0.2}] [expr {$y2 + 0.085}]
                rect locali [expr {$x0 - 0.6}] [expr {$y2 - 0.085}] [expr {$x - 0.12}] [expr {$y2 + 0.085}]
                mcon [expr {$x0 - 0.4}] $y2
                lappend toptaps [list $tnet $y2]
                set top [expr {$y2 + 0.45}]
            }
            rect nwell [expr {$x0 - 0.2}] [expr {$yb - 0.3}] [expr {$x + 0.2}] $top
            tap n $x0 [expr {$yt - 0.25}] $x [expr {$yt + 0.25}]
        } else {
            tap p $x0 [expr {$yt - 0.25}] $x [expr {$yt + 0.25}]
        }
        set nets {}
        foreach t $row_terms { if {[lsearch $nets [lindex $t 0]] < 0} { lappend nets [lindex $t 0] } }
        # with riser_order set, the channel's tracks follow it too (its nets first, in its order)
        global riser_order
        if {[info exists riser_order]} {
            set first {}
            foreach n $riser_order { if {[lsearch $nets $n] >= 0} { lappend first $n } }
            set rest {}
            foreach n $nets { if {[lsearch $first $n] < 0} { lappend rest $n } }
            set nets [concat $first $rest]
        }
        lappend rowsets [list $nets $row_terms $top $tnet $yt $x]
        set yn [expr {$top + 0.6 + 0.8 * [llength $nets] + 0.3}]
        lappend rows_box [list $yb $yn $x]
        set yb $yn
    }
    # every device of the netlist but the MIM capacitors (which the leaf places) is in a row
    dict for {ref d} $devs {
        if {[lsearch $placed $ref] < 0 && ![string match *cap_mim* [lindex $d 0]]} {
            error "$ref is in the netlist but in no row"
        }
    }
    foreach {ref n} [array get fingers] {
        set par [lindex [dict get $devs $ref] 2]
        set nf [expr {[dict exists $par nf] ? [dict get $par nf] : 1}]
        if {$n != $nf} { error "$ref: $n of $nf fingers placed" }
    }
    # risers: nets in more than one row, tap nets and the extra ones
    set cnt [dict create]
    foreach rs $rowsets {
        foreach n [lindex $rs 0] { dict incr cnt $n }
        dict set cnt [lindex $rs 3] 9
    }
    foreach n $extra { dict set cnt $n 9 }
    # riser_order (a leaf may set it): those nets' risers first, nearest the rows, in that order
    global riser_order
    set keys [dict keys $cnt]
    if {[info exists riser_order]} {
        set first {}
        foreach n $riser_order { if {[lsearch $keys $n] >= 0} { lappend first $n } }
        set rest {}
        foreach n $keys { if {[lsearch $first $n] < 0} { lappend rest $n } }
        set keys [concat $first $rest]
    }
    set i 0
    foreach n $keys {
        if {[dict get $cnt $n] > 1} { set riser_x($n) [expr {$x0 - 1.0 - 0.7 * $i}]; incr i }
    }
    # channels
    foreach rs $rowsets {
        lassign $rs nets terms top tnet yt xe
        set j 0
        foreach n $nets {
            set y [expr {$top + 0.6 + 0.8 * $j}]
            set xs {}
            foreach t $terms {
                lassign $t tn tx ty tk
                if {$tn ne $n} continue
                lappend xs $tx
                if {$tk eq "s"} {
                    vw metal2 $tx $ty $y 0.26
                } else {
                    vw metal1 $tx $ty $y 0.26
                    via1v $tx $y
                }
                via2v $tx $y
            }
            if {[info exists riser_x($n)]} { lappend xs $riser_x($n); lappend riser_y($n) $y; via2v $riser_x($n) $y }
            set xs [lsort -real $xs]
            hw metal3 [expr {[lindex $xs 0] - 0.21}] [expr {[lindex $xs end] + 0.21}] $y 0.42
            incr j
        }
        # the tap strip to its net's riser
        hw metal1 $riser_x($tnet) [expr {$x0 + 0.3}] $yt 0.3
        via1v $riser_x($tnet) $yt
        lappend riser_y($tnet) $yt
    }
    foreach t $toptaps {
        lassign $t n y
        hw metal1 $riser_x($n) [expr {$x0 - 0.3}] $y 0.3
        via1v $riser_x($n) $y
        lappend riser_y($n) $y
    }
    set rows_top $yb
}

# riser_point NET Y: a metal4 landing on NET's riser at height Y (for a capacitor's plate)
proc riser_point {net y} {
    global riser_x riser_y
    stack $riser_x($net) $y 2 4
    lappend riser_y($net) $y
    return $riser_x($net)
}

# draw_risers: every riser from its lowest to its highest connection
proc draw_risers {} {
    global riser_x riser_y
    foreach n [array names riser_x] {
        set ys [lsort -real $riser_y($n)]
        vw metal2 $riser_x($n) [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.3
    }
}

# riser_pins PORTS: each port's label on its riser
proc riser_pins {ports} {
    global riser_x riser_y
    foreach n $ports {
        set ys [lsort -real $riser_y($n)]
        pin $n metal2 [expr {$riser_x($n) - 0.15}] [lindex $ys 0] [expr {$riser_x($n) + 0.15}] [lindex $ys end]
    }
}

set leaves {mirror core startup opamp}
if {[info exists env(LEAVES)]} { set leaves $env(LEAVES) }
# a leaf that fails is reported and the others are still drawn; the run then exits non-zero,
# so that make sees it
set failed {}
foreach l $leaves {
    if {[catch { source [file join $here $l.tcl] } err]} {
        puts stderr "layout/bgr.tcl: bgr_$l: $err"
        lappend failed $l
    }
}
if {[info exists env(LAYOUT_DRC)] && $env(LAYOUT_DRC) == 1} {
    foreach l $leaves { if {[lsearch $failed $l] < 0} { magic_drc bgr_$l } }
}
if {[llength $failed]} { exit 1 }
quit -noprompt

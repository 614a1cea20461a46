# vga_core drawn with the kit's device generators; run by make layout
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vga_core.tcl

# drawing primitives, all coordinates in um

proc u {v} { format %.3fum $v }

proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# via cut centred at x y, with the metal enclosures the kit's procedures give
proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16 via4 0.59} $kind]
    box [u [expr {$x - $half}]] [u [expr {$y - $half}]] [u [expr {$x + $half}]] [u [expr {$y + $half}]]
    sky130::${kind}_draw
}

# contacts from layer a up to layer b at x y (li m1 m2 m3 m4 m5)
proc stack {x y a b} {
    set order {li m1 m2 m3 m4 m5}
    set cuts {mcon via1 via2 via3 via4}
    for {set i [lsearch $order $a]} {$i < [lsearch $order $b]} {incr i} {
        via [lindex $cuts $i] $x $y
    }
    # a lone via's metal is under the minimum area of metal 1, 3 and 4
    if {$b eq "m1"} { rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] }
    foreach metal {m3 m4} {
        set i [lsearch $order $metal]
        if {$i >= [lsearch $order $a] && $i <= [lsearch $order $b] && $a ne $metal} {
            rect $metal [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

# move instance so that its lower-left corner lands on x y; leaves it selected
proc place {name x y} {
    select cell $name
    set b [box values]
    set dx [expr {[magic::u2i $x] - [lindex $b 0]}]
    set dy [expr {[magic::u2i $y] - [lindex $b 1]}]
    if {$dx > 0} { move e ${dx}i } elseif {$dx < 0} { move w [expr {-$dx}]i }
    if {$dy > 0} { move n ${dy}i } elseif {$dy < 0} { move s [expr {-$dy}]i }
    select cell $name
}

# MOS from the kit's generator, lower-left corner at x y; returns its geometry
proc mos {name type w l nf x y} {
    box [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf m 1 guard 0
    place $name $x $y
    set b [box values]
    set x1 [magic::i2u [lindex $b 0]]; set y1 [magic::i2u [lindex $b 1]]
    set x2 [magic::i2u [lindex $b 2]]; set y2 [magic::i2u [lindex $b 3]]
    set cx [expr {($x1 + $x2) / 2.0}]; set cy [expr {($y1 + $y2) / 2.0}]
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    # gate pads sit further out on the PMOS generator
    set pad [expr {[string match p* $type] ? 0.32 : 0.275}]
    select clear
    return [dict create name $name type $type w $w l $l nf $nf bbox [list $x1 $y1 $x2 $y2] \
        cx $cx cy $cy strips $strips gates $gates \
        sd_bot [expr {$cy - $w / 2.0}] sd_top [expr {$cy + $w / 2.0}] \
        gate_top [expr {$cy + $w / 2.0 + $pad}] gate_bot [expr {$cy - $w / 2.0 - $pad}]]
}

# join the gate pads on one side (top or bot) with metal 1; returns the bar's y
proc gate_bar {dev side} {
    set y [dict get $dev gate_$side]
    set g [dict get $dev gates]
    set half [expr {([dict get $dev l] - 0.04) / 2.0}]
    rect m1 [expr {[lindex $g 0] - $half}] [expr {$y - 0.115}] [expr {[lindex $g end] + $half}] [expr {$y + 0.115}]
    return $y
}

# strap every other source/drain strip (parity 0 or 1) with metal 2 at height y
proc sd_strap {dev parity y {width 0.4}} {
    set xs {}
    set k 0
    foreach x [dict get $dev strips] {
        if {$k % 2 == $parity} { lappend xs $x; via via1 $x $y }
        incr k
    }
    rect m2 [expr {[lindex $xs 0] - 0.18}] [expr {$y - $width / 2.0}] [expr {[lindex $xs end] + 0.18}] [expr {$y + $width / 2.0}]
    return $xs
}

proc pin {name layer x y} {
    box [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}


# leaf cells

proc draw_ac_couple {} {
    set base 6.0
    set pitch 18.86

    # coupling capacitors, C1 on the inner units and C2 on the outer ones
    set units {}
    foreach k {0 1 2 3} {
        set x [expr {3.0 + $k * $pitch}]
        box [u $x] [u $base] [u $x] [u $base]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C$k w 15 l 30 nx 1 ny 1
        place C$k $x $base
        lappend units [expr {$x + 8.43}]
    }
    set top [expr {$base + 30.4}]
    set right [expr {3.0 + 3 * $pitch + 16.86}]

    # C1 to the buses above, C2 to those below (bottom plates on metal 3, top plates on metal 4)
    foreach k {1 2} {
        set cx [lindex $units $k]
        rect m3 [expr {$cx - 3}] [expr {$top - 0.5}] [expr {$cx + 3}] 38.9
        rect m4 [expr {$cx - 2}] [expr {$top - 1.0}] [expr {$cx + 2}] 41.4
    }
    foreach k {0 3} {
        set cx [lindex $units $k]
        rect m3 [expr {$cx - 3}] 3.5 [expr {$cx + 3}] [expr {$base + 0.5}]
        rect m4 [expr {$cx - 2}] 4.6 [expr {$cx + 2}] [expr {$base + 1.0}]
    }
    rect m3 0 37.9 [expr {[lindex $units 2] + 3}] 38.9
    rect m3 0 3.5 [expr {[lindex $units 3] + 3}] 4.5
    rect m4 [expr {[lindex $units 1] - 2}] 40.4 [expr {$right + 16}] 41.4
    set xlink [expr {$right + 1.5}]
    rect m4 [expr {[lindex $units 0] - 2}] 4.6 [expr {$xlink + 0.3}] 5.4
    pin inp m3 0.5 38.4
    pin inn m3 0.5 4.0

    # bias resistors, six segments each, A B B A order with a dummy at each end
    set rx [expr {$right + 3.0}]
    box [u $rx] [u $base] [u $rx] [u $base]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 R l 31.667 nx 14 guard 0
    place R $rx $base
    set b [box values]
    set rtop [magic::i2u [lindex $b 3]]
    set yt [expr {$rtop - 1.07}]
    set yb [expr {$base + 1.07}]
    set strips {}
    for {set k 0} {$k < 14} {incr k} { lappend strips [expr {$rx + 0.175 + $k * 0.83}] }
    # strip index from segment position, position -1 and 12 being the dummies
    set s [lrange $strips 1 12]

    # R1 on positions 0 3 4 7 8 11, R2 on 1 2 5 6 9 10
    foreach {a b} {0 3 4 7 8 11} {
        via via1 [lindex $s $a] $yt
        via via1 [lindex $s $b] $yt
        rect m2 [lindex $s $a] [expr {$yt - 0.2}] [lindex $s $b] [expr {$yt + 0.2}]
    }
    foreach {a b} {3 4 7 8} {
        rect m1 [lindex $s $a] [expr {$yb - 0.5}] [lindex $s $b] [expr {$yb + 0.5}]
    }
    foreach {a b} {1 2 5 6 9 10} {
        rect m1 [lindex $s $a] [expr {$yt - 0.5}] [lindex $s $b] [expr {$yt + 0.5}]
    }
    foreach {a b} {2 5 6 9} {
        via via1 [lindex $s $a] $yb
        via via1 [lindex $s $b] $yb
        rect m2 [lindex $s $a] [expr {$yb - 0.2}] [lindex $s $b] [expr {$yb + 0.2}]
    }

    # dummies shorted end to end beside the array and tied to the ring, since a floating
    # dummy leaves a node with no DC path in the extraction
    foreach k {0 13} dir {-1 1} {
        set x [lindex $strips $k]
        set xo [expr {$x + $dir * 0.6}]
        rect m1 [expr {min($x, $xo) - 0.125}] [expr {$yb - 0.5}] [expr {max($x, $xo) + 0.125}] [expr {$yb + 0.5}]
        rect m1 [expr {min($x, $xo) - 0.125}] [expr {$yt - 0.5}] [expr {max($x, $xo) + 0.125}] [expr {$yt + 0.5}]
        rect m1 [expr {$xo - 0.15}] 0.85 [expr {$xo + 0.15}] [expr {$yt + 0.5}]
        stack $xo 1.0 li m1
    }

    # vb at the left pair of ends, down to the bottom edge
    set xv [expr {([lindex $s 0] + [lindex $s 1]) / 2.0}]
    rect m1 [lindex $s 0] [expr {$yb - 0.5}] [lindex $s 1] [expr {$yb + 0.5}]
    stack $xv $yb m1 m4
    rect m4 [expr {$xv - 0.4}] 0 [expr {$xv + 0.4}] [expr {$yb + 0.3}]
    pin vb m4 $xv 0.5

    # R2's far end to the lower output bus, R1's to the upper one
    set cell_right [expr {[lindex $strips 13] + 4.0}]
    set x10 [lindex $s 10]
    stack $x10 $yb m1 m3
    rect m3 [expr {$x10 - 0.3}] 3.5 [expr {$x10 + 0.3}] [expr {$yb + 0.3}]
    set x11 [lindex $s 11]
    stack $x11 $yb m1 m2
    set xr [expr {[lindex $strips 13] + 1.6}]
    rect m2 [expr {$x11 - 0.2}] [expr {$yb - 0.2}] [expr {$xr + 0.2}] [expr {$yb + 0.2}]
    stack $xr $yb m2 m3
    rect m3 [expr {$xr - 0.3}] [expr {$yb - 0.3}] [expr {$xr + 0.3}] 41.4

    # outputs: C2's top plates join R2 on metal 3, C1's join R1 on metal 4 above the array
    stack $xlink 5.0 m3 m4
    rect m3 [expr {$xlink - 0.3}] 3.5 [expr {$xlink + 0.3}] 5.3
    rect m3 [expr {$xlink - 0.3}] 3.5 $cell_right 4.5
    rect m3 $xr 40.4 $cell_right 41.4
    stack [expr {$xr + 0.5}] 40.9 m3 m4
    pin outp m3 [expr {$cell_right - 0.5}] 40.9
    pin outn m3 [expr {$cell_right - 0.5}] 4.0

    # guard ring to the vss rail
    box [u -1.0] [u 1.0] [u [expr {$cell_right + 1.0}]] [u 43.0]
    sky130::subconn_guard_draw
    rect m3 -1.5 0 [expr {$cell_right + 1.5}] 2.0
    for {set x 2.0} {$x < $cell_right} {set x [expr {$x + 6.0}]} {
        stack $x 1.0 li m3
    }
    pin vss m3 0.0 1.0
}

# gain_ctrl wiring. Every terminal drops a metal-3 line to a rail or to a metal-2 track in the
# channel between the NMOS and PMOS rows, and the track order is chosen once all are placed.

proc gain_ctrl_line {x y1 y2} {
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect m3 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2
}

# a terminal at x y that joins net's channel track later
proc gain_ctrl_drop {net x y} {
    global gain_ctrl_drops
    via via2 $x $y
    lappend gain_ctrl_drops [list $net $x $y]
}

# a terminal at x y tied straight to the vss or vdd rail
proc gain_ctrl_tie {rail x y} {
    global gain_ctrl_rail
    via via2 $x $y
    gain_ctrl_line $x $y [dict get $gain_ctrl_rail $rail]
}

# MOS with its gate bar on the channel side, sources on even strips and drains on odd strips
# (a source net "-" is wired by the caller)
proc gain_ctrl_mos {name type w l nf x y src drn gate} {
    set dev [mos $name $type $w $l $nf $x $y]
    set nmos [string match n* $type]
    set strips [dict get $dev strips]
    set bot [dict get $dev sd_bot]
    set top [dict get $dev sd_top]
    set rail [expr {$nmos ? "vss" : "vdd"}]

    # dummy, every terminal on the rail
    if {$src eq $rail && $drn eq $rail && $gate eq $rail} {
        set side [expr {$nmos ? "bot" : "top"}]
        set g [gate_bar $dev $side]
        foreach x $strips {
            if {$nmos} { set y1 [expr {$g - 0.115}]; set y2 $bot } else { set y1 $top; set y2 [expr {$g + 0.115}] }
            rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
        }
        rect m1 [expr {[lindex $strips 0] - 0.115}] [expr {$g - 0.13}] [expr {[lindex $strips end] + 0.115}] [expr {$g + 0.13}]
        set xc [lindex [dict get $dev gates] 0]
        via via1 $xc $g
        gain_ctrl_tie $rail $xc $g
        return $dev
    }

    if {$nmos} {
        set ys [expr {$bot + 0.4}]; set yd [expr {$bot + 1.2}]; set side top
    } else {
        set yd [expr {$bot + 0.4}]; set ys [expr {$top - 0.4}]; set side bot
    }
    set g [gate_bar $dev $side]
    set xs [sd_strap $dev 0 $ys]
    set xd [sd_strap $dev 1 $yd]

    # gate: tied to the drains for a diode, otherwise contacted above the first strip
    if {$gate eq $drn} {
        foreach x $xd {
            if {$nmos} { set y1 $top; set y2 [expr {$g + 0.115}] } else { set y1 [expr {$g - 0.115}]; set y2 $bot }
            rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
        }
        rect m1 [lindex [dict get $dev gates] 0] [expr {$g - 0.115}] [expr {[lindex $xd end] + 0.115}] [expr {$g + 0.115}]
    } else {
        set xg [lindex $strips 0]
        rect m1 [expr {$xg - 0.115}] [expr {$g - 0.115}] [lindex [dict get $dev gates] 0] [expr {$g + 0.115}]
        via via1 $xg $g
        gain_ctrl_drop $gate $xg $g
    }

    gain_ctrl_drop $drn [lindex $xd [expr {[llength $xd] / 2}]] $yd
    if {$src eq $rail} {
        gain_ctrl_tie $rail [lindex $xs 0] $ys
    } elseif {$src ne "-"} {
        gain_ctrl_drop $src [lindex $xs 1] $ys
    }
    dict set dev ys $ys
    return $dev
}

# a row of devices left to right from x, bottoms at y; an item is a gap or a device
proc gain_ctrl_row {x y items} {
    set devs {}
    foreach item $items {
        if {[lindex $item 0] eq "gap"} { set x [expr {$x + [lindex $item 1]}]; continue }
        lassign $item name type w l nf src drn gate
        set dev [gain_ctrl_mos $name $type $w $l $nf $x $y $src $drn $gate]
        dict set devs $name $dev
        set x [expr {[lindex [dict get $dev bbox] 2] + 0.6}]
    }
    return [list $devs [expr {$x - 0.6}]]
}

# res_high_po segments of one width side by side, lower-left at x y, joined in series by
# metal 1 so that both ends sit on the top heads (nx even) or the first on top (nx odd)
proc gain_ctrl_res {name width l nx x y} {
    box [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_$width $name l $l nx $nx snake 0 guard 0
    place $name $x $y
    select clear
    set w [dict get {0p35 0.35 1p41 1.41} $width]
    set pitch [dict get {0p35 0.83 1p41 1.89} $width]
    set metal [expr {$w / 2.0 - 0.05}]
    set xs {}
    for {set k 0} {$k < $nx} {incr k} { lappend xs [expr {$x + $w / 2.0 + $k * $pitch}] }
    set ybot [expr {$y + 1.08}]
    set ytop [expr {$y + $l + 3.08}]
    for {set k 0} {$k < $nx - 1} {incr k} {
        set yh [expr {$k % 2 == 0 ? $ybot : $ytop}]
        rect m1 [expr {[lindex $xs $k] - $metal}] [expr {$yh - 0.3}] [expr {[lindex $xs $k+1] + $metal}] [expr {$yh + 0.3}]
    }
    set yend [expr {$nx % 2 == 0 ? $ytop : $ybot}]
    return [dict create xs $xs first [list [lindex $xs 0] $ytop] last [list [lindex $xs end] $yend] \
        right [expr {[lindex $xs end] + $w / 2.0}] top [expr {$y + $l + 4.16}]]
}

# the same turned to lie flat, lower-left at x y: rows from the bottom, joined at alternate ends,
# with the first end on the left of the bottom row
proc gain_ctrl_res_flat {name width l nx x y} {
    box [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_$width $name l $l nx $nx snake 0 guard 0
    select cell $name
    rotate 90
    place $name $x $y
    select clear
    set w [dict get {0p35 0.35 1p41 1.41} $width]
    set pitch [dict get {0p35 0.83 1p41 1.89} $width]
    set metal [expr {$w / 2.0 - 0.05}]
    set ys {}
    for {set k 0} {$k < $nx} {incr k} { lappend ys [expr {$y + $w / 2.0 + $k * $pitch}] }
    set xl [expr {$x + 1.08}]
    set xr [expr {$x + $l + 3.08}]
    for {set k 0} {$k < $nx - 1} {incr k} {
        set xh [expr {$k % 2 == 0 ? $xr : $xl}]
        rect m1 [expr {$xh - 0.3}] [expr {[lindex $ys $k] - $metal}] [expr {$xh + 0.3}] [expr {[lindex $ys $k+1] + $metal}]
    }
    set xend [expr {$nx % 2 == 0 ? $xl : $xr}]
    return [dict create first [list $xl [lindex $ys 0]] last [list $xend [lindex $ys end]] \
        right [expr {$x + $l + 4.16}] top [expr {[lindex $ys end] + $w / 2.0}]]
}

proc gain_ctrl_res_end {res which net {jog 0}} {
    lassign [dict get $res $which] x y
    via via1 $x $y
    # a single segment's far end leaves sideways, as its own column is taken by the near end
    if {$jog != 0} {
        set xj [expr {$x + $jog}]
        rect m1 [expr {min($x, $xj) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $xj) + 0.15}] [expr {$y + 0.15}]
        via via1 $xj $y
        set x $xj
    }
    if {$net eq "vss"} { gain_ctrl_tie vss $x $y } else { gain_ctrl_drop $net $x $y }
}

# Track order for the channel. Where a line from below and a line from above share a column, the
# net from below takes the lower track; nets whose spans are apart share a track (left edge first).
proc gain_ctrl_tracks {drops ports yc} {
    set spans [dict create]
    set points $drops
    dict for {net x} $ports { lappend points [list $net $x 1e6] }
    foreach point $points {
        lassign $point net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}] [expr {[lindex [dict get $spans $net] 2] + 1}]]
        } else {
            dict set spans $net [list $x $x 1]
        }
    }
    dict for {net span} $spans {
        if {[lindex $span 2] < 2} { error "gain_ctrl: net $net has a single terminal" }
    }

    set below [dict create]
    foreach net [dict keys $spans] { dict set below $net {} }
    foreach a $drops {
        foreach b $drops {
            lassign $a na xa ya
            lassign $b nb xb yb
            if {$na eq $nb || abs($xa - $xb) >= 0.75} { continue }
            if {$ya < $yc && $yb > $yc} {
                dict lappend below $nb $na
            } elseif {($ya < $yc) == ($yb < $yc) && $na < $nb} {
                error "gain_ctrl: $na at $xa $ya and $nb at $xb $yb share a column"
            }
        }
    }

    # a port's stack needs its column clear of every other net's line
    dict for {net xp} $ports {
        foreach d $drops {
            lassign $d nd xd
            if {$nd ne $net && abs($xd - $xp) < 0.9} { error "gain_ctrl: port $net at $xp meets $nd at $xd" }
        }
    }

    set left {}
    foreach item [lsort -real -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]] {
        lappend left [lindex $item 0]
    }
    set track [dict create]
    set k 0
    while {[llength $left]} {
        set end -1e9
        set placed {}
        foreach net $left {
            lassign [dict get $spans $net] x1 x2
            if {$x1 < $end + 1.2} { continue }
            set ready 1
            foreach lower [dict get $below $net] {
                if {![dict exists $track $lower] || [dict get $track $lower] >= $k} { set ready 0; break }
            }
            if {!$ready} { continue }
            dict set track $net $k
            lappend placed $net
            set end $x2
        }
        if {![llength $placed]} { error "gain_ctrl: no track order for $left" }
        set left [lmap net $left { if {$net in $placed} continue; set net }]
        incr k
    }
    return $track
}

proc gain_ctrl_top {devs} {
    set top 0
    dict for {name dev} $devs { set top [expr {max($top, [lindex [dict get $dev bbox] 3])}] }
    return $top
}

# Both rows, the channel and the rails, with the pmos row's bottom at yp; tracks is the channel's
# assignment, or empty for a planning pass that only collects the columns.
proc gain_ctrl_body {yp tracks} {
    global gain_ctrl_drops gain_ctrl_rail
    set gain_ctrl_drops {}
    set band 6.0
    set pitch 0.8
    set ring_top [expr {$yp + $band + 0.8}]
    set height [expr {$ring_top + 1.3}]
    set gain_ctrl_rail [dict create vss 1.0 vdd [expr {$height - 1.0}]]
    set n nfet_01v8_lvt
    set p pfet_01v8_lvt
    set y0 2.6
    set ports [dict create]
    set ntop 0
    set ptop 0

    # shared ports at the left end
    set x 2.0
    foreach net {vctl vcref ibias vfix vsh} {
        dict set ports $net $x
        set x [expr {$x + 1.2}]
    }
    set start [expr {$x + 0.4}]

    # bias diodes and the bypass sinks
    lassign [gain_ctrl_row $start $y0 [list \
        [list m0 $n 8 1 4 vss ibias ibias] [list m11 $n 4 1 1 vss pf ibias] {gap 0.6} \
        [list m20 $n 8 1 4 vss vfix vfix] {gap 0.6} \
        [list ms2 $n 10 1 2 vss vsh vb] [list ms3 $n 10 1 2 vss vsh vb3]]] devs x
    set ntop [expr {max($ntop, [gain_ctrl_top $devs])}]

    # Vcref string, one width, in series from vss up to r4. Every segment adds a head that the
    # schematic counts once a resistor, so the segment counts follow the lengths: the heads then
    # scale each resistor alike and leave the tap ratios as drawn in the schematic.
    lassign [gain_ctrl_row [expr {$x + 1.2}] $y0 [list [list m14 $n 2 1 1 vss r4 vcg]]] devs x
    set x [expr {$x + 0.2}]
    foreach {name l nx a b} {r3 8.76 23 vss vcg rl1 7.04 8 vcg r1 rl2 6.3 7 r1 r2 \
            rl3 2.65 3 r2 vcref rl4 5.67 6 vcref r3 rl5 4.51 5 r3 r4} {
        set res [gain_ctrl_res $name 0p35 $l $nx [expr {$x + 1.0}] $y0]
        gain_ctrl_res_end $res first $a
        gain_ctrl_res_end $res last $b
        set x [dict get $res right]
        set ntop [expr {max($ntop, [dict get $res top])}]
    }
    set nright $x

    # multiplier feed, ig diode and vfix feed between dummies, bypass source
    set dg [list $p 2 1 1 vdd vdd vdd]
    lassign [gain_ctrl_row $start $yp [list \
        [list m12 $p 4 1 1 vdd pf pf] [list m13 $p 4 1 1 vdd r4 pf] [list m21 $p 2 1 6 vdd r4 pg] {gap 0.6} \
        [list dg1 {*}$dg] [list m18a $p 2 1 8 vdd pg pg] [list m19a $p 2 1 8 vdd vfix pg] \
        [list m19b $p 2 1 8 vdd vfix pg] [list m18b $p 2 1 8 vdd pg pg] [list dg2 {*}$dg] {gap 0.6} \
        [list ms1 $p 2 1 13 vdd vsh pg]]] devs pright
    set ptop [expr {max($ptop, [gain_ctrl_top $devs])}]

    # one slice for each cell: its control pair, tails, degeneration, mirrors and output diodes
    set x [expr {max($nright, $pright) + 1.2}]
    foreach k {1 2 3 4} a {va va2 va3 va4} b {vb vb2 vb3 vb4} ref {r3 r4 r2 r1} \
            w7 {3.965 3.9375 3.9375 3.9375} nf9 {4 3 3 3} {
        dict set ports $a [expr {$x + 0.9}]
        dict set ports $b [expr {$x + 2.1}]
        set x [expr {$x + 3.0}]
        set sa sa$k; set sb sb$k; set da da$k; set db db$k

        set dt [list $n 8 1 1 vss vss vss]
        lassign [gain_ctrl_row $x $y0 [list \
            [list dt${k}a {*}$dt] [list m3_$k $n 8 1 1 vss $sa vfix] [list m4_$k $n 8 1 1 vss $sb vfix] \
            [list dt${k}b {*}$dt]]] devs xn
        set ntop [expr {max($ntop, [gain_ctrl_top $devs])}]
        set r1 [gain_ctrl_res r1_$k 1p41 10.6 1 [expr {$xn + 1.2}] $y0]
        gain_ctrl_res_end $r1 first $sa
        gain_ctrl_res_end $r1 last $sb 1.0
        set ntop [expr {max($ntop, [dict get $r1 top])}]
        set dp [list $n 8 0.5 1 vss vss vss]
        set dd [list $n 10 1 1 vss vss vss]
        lassign [gain_ctrl_row [expr {[dict get $r1 right] + 1.2}] $y0 [list \
            [list dp${k}a {*}$dp] [list m1_${k}a $n 8 0.5 3 $sa $da vctl] [list m2_${k}a $n 8 0.5 3 $sb $db $ref] \
            [list m2_${k}b $n 8 0.5 3 $sb $db $ref] [list m1_${k}b $n 8 0.5 3 $sa $da vctl] [list dp${k}b {*}$dp] \
            {gap 0.6} \
            [list dd${k}a {*}$dd] [list m16_${k}a $n 10 1 4 vss $a $a] [list m17_${k}a $n 10 1 4 vss $b $b] \
            [list m17_${k}b $n 10 1 4 vss $b $b] [list m16_${k}b $n 10 1 4 vss $a $a] [list dd${k}b {*}$dd]]] devs xn
        set ntop [expr {max($ntop, [gain_ctrl_top $devs])}]

        # R4 and RSH lie flat in the room that the pmos row leaves, in long segments, since
        # every segment's head adds to what the schematic gives them
        if {$k == 1} {
            lassign [gain_ctrl_row [expr {$xn + 1.2}] $y0 [list [list m15 $n 6 1 1 - pg vcref]]] devs xn
            set m15 [dict get $devs m15]
            set r4 [gain_ctrl_res_flat r4 1p41 27.5 2 [expr {$xn + 1.2}] $y0]
            lassign [dict get $r4 first] xt yt
            set ys [dict get $m15 ys]
            rect m2 [lindex [dict get $m15 strips] 0] [expr {$ys - 0.2}] [expr {$xt + 0.2}] [expr {$ys + 0.2}]
            via via2 $xt $ys
            gain_ctrl_line $xt $ys $yt
            stack $xt $yt m1 m3
            gain_ctrl_res_end $r4 last vss -1.0
            set xn [dict get $r4 right]
        } elseif {$k == 2} {
            set rsh [gain_ctrl_res_flat rsh 0p35 41.05 3 [expr {$xn + 1.2}] $y0]
            gain_ctrl_res_end $rsh first vss
            gain_ctrl_res_end $rsh last vsh
            set xn [dict get $rsh right]
        }

        # M7 has 23 fingers, split 12 and 11 about the diodes
        set ds [list $p 4 1 1 vdd vdd vdd]
        lassign [gain_ctrl_row $x $yp [list \
            [list ds${k}a {*}$ds] [list m7_${k}a $p $w7 1 12 vdd $a $da] [list m5_${k}a $p 4 1 4 vdd $da $da] \
            [list m6_${k}a $p 4 1 4 vdd $db $db] [list m8_${k}a $p 4.115 1 7 vdd $b $db] \
            [list m8_${k}b $p 4.115 1 7 vdd $b $db] [list m6_${k}b $p 4 1 4 vdd $db $db] \
            [list m5_${k}b $p 4 1 4 vdd $da $da] [list m7_${k}b $p $w7 1 11 vdd $a $da] [list ds${k}b {*}$ds] \
            {gap 0.6} [list m9_$k $p 2 1 $nf9 vdd $a pg] [list m10_$k $p 2 1 8 vdd $b pg]]] devs xp
        set ptop [expr {max($ptop, [gain_ctrl_top $devs])}]
        set x [expr {max($xn, $xp) + 1.2}]
    }
    set right [expr {$x - 1.2}]
    set width [expr {$right + 1.5}]
    if {$ptop > $yp + $band} { error "gain_ctrl: pmos row taller than its band" }

    # channel
    set yc [expr {$ntop + 0.8}]
    if {![llength $tracks]} { return [list [gain_ctrl_tracks $gain_ctrl_drops $ports $yc] $ntop] }
    set count [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]
    set yc_top [expr {$yc + $count * $pitch + 0.4}]
    if {$yc_top + 1.4 > $yp} { error "gain_ctrl: channel of $count tracks does not fit under the pmos row" }
    dict for {net k} $tracks {
        set y [expr {$yc + 0.4 + $k * $pitch}]
        set xs {}
        foreach d $gain_ctrl_drops {
            lassign $d dn x yd
            if {$dn ne $net} { continue }
            gain_ctrl_line $x $yd $y
            via via2 $x $y
            lappend xs $x
        }
        if {[dict exists $ports $net]} {
            set x [dict get $ports $net]
            stack $x $y m2 m4
            rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] $height
            pin $net m4 $x [expr {$height - 0.5}]
            lappend xs $x
        }
        set xs [lsort -real $xs]
        rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
    }

    # one n-well with its tap ring on vdd
    set ring_bot [expr {$yp - 0.8}]
    box [u [expr {$start - 1.0}]] [u $ring_bot] [u [expr {$right + 0.5}]] [u $ring_top]
    sky130::nwell_draw
    for {set x [expr {$start - 0.5}]} {$x < $right} {set x [expr {$x + 4.0}]} { stack $x $ring_top li m3 }

    # rails, and the substrate ring tied to vss along the bottom
    rect m3 0 0 $width 2.0
    rect m3 0 [expr {$height - 2.0}] $width $height
    pin vss m3 [expr {$width / 2.0}] 1.0
    pin vdd m3 [expr {$width / 2.0}] [expr {$height - 1.0}]
    box [u 0.4] [u 0.4] [u [expr {$width - 0.4}]] [u [expr {$height - 0.4}]]
    sky130::subconn_guard_draw
    for {set x 1.0} {$x < $width - 0.6} {set x [expr {$x + 4.0}]} { stack $x 0.4 li m3 }
    puts [format "gain_ctrl: %.2f x %.2f um, %d tracks, ports %s" $width $height $count $ports]
}

# A planning pass in a scratch cell finds the channel's tracks, so that the pmos row can sit
# right above the channel in the real pass.
proc draw_gain_ctrl {} {
    load gain_ctrl_plan
    lassign [gain_ctrl_body 200.0 {}] tracks ntop
    set count [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]
    load gain_ctrl
    cellname delete gain_ctrl_plan
    gain_ctrl_body [expr {$ntop + 0.8 + $count * 0.8 + 0.4 + 1.4}] $tracks
}

# vga_cell helpers

proc vga_cell_hline {layer x1 x2 y {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vga_cell_vline {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# source/drain strip centres of one parity (0 outer, 1 inner) or all of them
proc vga_cell_strips {devs {parity all}} {
    set xs {}
    foreach dev $devs {
        set k 0
        foreach x [dict get $dev strips] {
            if {$parity eq "all" || $k % 2 == $parity} { lappend xs $x }
            incr k
        }
    }
    return $xs
}

# via1 on every strip, one metal-2 strap at y reaching the extra points too
proc vga_cell_strap {xs y {reach {}} {width 0.4}} {
    foreach x $xs { via via1 $x $y }
    set all [concat $xs $reach]
    vga_cell_hline m2 [expr {[tcl::mathfunc::min {*}$all] - 0.18}] [expr {[tcl::mathfunc::max {*}$all] + 0.18}] $y $width
}

# gate bars of several devices on one side, joined in metal 2 at the bar height
proc vga_cell_gate_line {devs side {reach {}}} {
    set xs {}
    foreach dev $devs {
        set y [gate_bar $dev $side]
        set x [lindex [dict get $dev gates] 0]
        via via1 $x $y
        lappend xs $x
    }
    set all [concat $xs $reach]
    vga_cell_hline m2 [expr {[tcl::mathfunc::min {*}$all] - 0.18}] [expr {[tcl::mathfunc::max {*}$all] + 0.18}] $y
    return $y
}

# metal-1 plate joining the top gate bars of one row to the bottom bars of the row above
proc vga_cell_plate {lower upper} {
    foreach dev $lower { gate_bar $dev top }
    foreach dev $upper { gate_bar $dev bot }
    set half [expr {([dict get [lindex $lower 0] l] - 0.04) / 2.0}]
    set x1 [expr {max([lindex [dict get [lindex $lower 0] gates] 0], [lindex [dict get [lindex $upper 0] gates] 0]) - $half}]
    set x2 [expr {min([lindex [dict get [lindex $lower end] gates] end], [lindex [dict get [lindex $upper end] gates] end]) + $half}]
    set y1 [expr {[dict get [lindex $lower 0] gate_top] - 0.115}]
    set y2 [expr {[dict get [lindex $upper 0] gate_bot] + 0.115}]
    rect m1 $x1 $y1 $x2 $y2
    return [list $x1 $x2 [expr {($y1 + $y2) / 2.0}]]
}

# dummy with gate, source and drain tied together in metal 1
proc vga_cell_tie {dev} {
    set xs [dict get $dev strips]
    set y [dict get $dev gate_top]
    rect m1 [expr {[lindex $xs 0] - 0.115}] [expr {$y - 0.115}] [expr {[lindex $xs end] + 0.115}] [expr {$y + 0.115}]
    foreach x $xs {
        rect m1 [expr {$x - 0.115}] [expr {[dict get $dev sd_top] - 0.2}] [expr {$x + 0.115}] $y
    }
}

proc vga_cell_width {type l nf} {
    set width [expr {$nf * ($l + 0.29) + 0.29}]
    if {[string match p* $type]} { set width [expr {$width + 0.36}] }
    return $width
}

# devices left to right, centred on xc with 0.6 um between them, bottoms at y
proc vga_cell_row {specs xc y} {
    set total [expr {0.6 * ([llength $specs] - 1)}]
    foreach spec $specs {
        lassign $spec name type w l nf
        set total [expr {$total + [vga_cell_width $type $l $nf]}]
    }
    set x [expr {$xc - $total / 2.0}]
    set devs {}
    foreach spec $specs {
        lassign $spec name type w l nf
        set dev [mos $name $type $w $l $nf $x $y]
        lappend devs $dev
        set x [expr {[lindex [dict get $dev bbox] 2] + 0.6}]
    }
    return $devs
}

proc vga_cell_top {devs} {
    set top 0
    foreach dev $devs { set top [expr {max($top, [lindex [dict get $dev bbox] 3])}] }
    return $top
}

# port stub in metal 4 from the bottom edge up to a landing point
proc vga_cell_stub {name x y from} {
    stack $x $y $from m4
    vga_cell_vline m4 $x 0 [expr {$y + 0.2}] 0.6
    pin $name m4 $x 0.4
}

# horizontal substrate (p) or well (n) tap strip, joined at its ends to a ring
proc vga_cell_tap {kind x1 x2 y} {
    box [u $x1] [u [expr {$y - 0.085}]] [u $x2] [u [expr {$y + 0.085}]]
    if {$kind eq "p"} {
        sky130::subconn_draw
        return
    }
    paint nsc
    box grow e 0.08um
    box grow w 0.08um
    paint li
    box grow e 0.04um
    box grow w 0.04um
    paint nsd
}

# Two rows of a 2x2 common-centroid group, the first A B and the second B A, each with a dummy at
# either end: the sources strapped to the rail at rail_dy above the row's lower strips with vias at
# rail_xs, the A halves' drains to outn at dn and the B halves' to outp at dp, the dummies tied off.
# Returns the last row's rail y and the ys of the outn and outp straps.
proc vga_cell_cc_straps {rows rail_dy rail_xs outn dn outp dp} {
    set ys_n {}
    set ys_p {}
    foreach row $rows order {ab ba} {
        lassign $row left first second right
        if {$order eq "ab"} { set a $first; set b $second } else { set a $second; set b $first }
        set sd [dict get $first sd_bot]
        set y_rail [expr {$sd + $rail_dy}]
        vga_cell_strap [concat [vga_cell_strips [list $first $second] 0] [vga_cell_strips [list $left $right]]] $y_rail
        foreach x $rail_xs { via via2 $x $y_rail }
        foreach dev [list $a $b] net [list $outn $outp] dy [list $dn $dp] ys {ys_n ys_p} {
            set y [expr {$sd + $dy}]
            vga_cell_strap [vga_cell_strips [list $dev] 1] $y $net
            via via2 $net $y
            lappend $ys $y
        }
        vga_cell_tie $left
        vga_cell_tie $right
    }
    list $y_rail $ys_n $ys_p
}

proc draw_vga_cell {} {
    set width 84.0
    set xc [expr {$width / 2.0}]
    set nmos nfet_01v8_lvt
    set pmos pfet_01v8_lvt

    # vertical trunks in metal 3
    set outn [expr {$xc - 2.5}]
    set outp [expr {$xc + 2.5}]
    set tails [list [expr {$xc - 3.5}] [expr {$xc + 3.5}]]
    set sinks [list [expr {$xc - 14}] [expr {$xc - 9}] [expr {$xc + 9}] [expr {$xc + 14}]]
    set drops [list [expr {$xc - 30}] [expr {$xc - 20}] [expr {$xc + 20}] [expr {$xc + 30}]]
    set vdd_inner [list [expr {$xc - 8}] [expr {$xc + 8}]]
    set vdd_outer [list [expr {$xc - 36}] [expr {$xc - 28}] [expr {$xc - 18}] [expr {$xc + 18}] [expr {$xc + 28}] [expr {$xc + 36}]]
    set outn_ys {}
    set outp_ys {}

    # tail sink
    set tail [mos M2 $nmos 10 1 56 [expr {$xc - [vga_cell_width $nmos 1 56] / 2.0}] 3.0]
    set sd [dict get $tail sd_bot]
    set y_vss2 [expr {$sd + 1.2}]
    set y_tail2 [expr {$sd + 8.8}]
    vga_cell_strap [vga_cell_strips [list $tail] 0] $y_vss2 {} 0.5
    vga_cell_strap [vga_cell_strips [list $tail] 1] $y_tail2
    foreach x [concat $drops $sinks] { via via2 $x $y_vss2 }
    foreach x $drops { vga_cell_vline m3 $x 1.0 $y_vss2 }
    foreach x $tails { via via2 $x $y_tail2 }
    set y_va [gate_bar $tail bot]
    vga_cell_stub va [expr {$xc - 12}] $y_va m1

    # fixed sinks, 2x2 common centroid with dummies at the row ends
    # Halves of 12 and 10 fingers keep 11 drain strips a side, as the schematic's junctions have;
    # the two centroids then sit about 0.9 um apart in y.
    set row_a [vga_cell_row [list {M5_DA1 nfet_01v8_lvt 8 1 1} {M5A_1 nfet_01v8_lvt 8 1 12} \
        {M5B_1 nfet_01v8_lvt 8 1 10} {M5_DA2 nfet_01v8_lvt 8 1 1}] $xc [expr {[vga_cell_top [list $tail]] + 1.4}]]
    set row_b [vga_cell_row [list {M5_DB1 nfet_01v8_lvt 8 1 1} {M5B_2 nfet_01v8_lvt 8 1 12} \
        {M5A_2 nfet_01v8_lvt 8 1 10} {M5_DB2 nfet_01v8_lvt 8 1 1}] $xc [expr {[vga_cell_top $row_a] + 1.0}]]
    lassign [vga_cell_cc_straps [list $row_a $row_b] 0.6 $sinks $outn 4.0 $outp 7.4] y_vss ys_n ys_p
    lappend outn_ys {*}$ys_n
    lappend outp_ys {*}$ys_p
    foreach x $sinks { vga_cell_vline m3 $x 1.0 $y_vss }
    lassign [vga_cell_plate [lrange $row_a 1 2] [lrange $row_b 1 2]] px1 px2 y_vb
    set x_vb 68.0
    via via1 [expr {$px2 - 1.0}] $y_vb
    vga_cell_hline m2 [expr {$px2 - 1.0}] $x_vb $y_vb

    # substrate taps within 15 um of every NMOS
    vga_cell_tap p 0.4 [expr {$width - 0.4}] [expr {[vga_cell_top [list $tail]] + 0.7}]
    vga_cell_tap p 0.4 [expr {$width - 0.4}] [expr {[vga_cell_top $row_b] + 0.8}]

    # input pair, ABBA in one deep n-well whose p-well is the tail
    set island_y [expr {[vga_cell_top $row_b] + 2.5 + 2.3}]
    set pair [vga_cell_row [list {M1_D1 nfet_01v8_lvt 10 0.5 1} {M1A_1 nfet_01v8_lvt 10 0.5 2} \
        {M1B_1 nfet_01v8_lvt 10 0.5 2} {M1B_2 nfet_01v8_lvt 10 0.5 2} {M1A_2 nfet_01v8_lvt 10 0.5 2} \
        {M1_D2 nfet_01v8_lvt 10 0.5 1}] $xc $island_y]
    lassign $pair d1 a1 b1 b2 a2 d2
    lassign [dict get $d1 bbox] bx1 by1
    lassign [dict get $d2 bbox] - - bx2 by2
    box [u [expr {$bx1 - 2.3}]] [u [expr {$by1 - 2.3}]] [u [expr {$bx2 + 2.3}]] [u [expr {$by2 + 2.3}]]
    sky130::deep_nwell_draw
    set ring_x1 [expr {$bx1 - 0.8}]
    set ring_x2 [expr {$bx2 + 0.8}]
    box [u $ring_x1] [u [expr {$by1 - 0.8}]] [u $ring_x2] [u [expr {$by2 + 0.8}]]
    sky130::subconn_guard_draw
    set island_top [expr {$by2 + 2.3}]

    set sd [dict get $a1 sd_bot]
    set y_tail [expr {$sd + 1.0}]
    set y_outn [expr {$sd + 4.5}]
    set y_outp [expr {$sd + 8.0}]
    set x_pins [expr {$xc + 5.5}]
    vga_cell_strap [concat [vga_cell_strips [list $a1 $b1 $b2 $a2] 0] [vga_cell_strips [list $d1 $d2]]] \
        $y_tail [list $ring_x1 $ring_x2]
    stack $ring_x1 $y_tail li m2
    stack $ring_x2 $y_tail li m2
    foreach x $tails { via via2 $x $y_tail; vga_cell_vline m3 $x $y_tail2 $y_tail }
    vga_cell_strap [vga_cell_strips [list $a1 $a2] 1] $y_outn [list $outn $x_pins]
    vga_cell_strap [vga_cell_strips [list $b1 $b2] 1] $y_outp [list $outp $x_pins]
    via via2 $outn $y_outn
    via via2 $outp $y_outp
    lappend outn_ys $y_outn
    lappend outp_ys $y_outp
    foreach y [list $y_outn $y_outp] net {outn outp} {
        via via2 $x_pins $y
        vga_cell_hline m3 $x_pins $width $y 0.5
        pin $net m3 [expr {$width - 0.25}] $y
    }
    set x_ins [expr {$bx1 + 0.7}]
    set y_inp [vga_cell_gate_line [list $a1 $a2] top $x_ins]
    set y_inn [vga_cell_gate_line [list $b1 $b2] bot $x_ins]
    foreach y [list $y_inp $y_inn] net {inp inn} {
        via via2 $x_ins $y
        vga_cell_hline m3 0 $x_ins $y 0.5
        pin $net m3 0.25 $y
    }
    vga_cell_tie $d1
    vga_cell_tie $d2
    set y_island_ring [expr {$island_top + 0.03}]
    foreach x $vdd_inner { stack $x $y_island_ring li m3 }

    # sense devices, each in its own n-well tapped to its own output
    set y_amp [expr {$island_top + 0.4 + 1.36}]
    set y_sense [expr {$island_top + 4.5 + 0.265 + 0.7 + 0.1}]
    set sense_b [mos M8B $pmos 1 4 1 [expr {$outn - 4.615}] $y_sense]
    set sense_a [mos M8A $pmos 1 4 1 [expr {$outp - 0.325}] $y_sense]
    set y_vsense [expr {$y_amp + 0.165}]
    foreach dev [list $sense_b $sense_a] drain [list $outn $outp] source [list [expr {$outn - 4.29}] [expr {$outp + 4.29}]] \
        tap [list [expr {$outn + 1.025}] [expr {$outp - 1.025}]] {
        lassign [dict get $dev bbox] x1 y1 x2 y2
        box [u [expr {$x1 - 0.7}]] [u [expr {$y1 - 0.7}]] [u [expr {$x2 + 0.7}]] [u [expr {$y2 + 0.7}]]
        sky130::nwell_draw
        set cy [dict get $dev cy]
        stack $drain $cy m1 m3
        stack $tap $cy li m3
        vga_cell_hline m3 $drain $tap $cy
        via via1 $source $cy
        vga_cell_vline m2 $source $y_vsense $cy
        gate_bar $dev top
        via via1 [lindex [dict get $dev gates] 0] [dict get $dev gate_top]
    }
    set y_sense_gate [dict get $sense_a gate_top]
    vga_cell_hline m2 3.5 [lindex [dict get $sense_a gates] 0] $y_sense_gate
    vga_cell_vline m2 3.5 0.7 [expr {$y_sense_gate + 0.2}] 0.6
    via via2 3.5 1.0
    lappend outn_ys [dict get $sense_b cy]
    lappend outp_ys [dict get $sense_a cy]

    # error amplifier and replica sink
    set amp_a [mos M9A $nmos 4 1 1 [expr {$xc + 12}] $y_amp]
    set amp_b [mos M9B $nmos 4 1 1 [expr {$xc + 14.6}] $y_amp]
    set fix [mos M11 $nmos 6.4 1 2 [expr {$xc + 16.8}] $y_amp]
    set rep [mos M7 $nmos 10 1 8 [expr {$xc + 21.2}] $y_amp]
    vga_cell_tap p [expr {$xc + 10.5}] [expr {$width - 0.4}] [expr {$y_amp - 0.75}]
    set sd [dict get $amp_a sd_bot]
    set x_ea [lindex [dict get $amp_a strips] 1]
    set x_cmo [lindex [dict get $amp_b strips] 1]
    set x_vrep [expr {[lindex [dict get $fix bbox] 2] + 0.73}]
    set y_eat [expr {$sd + 1.06}]
    set y_drains [expr {$sd + 2.56}]
    set y_vrep [dict get $amp_b gate_top]
    set y_vss [expr {$sd + 5.56}]
    gate_bar $amp_a bot
    via via1 [lindex [dict get $amp_a gates] 0] $y_vsense
    vga_cell_hline m2 [expr {$outn - 4.29}] [lindex [dict get $amp_a gates] 0] $y_vsense
    vga_cell_strap [list [lindex [dict get $amp_a strips] 0] [lindex [dict get $amp_b strips] 0] \
        [lindex [dict get $fix strips] 1]] $y_eat
    stack $x_ea $y_drains m1 m3
    stack $x_cmo $y_drains m1 m3
    gate_bar $amp_b top
    vga_cell_strap [vga_cell_strips [list $rep] 1] $y_vrep [list [lindex [dict get $amp_b gates] 0] $x_vrep]
    via via1 [lindex [dict get $amp_b gates] 0] $y_vrep
    vga_cell_strap [concat [vga_cell_strips [list $fix] 0] [vga_cell_strips [list $rep] 0]] $y_vss [expr {$width - 3.5}]
    vga_cell_vline m2 [expr {$width - 3.5}] 0.7 [expr {$y_vss + 0.2}] 0.6
    via via2 [expr {$width - 3.5}] 1.0
    set y_vfix [gate_bar $fix bot]
    vga_cell_stub vfix [lindex [dict get $fix gates] 0] $y_vfix m1
    vga_cell_stub cmo $x_cmo $y_drains m3
    vga_cell_stub vrep $x_vrep $y_vrep m2
    set y_vb2 [gate_bar $rep top]
    stack $x_vb $y_vb2 m1 m4
    stack $x_vb $y_vb m2 m4
    vga_cell_stub vb $x_vb $y_vb2 m4

    # PMOS well clear of the sense wells and the replica sink
    set well_y [expr {max([vga_cell_top [list $rep]] + 1.1, [lindex [dict get $sense_a bbox] 3] + 0.7 + 0.265 + 1.27 + 0.265 + 0.1)}]
    set y_p1 [expr {$well_y + 0.7}]

    # diode loads, ABBA with dummies, and the amplifier's PMOS beside them
    set loads [vga_cell_row [list {M3_D1 pfet_01v8_lvt 4 0.5 1} {M3A_1 pfet_01v8_lvt 4 0.5 4} \
        {M3B_1 pfet_01v8_lvt 4 0.5 4} {M3B_2 pfet_01v8_lvt 4 0.5 4} {M3A_2 pfet_01v8_lvt 4 0.5 4} \
        {M3_D2 pfet_01v8_lvt 4 0.5 1}] $xc $y_p1]
    lassign $loads ld1 la1 lb1 lb2 la2 ld2
    set mirror_a [mos M10A $pmos 4 1 1 [expr {$x_ea - 1.615}] $y_p1]
    set mirror_b [mos M10B $pmos 4 1 1 [expr {$x_cmo - 1.615}] $y_p1]
    set diode [mos M6 $pmos 3.2 0.5 4 [expr {[lindex [dict get $mirror_b bbox] 2] + 0.64}] $y_p1]
    set sd [dict get $la1 sd_bot]
    set y_vdd1 [expr {$sd + 0.5}]
    vga_cell_strap [concat [vga_cell_strips [list $la1 $lb1 $lb2 $la2 $mirror_a $mirror_b $diode] 0] \
        [vga_cell_strips [list $ld1 $ld2]]] $y_vdd1
    foreach x $vdd_inner { via via2 $x $y_vdd1 }
    vga_cell_strap [vga_cell_strips [list $la1 $la2] 1] [expr {$sd + 2.0}] $outn
    vga_cell_strap [vga_cell_strips [list $lb1 $lb2] 1] [expr {$sd + 3.5}] $outp
    via via2 $outn [expr {$sd + 2.0}]
    via via2 $outp [expr {$sd + 3.5}]
    set y [vga_cell_gate_line [list $la1 $la2] top $outn]
    via via2 $outn $y
    lappend outn_ys $y
    set y [vga_cell_gate_line [list $lb1 $lb2] bot $outp]
    via via2 $outp $y
    lappend outp_ys $y
    vga_cell_tie $ld1
    vga_cell_tie $ld2

    set y_pd [expr {$sd + 2.8}]
    stack $x_ea $y_pd m1 m3
    stack $x_cmo $y_pd m1 m3
    vga_cell_vline m3 $x_ea $y_drains $y_pd
    vga_cell_vline m3 $x_cmo $y_drains $y_pd
    set y [vga_cell_gate_line [list $mirror_a $mirror_b] top $x_ea]
    vga_cell_vline m2 $x_ea $y_pd $y
    set y_rep [expr {$sd + 2.0}]
    vga_cell_strap [vga_cell_strips [list $diode] 1] $y_rep $x_vrep
    via via2 $x_vrep $y_rep
    vga_cell_vline m3 $x_vrep $y_vrep $y_rep
    set y [vga_cell_gate_line [list $diode] top $x_vrep]
    vga_cell_vline m2 $x_vrep $y_rep $y

    # bleeds, 2x2 common centroid with dummies at the row ends
    # Halves of 16 and 14 fingers keep 15 drain strips a side, as the schematic's junctions have;
    # the two centroids then sit about 1.5 um apart in y.
    set bleed_a [vga_cell_row [list {M4_DA1 pfet_01v8_lvt 20 2 1} {M4A_1 pfet_01v8_lvt 20 2 16} \
        {M4B_1 pfet_01v8_lvt 20 2 14} {M4_DA2 pfet_01v8_lvt 20 2 1}] $xc [expr {[vga_cell_top $loads] + 1.2}]]
    set bleed_b [vga_cell_row [list {M4_DB1 pfet_01v8_lvt 20 2 1} {M4B_2 pfet_01v8_lvt 20 2 16} \
        {M4A_2 pfet_01v8_lvt 20 2 14} {M4_DB2 pfet_01v8_lvt 20 2 1}] $xc [expr {[vga_cell_top $bleed_a] + 1.2}]]
    lassign [vga_cell_cc_straps [list $bleed_a $bleed_b] 1.0 [concat $vdd_inner $vdd_outer] \
        $outn 10.0 $outp 19.0] - ys_n ys_p
    lappend outn_ys {*}$ys_n
    lappend outp_ys {*}$ys_p
    lassign [vga_cell_plate [lrange $bleed_a 1 2] [lrange $bleed_b 1 2]] - - y_cmi

    # well taps within 15 um of every PMOS, the upper one under the gate plate
    vga_cell_tap n 1.3 [expr {$width - 1.3}] [expr {[vga_cell_top $loads] + 0.6}]
    vga_cell_tap n 1.3 [expr {$width - 1.3}] $y_cmi
    vga_cell_stub cmi [expr {$xc - 14}] $y_cmi m1

    # n-well of the PMOS group, tapped to vdd under the rail
    set well_top [expr {[vga_cell_top $bleed_b] + 0.7}]
    set height [expr {$well_top + 1.0}]
    box [u 1.2] [u $well_y] [u [expr {$width - 1.2}]] [u $well_top]
    sky130::nwell_draw
    for {set x 4.0} {$x < $width - 3} {set x [expr {$x + 8.0}]} { stack $x $well_top li m3 }

    # output and supply trunks
    vga_cell_vline m3 $outn [tcl::mathfunc::min {*}$outn_ys] [tcl::mathfunc::max {*}$outn_ys]
    vga_cell_vline m3 $outp [tcl::mathfunc::min {*}$outp_ys] [tcl::mathfunc::max {*}$outp_ys]
    foreach x $vdd_inner { vga_cell_vline m3 $x $y_island_ring [expr {$height - 1.0}] }
    foreach x $vdd_outer { vga_cell_vline m3 $x [expr {[dict get [lindex $bleed_a 1] sd_bot] + 1.0}] [expr {$height - 1.0}] }

    # guard ring and rails
    box [u 0.4] [u 0.4] [u [expr {$width - 0.4}]] [u [expr {$height - 0.4}]]
    sky130::subconn_guard_draw
    for {set x 8.0} {$x < $width - 6} {set x [expr {$x + 8.0}]} { stack $x 0.4 li m3 }
    rect m3 0 0 $width 2.0
    rect m3 0 [expr {$height - 2.0}] $width $height
    pin vss m3 $xc 1.0
    pin vdd m3 $xc [expr {$height - 1.0}]
}

# vga_input helpers

proc vga_input_track {y x1 x2 {width 0.4}} {
    rect m2 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vga_input_trunk {x y1 y2 {width 0.6}} {
    rect m3 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc vga_input_stub {x y} {
    rect m4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# via1 on every other strip of a device at height y
proc vga_input_taps {dev parity y} {
    set xs {}
    set k 0
    foreach x [dict get $dev strips] {
        if {$k % 2 == $parity} { lappend xs $x; via via1 $x $y }
        incr k
    }
    return $xs
}

proc vga_input_strip {dev k} { lindex [dict get $dev strips] $k }
proc vga_input_gate {dev k} { lindex [dict get $dev gates] $k }
proc vga_input_x1 {dev} { lindex [dict get $dev bbox] 0 }
proc vga_input_x2 {dev} { lindex [dict get $dev bbox] 2 }

# gate bar stretched past the device's right side, with a via1 outside the strips
proc vga_input_gate_out {dev side} {
    set y [dict get $dev gate_$side]
    set g [dict get $dev gates]
    set half [expr {([dict get $dev l] - 0.04) / 2.0}]
    set x [expr {[vga_input_x2 $dev] + 0.3}]
    rect m1 [expr {[lindex $g 0] - $half}] [expr {$y - 0.115}] [expr {$x + 0.16}] [expr {$y + 0.115}]
    via via1 $x $y
    return [list $x $y]
}

# diode connection: drain strips of one parity joined to the top gate bar in metal 1
proc vga_input_diode {dev parity} {
    set top [gate_bar $dev top]
    set k 0
    foreach x [dict get $dev strips] {
        if {$k % 2 == $parity} {
            rect m1 [expr {$x - 0.115}] [expr {[dict get $dev sd_top] - 0.3}] [expr {$x + 0.115}] $top
        }
        incr k
    }
}

# single-finger dummy: gate, drain and source tied in metal 1 and dropped on a track at tie_y
proc vga_input_tie {dev tie_y} {
    set s [dict get $dev strips]
    rect m1 [expr {[lindex $s 0] - 0.115}] [expr {[dict get $dev sd_top] - 0.3}] \
        [expr {[lindex $s 1] + 0.115}] [expr {[dict get $dev gate_top] + 0.115}]
    vga_input_taps $dev 0 $tie_y
    vga_input_taps $dev 1 $tie_y
}

# a row of devices left to right with the generator spacing between them
proc vga_input_row {specs x y} {
    set devs {}
    foreach spec $specs {
        lassign $spec name type w l nf
        if {$nf == 0} {
            set dev [mos $name $type $w $l 1 $x $y]
        } else {
            set dev [mos $name $type $w $l $nf $x $y]
        }
        lappend devs $dev
        set x [expr {[vga_input_x2 $dev] + 0.6}]
    }
    return $devs
}

# deep n-well island around a list of pair halves, body ring tied to a track at tie_y
proc vga_input_island {names x y tie_y} {
    set devs {}
    set dx [expr {$x + 2.7}]
    foreach name $names {
        set dev [mos $name nfet_01v8_lvt 4.25 0.5 2 $dx [expr {$y + 2.7}]]
        lappend devs $dev
        set dx [expr {[vga_input_x2 $dev] + 0.6}]
    }
    set cx2 [expr {$dx - 0.6}]
    set cy2 [expr {$y + 2.7 + 5.13}]
    set dnw_x2 [expr {$cx2 + 2.7}]
    set dnw_y2 [expr {$cy2 + 2.7}]
    box [u $x] [u $y] [u $dnw_x2] [u $dnw_y2]
    sky130::deep_nwell_draw

    # body ring
    set rx1 [expr {$x + 2.0}]
    set rx2 [expr {$dnw_x2 - 2.0}]
    box [u $rx1] [u [expr {$y + 2.0}]] [u $rx2] [u [expr {$dnw_y2 - 2.0}]]
    sky130::subconn_guard_draw
    stack $rx1 $tie_y li m2
    stack $rx2 $tie_y li m2

    # n-well ring taps
    set ty [expr {$dnw_y2 + 0.03}]
    for {set tx [expr {$x + 1.0}]} {$tx < $dnw_x2 - 0.8} {set tx [expr {$tx + 2.0}]} {
        stack $tx $ty li m2
    }
    return [list $devs [list $x $y $dnw_x2 $dnw_y2]]
}

# horizontal tap strip in li, kind p or n
proc vga_input_tap {kind x1 x2 y} {
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect ${kind}sc [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect ${kind}sd [expr {$x1 - 0.1}] [expr {$y - 0.185}] [expr {$x2 + 0.1}] [expr {$y + 0.185}]
}

proc draw_vga_input {} {
    set W 86.0
    set H 97.0
    set nf nfet_01v8_lvt
    set pf pfet_01v8_lvt

    # outer substrate ring and rails
    box [u 1.0] [u 1.0] [u [expr {$W - 1.0}]] [u [expr {$H - 1.0}]]
    sky130::subconn_guard_draw
    rect m3 0 0 $W 2.0
    rect m3 0 [expr {$H - 2.0}] $W $H
    for {set x 3.0} {$x < $W - 2.0} {set x [expr {$x + 4.0}]} { stack $x 1.0 li m3 }
    pin vss m3 [expr {$W / 2.0}] 1.0
    pin vdd m3 [expr {$W / 2.0}] [expr {$H - 1.0}]

    # trunk positions
    set x_outn 12.4
    set x_ta 14.4
    set x_tb 28.48
    set x_outp 30.48
    set x_vdd {21.44 45.0 80.0}
    set x_vss {9.0 48.9 76.0}
    set x_ea 55.4
    set x_cmo 60.6
    set x_cmi 70.0

    # tails, ABBA with dummies
    set y1 3.0
    lassign [vga_input_row [list \
        [list DT1 $nf 10 1 0] [list M2A_1 $nf 10 1 14] [list M2B_1 $nf 10 1 14] \
        [list M2B_2 $nf 10 1 14] [list M2A_2 $nf 10 1 14] [list DT2 $nf 10 1 0]] 3.0 $y1] \
        dl a1 b1 b2 a2 dr
    set n1_vss [expr {$y1 + 1.4}]
    set n1_ta [expr {$y1 + 4.0}]
    set n1_tb [expr {$y1 + 6.0}]
    foreach d [list $dl $dr] { vga_input_tie $d $n1_vss }
    foreach d [list $a1 $b1 $b2 $a2] { vga_input_taps $d 0 $n1_vss }
    foreach d [list $a1 $a2] { vga_input_taps $d 1 $n1_ta }
    foreach d [list $b1 $b2] { vga_input_taps $d 1 $n1_tb }
    vga_input_track $n1_vss 3.0 [vga_input_x2 $dr] 0.8
    vga_input_track $n1_ta [vga_input_x1 $a1] [vga_input_x2 $a2] 0.6
    vga_input_track $n1_tb [vga_input_x1 $a1] [vga_input_x2 $a2] 0.6
    set g_va [dict get $a1 gate_bot]
    rect m1 [expr {[vga_input_gate $a1 0] - 0.48}] [expr {$g_va - 0.115}] \
        [expr {[vga_input_gate $a2 end] + 0.48}] [expr {$g_va + 0.115}]
    set x_va [vga_input_gate $b1 6]
    stack $x_va $g_va m1 m4
    vga_input_stub $x_va $g_va
    pin va m4 $x_va 0.3

    # sinks ABBA and the replica sink, with dummies
    set y2 [expr {$y1 + 10.88 + 1.2}]
    lassign [vga_input_row [list \
        [list DS1 $nf 10 1 0] [list M7 $nf 10 1 8] [list M5A_1 $nf 8 1 11] [list M5B_1 $nf 8 1 11] \
        [list M5B_2 $nf 8 1 11] [list M5A_2 $nf 8 1 11] [list DS2 $nf 8 1 0]] 3.0 $y2] \
        dl m7 a1 b1 b2 a2 dr
    set n2_vss [expr {$y2 + 1.4}]
    set n2_outn [expr {$y2 + 3.0}]
    set n2_outp [expr {$y2 + 4.2}]
    set n2_vrep [expr {$y2 + 7.0}]
    foreach d [list $dl $dr] { vga_input_tie $d $n2_vss }
    foreach d [list $m7 $a1 $b1 $b2 $a2] { vga_input_taps $d 0 $n2_vss }
    foreach d [list $a1 $a2] { vga_input_taps $d 1 $n2_outn }
    foreach d [list $b1 $b2] { vga_input_taps $d 1 $n2_outp }
    vga_input_taps $m7 1 $n2_vrep
    vga_input_track $n2_vss 3.0 [vga_input_x2 $dr] 0.8
    vga_input_track $n2_outn $x_outn [vga_input_x2 $a2] 0.6
    vga_input_track $n2_outp $x_outn [vga_input_x2 $a2] 0.6
    set g_vb [dict get $a1 gate_bot]
    rect m1 [expr {[vga_input_gate $m7 0] - 0.48}] [expr {$g_vb - 0.115}] \
        [expr {[vga_input_gate $a2 end] + 0.48}] [expr {$g_vb + 0.115}]
    set x_vb [vga_input_gate $b1 4]
    stack $x_vb $g_vb m1 m4
    vga_input_stub $x_vb $g_vb
    pin vb m4 $x_vb 0.3
    set n2_top [expr {$y2 + 10.88}]

    # substrate taps between the nmos rows, for latch-up distance
    vga_input_tap p 2.5 [expr {$W - 2.5}] [expr {$y2 - 0.6}]
    vga_input_tap p 2.5 [expr {$W - 2.5}] [expr {$n2_top + 0.84}]

    # input pair, ABBA in deep n-well islands A, B B, A
    set yi [expr {$n2_top + 2.4}]
    set n3_ta [expr {$yi + 3.6}]
    set n3_outn [expr {$yi + 4.4}]
    set n3_outp [expr {$yi + 5.2}]
    set n3_tb [expr {$yi + 6.8}]
    lassign [vga_input_island {M1A_1} 3.0 $yi $n3_ta] isl_a1 box_a1
    set xb [expr {[lindex $box_a1 2] + 6.3}]
    lassign [vga_input_island {M1B_1 M1B_2} $xb $yi $n3_tb] isl_b box_b
    set xa [expr {[lindex $box_b 2] + 6.3}]
    lassign [vga_input_island {M1A_2} $xa $yi $n3_ta] isl_a2 box_a2
    set pair_a [concat $isl_a1 $isl_a2]
    foreach d $pair_a { vga_input_taps $d 0 $n3_ta; vga_input_taps $d 1 $n3_outn }
    foreach d $isl_b { vga_input_taps $d 0 $n3_tb; vga_input_taps $d 1 $n3_outp }
    set pair_x1 [vga_input_x1 [lindex $isl_a1 0]]
    set pair_x2 [vga_input_x2 [lindex $isl_a2 0]]
    vga_input_track $n3_outn $pair_x1 $pair_x2
    vga_input_track $n3_outp $pair_x1 $pair_x2
    set dnw_top [expr {[lindex $box_a1 3] + 0.03}]
    vga_input_track $dnw_top 3.0 [lindex $box_a2 2]

    # inputs out to the left edge, A gates on the top bars and B gates on the bottom bars
    foreach d $pair_a { lassign [vga_input_gate_out $d top] gx g_inp }
    foreach d $isl_b { lassign [vga_input_gate_out $d bot] gx g_inn }
    vga_input_track $g_inp 0 [expr {$pair_x2 + 0.5}]
    vga_input_track $g_inn 0 [expr {[vga_input_x2 [lindex $isl_b 1]] + 0.5}]
    foreach net {inp inn} y [list $g_inp $g_inn] {
        rect m3 0 [expr {$y - 0.2}] 1.2 [expr {$y + 0.2}]
        via via2 0.6 $y
        pin $net m3 0.3 $y
    }

    # degeneration resistor and shunt between the tails
    set xr [expr {[lindex $box_a2 2] + 0.4 + 1.5}]
    box [u $xr] [u [expr {$yi + 1.72}]] [u $xr] [u [expr {$yi + 1.72}]]
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 RS l 2.8 guard 0
    place RS $xr [expr {$yi + 1.72}]
    select clear
    via via1 [expr {$xr + 0.705}] $n3_ta
    via via1 [expr {$xr + 0.705}] $n3_tb
    set ysm [expr {$yi + 1.5}]
    set msh [mos MSH $nf 6 0.5 8 [expr {$xr + 2.6}] $ysm]
    vga_input_taps $msh 0 $n3_ta
    vga_input_taps $msh 1 $n3_tb
    vga_input_track $n3_ta [expr {[lindex $box_a1 0] + 2.0}] [expr {[vga_input_x2 $msh] + 0.05}]
    vga_input_track $n3_tb [expr {[lindex $box_b 0] + 2.0}] [expr {[vga_input_x2 $msh] + 0.05}]
    set g_vsh [dict get $msh gate_bot]
    set x_vsh [expr {[vga_input_x1 $msh] - 0.4}]
    rect m1 [expr {$x_vsh - 0.16}] [expr {$g_vsh - 0.115}] [expr {[vga_input_gate $msh end] + 0.23}] [expr {$g_vsh + 0.115}]
    stack $x_vsh $g_vsh m1 m4
    vga_input_stub $x_vsh $g_vsh
    pin vsh m4 $x_vsh 0.3

    # tail to pair links
    vga_input_trunk $x_ta $n1_ta $n3_ta
    via via2 $x_ta $n1_ta
    via via2 $x_ta $n3_ta
    vga_input_trunk $x_tb $n1_tb $n3_tb
    via via2 $x_tb $n1_tb
    via via2 $x_tb $n3_tb

    # error amplifier tail and pair
    set x11 [expr {[lindex $x_vss 1] + 2.7}]
    lassign [vga_input_row [list [list M11 $nf 6.4 1 2]] $x11 $ysm] m11
    lassign [vga_input_row [list [list M9A $nf 4 1 1] [list M9B $nf 4 1 1]] [expr {$x_ea + 0.8}] $ysm] m9a m9b
    set r_vss [expr {$yi + 2.6}]
    set r_eat [expr {$yi + 3.6}]
    set r_ea [expr {$yi + 4.6}]
    set r_cmo [expr {$yi + 5.4}]
    vga_input_taps $m11 0 $r_vss
    vga_input_taps $m11 1 $r_eat
    via via1 [vga_input_strip $m9a 1] $r_eat
    via via1 [vga_input_strip $m9b 0] $r_eat
    vga_input_track $r_eat [expr {[vga_input_strip $m11 1] - 0.2}] [expr {[vga_input_strip $m9b 0] + 0.2}]
    via via1 [vga_input_strip $m9a 0] $r_ea
    vga_input_track $r_ea [expr {$x_ea - 0.3}] [expr {[vga_input_strip $m9a 0] + 0.2}]
    via via1 [vga_input_strip $m9b 1] $r_cmo
    vga_input_track $r_cmo [expr {[vga_input_strip $m9b 1] - 0.2}] [expr {$x_cmo + 0.3}]
    set g_vfix [dict get $m11 gate_bot]
    gate_bar $m11 bot
    set x_vfix [vga_input_gate $m11 0]
    stack $x_vfix $g_vfix m1 m4
    vga_input_stub $x_vfix $g_vfix
    pin vfix m4 $x_vfix 0.3

    # replica level into the error pair, through the same stub as the replica sink
    set x_vrep [vga_input_gate $m9b 0]
    set g_vrep [dict get $m9b gate_bot]
    stack $x_vrep $g_vrep m1 m4
    vga_input_track $n2_vrep [expr {[vga_input_strip $m7 1] - 0.2}] [expr {$x_vrep + 0.3}] 0.6
    stack $x_vrep $n2_vrep m2 m4
    vga_input_stub $x_vrep $g_vrep
    pin vrep m4 $x_vrep 0.3

    # sense devices, each in its own n-well on its output
    set y8 [expr {$yi + 2.42}]
    set m8a [mos M8A $pf 1 4 1 [expr {[vga_input_x2 $m9b] + 2.0}] $y8]
    set m8b [mos M8B $pf 1 4 1 [expr {[vga_input_x2 $m8a] + 3.3}] $y8]
    set mid [expr {$y8 + 1.0}]
    foreach d [list $m8a $m8b] {
        lassign [dict get $d bbox] bx1 by1 bx2 by2
        box [u [expr {$bx1 - 0.6}]] [u [expr {$by1 - 0.6}]] [u [expr {$bx2 + 0.6}]] [u [expr {$by2 + 0.6}]]
        sky130::nwell_draw
        via via1 [dict get $d cx] $r_vss
    }
    set xl [expr {[vga_input_x1 $m8a] - 0.6}]
    stack $xl $mid li m1
    rect m1 [expr {$xl - 0.15}] [expr {$mid - 0.15}] [expr {[vga_input_strip $m8a 0] + 0.115}] [expr {$mid + 0.15}]
    set xr8 [expr {[vga_input_x2 $m8b] + 0.6}]
    stack $xr8 $mid li m1
    rect m1 [expr {[vga_input_strip $m8b 1] - 0.115}] [expr {$mid - 0.15}] [expr {$xr8 + 0.15}] [expr {$mid + 0.15}]
    set xs1 [vga_input_strip $m8a 1]
    set xs2 [vga_input_strip $m8b 0]
    set xbr [expr {($xs1 + $xs2) / 2.0}]
    rect m1 [expr {$xs1 - 0.115}] [expr {$mid - 0.15}] [expr {$xs2 + 0.115}] [expr {$mid + 0.15}]
    set g_sense [dict get $m9a gate_top]
    rect m1 [expr {$xbr - 0.15}] $mid [expr {$xbr + 0.15}] [expr {$g_sense + 0.15}]
    via via1 $xbr $g_sense
    via via1 [vga_input_gate $m9a 0] $g_sense
    vga_input_track $g_sense [expr {[vga_input_gate $m9a 0] - 0.2}] [expr {$xbr + 0.2}]
    vga_input_track $r_vss [expr {[lindex $x_vss 1] - 0.5}] [expr {[dict get $m8b cx] + 0.2}]
    set x8p [vga_input_strip $m8a 0]
    set x8n [vga_input_strip $m8b 1]
    via via1 $x8p $mid
    via via2 $x8p $mid
    via via1 $x8n $mid
    via via2 $x8n $mid

    # ground returns
    foreach x $x_vss { vga_input_trunk $x 0 $n2_vss 1.0; via via2 $x $n1_vss; via via2 $x $n2_vss }
    vga_input_trunk [lindex $x_vss 1] 0 $r_vss 1.0
    via via2 [lindex $x_vss 1] $r_vss

    # pmos rows in one n-well
    set nw_y1 [expr {[lindex $box_a1 3] + 4.5 + 0.35}]
    set yp1 [expr {$nw_y1 + 0.9}]

    # loads ABBA, replica load and error mirror
    lassign [vga_input_row [list \
        [list DL1 $pf 4 0.5 0] [list M3A_1 $pf 4 0.5 4] [list M3B_1 $pf 4 0.5 4] \
        [list M3B_2 $pf 4 0.5 4] [list M3A_2 $pf 4 0.5 4] [list DL2 $pf 4 0.5 0]] 3.8 $yp1] \
        dl a1 b1 b2 a2 dr
    lassign [vga_input_row [list [list M10A $pf 4 1 1] [list M10B $pf 4 1 1] [list M6 $pf 3.2 0.5 4]] \
        [expr {$x_ea - 1.6}] $yp1] m10a m10b m6
    set p1_vdd [expr {$yp1 + 1.0}]
    set p1_outn [expr {$yp1 + 1.8}]
    set p1_outp [expr {$yp1 + 2.6}]
    set p1_loc [expr {$yp1 + 3.4}]
    set p1_cmo [expr {$yp1 + 4.1}]
    foreach d [list $dl $dr] { vga_input_tie $d $p1_vdd }
    foreach d [list $a1 $b1 $b2 $a2 $m6] { vga_input_taps $d 0 $p1_vdd; vga_input_diode $d 1 }
    foreach d [list $a1 $a2] { vga_input_taps $d 1 $p1_outn }
    foreach d [list $b1 $b2] { vga_input_taps $d 1 $p1_outp }
    vga_input_track $p1_vdd 3.8 [expr {[lindex $x_vdd 2] + 0.5}] 0.6
    vga_input_track $p1_outn [vga_input_x1 $a1] $W
    vga_input_track $p1_outp [vga_input_x1 $a1] $W
    foreach net {outp outn} y [list $p1_outp $p1_outn] {
        rect m3 [expr {$W - 1.2}] [expr {$y - 0.2}] $W [expr {$y + 0.2}]
        via via2 [expr {$W - 0.6}] $y
        pin $net m3 [expr {$W - 0.3}] $y
    }
    vga_input_taps $m6 1 $p1_loc
    vga_input_track $p1_loc [expr {$x_vrep - 0.3}] [expr {[vga_input_strip $m6 3] + 0.2}]
    foreach d [list $m10a $m10b] { vga_input_taps $d 0 $p1_vdd }
    set top [gate_bar $m10a top]
    rect m1 [expr {[vga_input_gate $m10a 0] - 0.48}] [expr {$top - 0.115}] [expr {[vga_input_gate $m10b 0] + 0.48}] [expr {$top + 0.115}]
    set xe [vga_input_strip $m10a 1]
    rect m1 [expr {$xe - 0.115}] [expr {[dict get $m10a sd_top] - 0.3}] [expr {$xe + 0.115}] $top
    via via1 $xe $p1_loc
    vga_input_track $p1_loc [expr {$x_ea - 0.3}] [expr {$xe + 0.2}]
    via via1 [vga_input_strip $m10b 1] $p1_cmo
    vga_input_track $p1_cmo [expr {[vga_input_strip $m10b 1] - 0.2}] [expr {$x_cmo + 0.3}]

    # links from the error amplifier and sense devices up to the pmos row
    vga_input_trunk $x_ea $r_ea $p1_loc
    via via2 $x_ea $r_ea
    via via2 $x_ea $p1_loc
    vga_input_trunk $x_vrep $g_vrep $p1_loc
    via via2 $x_vrep $p1_loc
    vga_input_trunk $x_cmo $r_cmo $p1_cmo
    via via2 $x_cmo $r_cmo
    via via3 $x_cmo $r_cmo
    via via2 $x_cmo $p1_cmo
    vga_input_stub $x_cmo $r_cmo
    pin cmo m4 $x_cmo 0.3
    vga_input_trunk $x8p $mid $p1_outp
    via via2 $x8p $p1_outp
    vga_input_trunk $x8n $mid $p1_outn
    via via2 $x8n $p1_outn

    # bleeds, common centroid over two rows
    set yp2 [expr {$yp1 + 5.0 + 1.0}]
    set yp3 [expr {$yp2 + 21.0 + 1.0}]
    set bleeds {}
    foreach y [list $yp2 $yp3] order {{A_1 B_1} {B_2 A_2}} {
        lassign [vga_input_row [list \
            [list DB[llength $bleeds] $pf 20 2 0] [list M4[lindex $order 0] $pf 20 2 15] \
            [list M4[lindex $order 1] $pf 20 2 15] [list DB[expr {[llength $bleeds] + 1}] $pf 20 2 0]] 3.8 $y] \
            dl d1 d2 dr
        lappend bleeds $d1 $d2
        set p_vdd [expr {$y + 2.0}]
        set p_outn [expr {$y + 4.0}]
        set p_outp [expr {$y + 5.0}]
        foreach d [list $dl $dr] { vga_input_tie $d $p_vdd }
        foreach d [list $d1 $d2] { vga_input_taps $d 0 $p_vdd }
        foreach d [list $d1 $d2] name $order {
            if {[string index $name 0] eq "A"} { vga_input_taps $d 1 $p_outn } else { vga_input_taps $d 1 $p_outp }
        }
        vga_input_track $p_vdd 3.8 [vga_input_x2 $dr] 1.0
        vga_input_track $p_outn [vga_input_x1 $d1] [vga_input_x2 $d2] 0.6
        vga_input_track $p_outp [vga_input_x1 $d1] [vga_input_x2 $d2] 0.6
        foreach x $x_vdd { via via2 $x $p_vdd }
        via via2 $x_outn $p_outn
        via via2 $x_outp $p_outp
        set last_outn $p_outn
        set last_outp $p_outp
    }
    # n-well taps between the pmos rows, for latch-up distance
    vga_input_tap n 3.3 [expr {$W - 3.3}] [expr {$yp2 - 0.5}]
    vga_input_tap n 3.3 [expr {$W - 3.3}] [expr {$yp3 - 0.5}]

    set d1 [lindex $bleeds 0]
    set d2 [lindex $bleeds 1]
    set bus1 [expr {[dict get $d1 gate_top] - 0.115}]
    set bus2 [expr {$yp3 + 0.18 + 0.115}]
    rect m1 [expr {[vga_input_gate $d1 0] - 0.98}] $bus1 [expr {[vga_input_gate $d2 end] + 0.98}] $bus2
    set g_cmi [expr {($bus1 + $bus2) / 2.0}]
    stack $x_cmi $g_cmi m1 m4
    vga_input_stub $x_cmi $g_cmi
    pin cmi m4 $x_cmi 0.3

    # output trunks through every row
    vga_input_trunk $x_outn $n2_outn $last_outn
    vga_input_trunk $x_outp $n2_outp $last_outp
    foreach y [list $n2_outn $n3_outn $p1_outn] { via via2 $x_outn $y }
    foreach y [list $n2_outp $n3_outp $p1_outp] { via via2 $x_outp $y }

    # n-well ring to the rail, supply trunks down to the rows and the island rings
    set nw_y2 [expr {$yp3 + 21.0 + 0.9}]
    box [u 2.8] [u $nw_y1] [u [expr {$W - 2.8}]] [u $nw_y2]
    sky130::nwell_draw
    rect m3 2.8 [expr {$nw_y2 - 0.3}] [expr {$W - 2.8}] [expr {$H - 2.0}]
    for {set x 4.0} {$x < $W - 3.0} {set x [expr {$x + 4.0}]} { stack $x $nw_y2 li m3 }
    foreach x $x_vdd { vga_input_trunk $x $p1_vdd [expr {$H - 2.0}] 1.0; via via2 $x $p1_vdd }
    vga_input_trunk [lindex $x_vdd 0] $dnw_top $p1_vdd 1.0
    via via2 [lindex $x_vdd 0] $dnw_top
}

# core

# bounding box and label points of a drawn cell, in its own coordinates
proc cell_info {cell labels} {
    load $cell
    select top cell
    set info [dict create bbox [lmap v [box values] {magic::i2u $v}]]
    foreach name $labels {
        findlabel $name
        set b [box values]
        dict set info $name [list [magic::i2u [lindex $b 0]] [magic::i2u [lindex $b 1]]]
    }
    return $info
}

# instance with its own origin at x y
proc put {cell name x y} {
    box [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
    identify $name
    select clear
}

proc at {info name x y} {
    set p [dict get $info $name]
    list [expr {$x + [lindex $p 0]}] [expr {$y + [lindex $p 1]}]
}

# metal-3 runs at the two ends, metal-4 between, for a differential pair leaving one cell for the next
proc hop {from to xmid net} {
    lassign $from x1 y1
    lassign $to x2 y2
    rect m3 $x1 [expr {$y1 - 0.15}] $xmid [expr {$y1 + 0.15}]
    rect m3 $xmid [expr {$y2 - 0.15}] $x2 [expr {$y2 + 0.15}]
    if {abs($y1 - $y2) > 0.01} {
        stack $xmid $y1 m3 m4
        stack $xmid $y2 m3 m4
        rect m4 [expr {$xmid - 0.3}] [expr {min($y1, $y2)}] [expr {$xmid + 0.3}] [expr {max($y1, $y2)}]
    }
    set xl [expr {($xmid + $x2) / 2.0}]
    box [u $xl] [u $y2] [u $xl] [u $y2]
    label $net c m3
}

# a metal-4 stub of a cell down (or up) to a metal-3 line at height y
proc drop {point y} {
    lassign $point x y0
    rect m4 [expr {$x - 0.3}] [expr {min($y, $y0)}] [expr {$x + 0.3}] [expr {max($y, $y0)}]
    stack $x $y m3 m4
}

proc draw_vga_core {} {
    set gain {vdd vss inp inn outp outn va vb vfix cmo cmi vrep}
    set cells [dict create \
        vga_input [cell_info vga_input [concat $gain vsh]] \
        vga_cell [cell_info vga_cell $gain] \
        ac_couple [cell_info ac_couple {vss inp inn outp outn vb}] \
        gain_ctrl [cell_info gain_ctrl {vdd vss vctl ibias vfix vcref vsh va vb va2 vb2 va3 vb3 va4 vb4}]]
    load vga_core

    # the gain cells and couplings in signal order, 8 um channels between them
    set row {x1 vga_input x2 vga_cell xk1 ac_couple x3 vga_cell x4 vga_cell xk2 ac_couple}
    set x 0.0
    set origin [dict create]
    set top 0.0
    foreach {name cell} $row {
        set info [dict get $cells $cell]
        lassign [dict get $info bbox] bx1 by1 bx2 by2
        set x [expr {$x - $bx1}]
        put $cell $name $x 0.0
        dict set origin $name $x
        set top [expr {max($top, $by2)}]
        set x [expr {$x + $bx2 + 8.0}]
    }
    set width [expr {$x - 8.0}]
    proc pt {name port} {
        upvar cells cells origin origin row row
        set cell [dict get $row $name]
        at [dict get $cells $cell] $port [dict get $origin $name] 0.0
    }

    # signal path, each hop labelled with the schematic's net
    set pairs {x1 x2 o1 x2 xk1 o2 xk1 x3 i3 x3 x4 o3 x4 xk2 o4}
    foreach {a b net} $pairs {
        set xa [lindex [pt $a outp] 0]
        set xb [lindex [pt $b inp] 0]
        lassign [pt $a outp] - p1
        lassign [pt $a outn] - n1
        lassign [pt $b inp] - p2
        lassign [pt $b inn] - n2
        # the jog whose metal-3 runs stay further apart
        if {abs($p2 - $n1) >= abs($p1 - $n2)} {
            set xp [expr {$xa + 2.5}]; set xn [expr {$xb - 2.5}]
        } else {
            set xp [expr {$xb - 2.5}]; set xn [expr {$xa + 2.5}]
        }
        hop [pt $a outp] [pt $b inp] $xp ${net}p
        hop [pt $a outn] [pt $b inn] $xn ${net}n
    }

    # common-mode loops closed at each cell
    foreach name {x1 x2 x3 x4} k {1 2 3 4} {
        set a [pt $name cmo]
        set b [pt $name cmi]
        drop $a -2.2
        drop $b -2.2
        rect m3 [lindex $a 0] -2.6 [lindex $b 0] -1.8
        set xl [expr {([lindex $a 0] + [lindex $b 0]) / 2.0}]
        box [u $xl] [u -2.2] [u $xl] [u -2.2]
        label cm$k c m3
    }

    # replica of cell 2 biases the first coupling
    set a [pt x2 vrep]
    set b [pt xk1 vb]
    drop $a -2.9
    drop $b -2.9
    rect m3 [lindex $a 0] -3.3 [lindex $b 0] -2.5

    # gain control under the bias lines, each cell's ia and ib from its own slice
    set gc [dict get $cells gain_ctrl]
    lassign [dict get $gc bbox] gx1 gy1 gx2 gy2
    set gy [expr {-22.0 - $gy2}]
    set gx [expr {-$gx1}]
    put gain_ctrl xgc $gx $gy

    # Bias lines in metal 3, each as long as its ends need. Nets whose ends lie apart share a
    # height, and metal-4 drops from the cells above and from gain_ctrl below land on them.
    set lines {va -4 va3 -4 vb -6 vb3 -6 va2 -8 va4 -8 vb2 -10 vb4 -10 vfix -12 vsh -14 vctl -16 vcm -18}
    set ends [dict create]
    foreach name {x1 x2 x3 x4} suffix {"" 2 3 4} {
        dict lappend ends va$suffix [list [pt $name va] down]
        dict lappend ends vb$suffix [list [pt $name vb] down]
        dict lappend ends vfix [list [pt $name vfix] down]
    }
    dict lappend ends vsh [list [pt x1 vsh] down]
    dict lappend ends vcm [list [pt xk2 vb] down]
    foreach net {va vb va2 vb2 va3 vb3 va4 vb4 vfix vsh vctl} {
        dict lappend ends $net [list [at $gc $net $gx $gy] up]
    }
    set spans {}
    set risers {}
    foreach {net y} $lines {
        set xs {}
        foreach end [dict get $ends $net] {
            lassign $end point way
            drop $point $y
            lassign $point x y0
            lappend xs $x
            lappend risers [list $net $x [expr {min($y, $y0)}] [expr {max($y, $y0)}]]
        }
        if {$net in {vctl vcm}} { lappend xs -12.0 }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
        foreach span $spans {
            lassign $span other y_other a b
            if {$y == $y_other && $x1 < $b + 1.0 && $a < $x2 + 1.0} { error "vga_core: lines $net and $other overlap" }
        }
        lappend spans [list $net $y $x1 $x2]
        rect m3 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
        if {$net in {vctl vcm}} {
            pin $net m3 -11 $y
        } else {
            box [u [expr {$x1 + 0.4}]] [u $y] [u [expr {$x1 + 0.4}]] [u $y]
            label $net c m3
        }
    }
    foreach net {ibias vcref} {
        lassign [at $gc $net $gx $gy] ix iy
        rect m4 [expr {$ix - 0.3}] $iy [expr {$ix + 0.3}] -20.0
        pin $net m4 $ix -20.5
        lappend risers [list $net $ix $iy -20.0]
    }

    # metal-4 drops of different nets must not meet
    foreach a $risers {
        foreach b $risers {
            lassign $a na xa a1 a2
            lassign $b nb xb b1 b2
            if {$na < $nb && abs($xa - $xb) < 1.0 && $a1 < $b2 + 0.5 && $b1 < $a2 + 0.5} {
                error "vga_core: drops of $na at $xa and $nb at $xb meet"
            }
        }
    }

    # supplies: row vss rails joined, vdd rails up to a metal-4 line above the row
    rect m3 -12 0 [expr {$width + 12}] 2.0
    pin vss m3 -11 1.0
    set vddy [expr {$top + 4.0}]
    rect m4 -12 $vddy [expr {$width + 12}] [expr {$vddy + 2.0}]
    pin vdd m4 -11 [expr {$vddy + 1.0}]
    foreach name {x1 x2 x3 x4} {
        lassign [pt $name vdd] - vy
        lassign [dict get $cells [dict get $row $name] bbox] bx1 - bx2
        foreach f {0.2 0.5 0.8} {
            set vx [expr {[dict get $origin $name] + $bx1 + $f * ($bx2 - $bx1)}]
            stack $vx $vy m3 m4
            rect m4 [expr {$vx - 1.0}] $vy [expr {$vx + 1.0}] [expr {$vddy + 1.0}]
        }
    }
    lassign [at $gc vdd $gx $gy] vx vy
    lassign [at $gc vss $gx $gy] sx sy
    stack -8 $vy m3 m4
    rect m3 -8 [expr {$vy - 0.5}] $vx [expr {$vy + 0.5}]
    rect m4 -9 $vy -7 [expr {$vddy + 1.0}]
    rect m3 -5 [expr {$sy - 0.5}] $sx [expr {$sy + 0.5}]
    stack -4 $sy m3 m4
    stack -4 1.0 m3 m4
    rect m4 -5 $sy -3 1.0

    # ports
    foreach port {inp inn} {
        lassign [pt x1 $port] px py
        rect m3 -12 [expr {$py - 0.3}] $px [expr {$py + 0.3}]
        pin $port m3 -11.5 $py
    }
    foreach port {outp outn} {
        lassign [pt xk2 $port] px py
        rect m3 $px [expr {$py - 0.3}] [expr {$width + 12}] [expr {$py + 0.3}]
        pin $port m3 [expr {$width + 11.5}] $py
    }
}

# Each cell is saved as .mag for its own checks. The core's GDS is written once, as a second
# gds write in one session leaves the resistor markers (rpm) out.
cd $env(LAYOUT_DIR)
foreach cell {ac_couple gain_ctrl vga_cell vga_input vga_core} {
    if {[info exists env(LAYOUT_CELLS)] && [lsearch $env(LAYOUT_CELLS) $cell] < 0} { continue }
    load $cell
    draw_$cell
    select top cell
    save $cell
}
writeall force
if {![info exists env(LAYOUT_CELLS)] || [lsearch $env(LAYOUT_CELLS) vga_core] >= 0} {
    load vga_core
    gds write vga_core.gds
}
quit -noprompt

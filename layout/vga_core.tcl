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

    # dummies shorted end to end beside the array
    foreach k {0 13} dir {-1 1} {
        set x [lindex $strips $k]
        set xo [expr {$x + $dir * 0.6}]
        rect m1 [expr {min($x, $xo) - 0.125}] [expr {$yb - 0.5}] [expr {max($x, $xo) + 0.125}] [expr {$yb + 0.5}]
        rect m1 [expr {min($x, $xo) - 0.125}] [expr {$yt - 0.5}] [expr {max($x, $xo) + 0.125}] [expr {$yt + 0.5}]
        rect m1 [expr {$xo - 0.15}] [expr {$yb - 0.5}] [expr {$xo + 0.15}] [expr {$yt + 0.5}]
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

proc draw_gain_ctrl {} {
}

proc draw_vga_cell {} {
}

proc draw_vga_input {} {
}

# core

proc draw_vga_core {} {
}

# each leaf cell is written on its own as well, for its own LVS while drawing
cd $env(LAYOUT_DIR)
foreach cell {ac_couple gain_ctrl vga_cell vga_input vga_core} {
    if {[info exists env(LAYOUT_CELLS)] && [lsearch $env(LAYOUT_CELLS) $cell] < 0} { continue }
    load $cell
    draw_$cell
    select top cell
    save $cell
    gds write $cell.gds
}
quit -noprompt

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
    rect m3 $x1 [expr {$y1 - 0.3}] $xmid [expr {$y1 + 0.3}]
    rect m3 $xmid [expr {$y2 - 0.3}] $x2 [expr {$y2 + 0.3}]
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
        vga_input [cell_info vga_input [concat $gain vctl]] \
        vga_cell [cell_info vga_cell $gain] \
        ac_couple [cell_info ac_couple {vss inp inn outp outn vb}] \
        gain_ctrl [cell_info gain_ctrl {vdd vss vctl ibias va vb vfix}]]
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

    # bias lines under the row
    set lines {va -4 vb -6 vfix -8 vctl -10 vcm -12}
    foreach {net y} $lines {
        rect m3 -12 [expr {$y - 0.4}] [expr {$width + 12}] [expr {$y + 0.4}]
        if {$net in {vctl vcm}} {
            pin $net m3 -11 $y
        } else {
            box [u -11] [u $y] [u -11] [u $y]
            label $net c m3
        }
    }
    foreach name {x1 x2 x3 x4} k {1 2 3 4} {
        foreach net {va vb vfix} { drop [pt $name $net] [dict get $lines $net] }
        # common-mode loop closed at the cell
        set a [pt $name cmo]
        set b [pt $name cmi]
        drop $a -2.2
        drop $b -2.2
        rect m3 [lindex $a 0] -2.6 [lindex $b 0] -1.8
        set xl [expr {([lindex $a 0] + [lindex $b 0]) / 2.0}]
        box [u $xl] [u -2.2] [u $xl] [u -2.2]
        label cm$k c m3
    }
    drop [pt x1 vctl] -10

    # replica of cell 2 biases the first coupling, vcm the last
    set a [pt x2 vrep]
    set b [pt xk1 vb]
    drop $a -2.9
    drop $b -2.9
    rect m3 [lindex $a 0] -3.3 [lindex $b 0] -2.5
    drop [pt xk2 vb] -12

    # gain control under the bias lines
    set gc [dict get $cells gain_ctrl]
    lassign [dict get $gc bbox] gx1 gy1 gx2 gy2
    set gy [expr {-16.0 - $gy2}]
    set gx [expr {-$gx1}]
    put gain_ctrl xgc $gx $gy
    foreach net {va vb vfix vctl} { drop [at $gc $net $gx $gy] [dict get $lines $net] }
    lassign [at $gc ibias $gx $gy] ix iy
    rect m4 [expr {$ix - 0.3}] $iy [expr {$ix + 0.3}] -14.0
    pin ibias m4 $ix -14.5

    # supplies: row vss rails joined, vdd rails up to a metal-4 line above the row
    rect m3 -12 0 [expr {$width + 12}] 2.0
    pin vss m3 -11 1.0
    set vddy [expr {$top + 4.0}]
    rect m4 -12 $vddy [expr {$width + 12}] [expr {$vddy + 2.0}]
    pin vdd m4 -11 [expr {$vddy + 1.0}]
    foreach name {x1 x2 x3 x4} {
        lassign [pt $name vdd] vx vy
        foreach dx {-20 0 20} {
            stack [expr {$vx + $dx}] $vy m3 m4
            rect m4 [expr {$vx + $dx - 1.0}] $vy [expr {$vx + $dx + 1.0}] [expr {$vddy + 1.0}]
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

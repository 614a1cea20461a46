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
    # a lone mcon pad is under the metal 1 minimum area
    if {$b eq "m1"} { rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] }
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
set out $env(LAYOUT_DIR)
foreach cell {ac_couple gain_ctrl vga_cell vga_input vga_core} {
    if {[info exists env(LAYOUT_CELLS)] && [lsearch $env(LAYOUT_CELLS) $cell] < 0} { continue }
    load $cell
    draw_$cell
    select top cell
    save $out/$cell
    gds write $out/$cell.gds
}
quit -noprompt

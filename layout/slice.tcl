# bukflash comparator slice: the drawn block (spice/slice.spice).
# Run by headless Magic from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/slice.tcl
# Sources the two cells' scripts (each draws its cell at (0, 0) and writes
# nothing), places `preamp` at the origin and `latch` right of it, wires
# OP/ON, VDD and VSS, labels the slice's ports on metal in the top cell and
# writes build/layout/slice.gds (nothing into the repository).
#
#   slice VDD VSS INP INN RP RN VBN CLKI Q QB
#   INP INN RP RN VBN: the preamp's pins on its left edge (met2)
#   CLKI Q QB: the latch's pins on its right edge (met2)
#   VDD VSS: the rails (met1); both cells' VSS rails lie along y = 0..1 and
#   join by abutment; the latch, lower than the preamp, reaches the
#   preamp's VDD rail by a strap up its left edge.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# The preamp first: the latch's script leaves Magic in micron units.
foreach f {preamp.tcl latch.tcl} {
    if {[catch {source [file join $here $f]} err]} {
        puts stderr "slice: $f: $err"
        exit 1
    }
}

namespace eval slice {}

proc slice::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# The box of label NAME in the loaded cell, um.
proc slice::labelbox {name} {
    findlabel $name
    return [box values]
}

# A via2 at (x, y) with its metal2 and metal3 landings.
proc slice::via2 {x y} {
    rect metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    rect metal3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# Place cell CELL as instance NAME with its lower-left corner at (x, y).
proc slice::place {cell name x y} {
    box 0um 0um 0um 0um
    getcell $cell
    identify $name
    select cell $name
    set b [box values]
    set dx [format %.3f [expr {$x-[lindex $b 0]}]]
    set dy [format %.3f [expr {$y-[lindex $b 1]}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select cell $name
    set b [box values]
    select clear
    return $b
}

# A port label on LAYER over the box (x1, y1)-(x2, y2), painted in the top cell.
proc slice::pin {name idx layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}

proc slice::draw {root} {
    units microns
    snap internal

    # Pin positions inside each cell.
    load preamp
    select top cell
    set pb [box values]
    foreach n {INP INN RP RN VBN OP ON VDD} {set pre($n) [labelbox $n]}
    load latch
    select top cell
    set lb [box values]
    foreach n {OP ON CLKI Q QB VDD} {set lat($n) [labelbox $n]}

    load slice
    set wp [lindex $pb 2]
    set hp [lindex $pb 3]
    set hl [lindex $lb 3]
    place preamp XPRE 0 0
    # The latch abuts the preamp: the VSS rails join end to end.
    place latch XLATCH $wp 0

    # ---- OP and ON: from the preamp's right edge (met2) to the latch's
    # input buses on its left edge, one met3 drop each over the latch's left
    # margin (free of met3). The two drops sit so that OP and ON run the same
    # length; they cross on different metals (met2 under met3).
    set yop_p [expr {([lindex $pre(OP) 1]+[lindex $pre(OP) 3])/2.0}]
    set yon_p [expr {([lindex $pre(ON) 1]+[lindex $pre(ON) 3])/2.0}]
    set yop_l [expr {([lindex $lat(OP) 1]+[lindex $lat(OP) 3])/2.0}]
    set yon_l [expr {([lindex $lat(ON) 1]+[lindex $lat(ON) 3])/2.0}]
    set xon [expr {$wp+0.8}]
    set xop [expr {$xon + abs($yon_p-$yon_l) - abs($yop_p-$yop_l)}]
    if {abs($xop-$xon) < 0.7} {
        error "slice: OP and ON drops too close ($xop, $xon): the pins moved"
    }
    foreach {n x yp yl} [list OP $xop $yop_p $yop_l ON $xon $yon_p $yon_l] {
        rect metal2 [expr {$wp-0.3}] [expr {$yp-0.13}] [expr {$x+0.185}] [expr {$yp+0.13}]
        via2 $x $yp
        rect metal3 [expr {$x-0.17}] [expr {min($yp,$yl)-0.17}] [expr {$x+0.17}] [expr {max($yp,$yl)+0.17}]
        via2 $x $yl
        # internal net name for probes (not a port)
        box [format %.3fum [expr {$x-0.17}]] [format %.3fum [expr {($yp+$yl)/2.0}]] \
            [format %.3fum [expr {$x+0.17}]] [format %.3fum [expr {($yp+$yl)/2.0+0.3}]]
        label $n c metal3
    }

    # ---- VDD: a met1 strap from the latch's rail up to the preamp's,
    # along the latch's left edge (free of met1 above the latch).
    rect metal1 [expr {$wp-0.5}] [expr {$hp-1.0}] [expr {$wp+1.0}] $hp
    rect metal1 $wp [expr {$hl-1.0}] [expr {$wp+1.0}] $hp

    # ---- Ports, in the schematic's order, on metal in the top cell.
    pin VDD 1 metal1 0.2 [expr {$hp-0.8}] 1.0 [expr {$hp-0.2}]
    pin VSS 2 metal1 0.2 0.2 1.0 0.8
    set i 3
    foreach n {INP INN RP RN VBN} {
        lassign $pre($n) x1 y1 x2 y2
        pin $n $i metal2 $x1 $y1 $x2 $y2
        incr i
    }
    foreach n {CLKI Q QB} {
        lassign $lat($n) x1 y1 x2 y2
        pin $n $i metal2 [expr {$x1+$wp}] $y1 [expr {$x2+$wp}] $y2
        incr i
    }
    select top cell
    set sb [box values]
    select clear
    puts [format "slice: preamp %.2f x %.2f um, latch %.2f x %.2f um, slice %.2f x %.2f um" \
              $wp $hp [lindex $lb 2] $hl [lindex $sb 2] [lindex $sb 3]]

    set out [file join $root build layout slice.gds]
    file mkdir [file dirname $out]
    gds write $out
    puts "slice: wrote $out"
}

if {[catch {slice::draw $root} err]} {
    puts stderr "slice: $err"
    exit 1
}
quit -noprompt

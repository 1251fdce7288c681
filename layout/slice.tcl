# bukflash comparator slice: the drawn block (spice/slice.spice), one
# variant a run. Run by headless Magic from the project's root (make layout):
#   SLICE_VARIANT=layout/variants/slice.tcl \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/slice.tcl
# writes build/layout/<slice name>.gds (nothing into the repository).
#
# Variants. A variant is one size file, layout/variants/<slice name>.tcl,
# which sets `sizes`, a dict of the preamp's sizes (keys in
# layout/preamp.tcl; CBW CBL are the band caps on OP/ON, 0 0 for none) and
# WSA, the width of the main StrongARM's input pair, each side (um, l=0.2,
# two fingers; the schematic's strongarm_w<WSA>, spice/strongarm.spice).
# Its name gives its cells: `slice` (the outer variant) draws slice,
# preamp, latch, sa, srl; `slice_k0` draws slice_k0, preamp_k0, latch_k0,
# sa_k0, srl_k0. So no two variants share a drawn cell's name, and each
# writes its own GDS; only the kit's device cells, named by the generator
# from their parameters, recur across variants, and alike.
# To add a variant: write layout/variants/slice_<v>.tcl (a copy of
# slice.tcl with its sizes); `make layout` draws every file there. Its
# schematic is spice/slice_<v>.spice (subckt slice_<v>, instancing
# preamp_<v>) with spice/preamp_<v>.spice; list the cell with both in the
# signoff configurations.
#
#   slice VDD VSS INP INN RP RN VBN CLKI Q QB OP ON
#   INP INN RP RN VBN: the preamp's pins on its left edge (met2)
#   CLKI Q QB: the latch's pins on its right edge (met2)
#   OP ON: the preamp's outputs, for the 4-bit mode's latches, on the top
#   edge over the latch (met4), 1.4 um either side of the latch's axis,
#   ON left and OP right, mirror images: each is its drop into the latch
#   carried straight on up (through its band cap's top plate, which is
#   met4), so a latch placed on the slice's top edge over the latch column
#   meets them with no more wire; there the top edge is clear of other
#   metal but the VDD rail (met1) and the latch's VDD straps (met3), which
#   are mirror images too. Not the bottom edge, which the latch's clock and
#   outputs hold, nor the right edge, where the two could not be mirror
#   images about the latch's axis (review E1).
#   VDD VSS: the rails (met1), VSS along the bottom and VDD along the top
#   of both cells; the latch's own VDD rail reaches the top one by its
#   edge straps (met3).
#
# Floorplan: the preamp on the left; a channel for the OP and ON rises;
# the latch (layout/latch.tcl, height about 28 um) on the right, bottom on
# the VSS rail, its inputs at its top edge; above it the feed zone: OP and
# ON run over on met2, each drops on met3 into its half of the latch
# (ON left, OP right, mirror images about the latch's axis), and the band
# caps sit above the drops, mirror images; from each drop a met4 line
# rises through its cap's top plate to its pin on the top edge. Nothing of the latch's clock or
# outputs is in the channel or the feed zone, and a VSS shield (met2)
# covers the latch's top edge under the feed.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# The variant: its size file, its name and its cells.
if {[info exists ::env(SLICE_VARIANT)]} {
    set vfile [file normalize $::env(SLICE_VARIANT)]
} else {
    set vfile [file join $here variants slice.tcl]
}
set vname [file rootname [file tail $vfile]]
if {![regexp {^slice(_[A-Za-z0-9]+)?$} $vname -> suffix]} {
    puts stderr "slice: variant file $vfile: its name must be slice or slice_<v>"
    exit 1
}
namespace eval variant {}
if {[catch {namespace eval variant [list source $vfile]} err] || ![info exists variant::sizes]} {
    puts stderr "slice: $vfile: [expr {[info exists err] ? $err : {}}] (it must set sizes)"
    exit 1
}

foreach f {preamp.tcl latch.tcl} {
    if {[catch {source [file join $here $f]} err]} {
        puts stderr "slice: $f: $err"
        exit 1
    }
}

namespace eval slice {}

proc slice::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc slice::hw {layer x1 x2 y {wd 0.3}} { rect $layer $x1 [expr {$y-$wd/2.0}] $x2 [expr {$y+$wd/2.0}] }
proc slice::vw {layer x y1 y2 {wd 0.3}} { rect $layer [expr {$x-$wd/2.0}] $y1 [expr {$x+$wd/2.0}] $y2 }

# A via2 at (x, y) with its metal2 and metal3 landings.
proc slice::via2 {x y} {
    rect metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    rect metal3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# A via1 and a via2 stacked: met1 to met3.
proc slice::via12 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    via2 $x $y
}
# A via3 at (x, y) with its metal3 and metal4 landings.
proc slice::via3 {x y} {
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

proc slice::pin {name idx layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}

proc slice::draw {root vname suffix sizes} {
    set pcell preamp$suffix
    set lcell latch$suffix
    if {![dict exists $sizes WSA] || ![string is double -strict [dict get $sizes WSA]] \
            || [dict get $sizes WSA] <= 0} {
        error "$vname: WSA, the main latch's input-pair width, must be set to a width in um"
    }
    set wsa [dict get $sizes WSA]
    preamp::draw $pcell [dict remove $sizes WSA]
    latch::draw $lcell sa$suffix srl$suffix $wsa
    units microns
    snap internal
    set wp $preamp::W
    set hp $preamp::H
    set pre $preamp::pins
    set wl $latch::W
    set hl $latch::HT
    set lat $latch::pins

    load $vname -force
    # Channel between the preamp and the latch: the OP and ON rises,
    # between a VSS shield on the preamp's side and the latch's VSS strap,
    # each 0.5 um from its own.
    set ch 2.35
    set xl [expr {$wp+$ch}]
    latch::place $pcell XPRE 0 0
    latch::place $lcell XLATCH $xl 0
    set xa [expr {$xl+$latch::XC}]

    # ---- Rails: VSS across the channel; VDD along the top of the channel
    # and the latch, reached by the latch's VDD straps.
    rect metal1 $wp 0 $xl 1.0
    rect metal1 $wp [expr {$hp-1.0}] [expr {$xl+$wl}] $hp
    set xd [dict get $latch::straps VDD]
    foreach x [list [expr {$xl+$xd}] [expr {$xl+$wl-$xd}]] {
        vw metal3 $x [expr {$hl-0.3}] $hp 0.6
        via12 $x [expr {$hp-0.5}]
    }

    # ---- OP and ON from the preamp's right edge to the latch's inputs.
    # ON (the lower bus) rises at the channel's right side and crosses
    # over lower; OP rises at its left side and crosses over higher, so
    # the two never cross. ON drops on the left of the latch's axis, OP on
    # the right, mirror images; the band caps sit above them.
    set xop [expr {$xa+1.4}]
    set xon [expr {$xa-1.4}]
    set xro [expr {$wp+1.1}]
    set xrn [expr {$wp+1.85}]
    vw metal3 [expr {$wp+0.3}] 0 $hl
    via12 [expr {$wp+0.3}] 0.5
    set yop [lindex [dict get $pre OP] 1]
    set yon [lindex [dict get $pre ON] 1]
    set hon [expr {$hl+2.0}]
    set hop [expr {$hon+0.9}]
    foreach {n xr yb h xdrop} [list OP $xro $yop $hop $xop ON $xrn $yon $hon $xon] {
        hw metal2 [expr {$wp-0.3}] [expr {$xr+0.185}] $yb 0.26
        via2 $xr $yb
        vw metal3 $xr $yb $h
        via2 $xr $h
        hw metal2 [expr {$xr-0.185}] [expr {$xdrop+0.185}] $h
        via2 $xdrop $h
        vw metal3 $xdrop [expr {$hl-0.3}] $h
        # on up on met4 (below the band caps)
        via3 $xdrop $h
    }

    # ---- Band caps (CBW x CBL, sky130_fd_pr__cap_mim_m3_1, top plate
    # first): XCOP on OP, XCON on ON, the one the mirror image of the other
    # about the latch's axis, above the feed (the kit keeps other met3 1.2
    # um from a bottom plate). The generator's cell has its top plate (met4
    # over capm) on its left, its bottom plate's contact on its right:
    # XCOP as drawn, over the OP drop, which rises to it on met4; XCON
    # turned left to right, over the ON drop. Each bottom plate (met3, VSS)
    # drops from its outer end to the latch's top VSS rail.
    set cbw [dict get $sizes CBW]
    set cbl [dict get $sizes CBL]
    set ytop [expr {$hop+1.0}]
    if {$cbw > 0} {
        set hx [expr {$cbw/2.0+0.93}]
        set hy [expr {$cbl/2.0+0.2}]
        set yb [expr {$hop+1.5}]
        set ytop [expr {$yb+2*$hy}]
        set xmax [expr {$xl+$wl-$xd-0.3-1.2}]
        if {$xop-0.6+2*$hx > $xmax} {
            error "$vname: band cap CBW = $cbw um is too wide for the latch's half (make CBL longer instead)"
        }
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCOP w $cbw l $cbl
        set cdef [instance list celldef XCOP]
        select cell XCOP; delete
        foreach {name x0 turn} [list XCOP [expr {$xop-0.6}] "" XCON [expr {$xon+0.6-2*$hx}] sideways] {
            latch::place $cdef $name $x0 $yb $turn
        }
        foreach {x h s} [list $xop $hop 1 $xon $hon -1] {
            set xc [expr {$x-$s*0.6+$s*$hx}]
            # top plate: on the met4 line that rises from the drop
            # bottom plate: met3 from its contact end down to the VSS rail
            set xb [expr {$xc+$s*($cbw/2.0+0.6)}]
            rect metal3 [expr {$xb-0.3}] [expr {$hl-0.75}] [expr {$xb+0.3}] [expr {$yb+0.5}]
            via12 $xb [expr {$hl-0.5}]
        }
    }
    if {$ytop+0.5 > $hp-1.0} {
        error "$vname: the feed zone and band caps need [format %.2f [expr {$ytop+1.5}]] um, the preamp is $hp um high"
    }

    # ---- OP and ON on to the top edge (met4): each line rises straight
    # from its drop through its band cap's top plate to its pin, 1.4 um
    # from the latch's axis. The run adds 1.04 fF to OP and to ON of the
    # outer slice (0.60 to VSS, 0.38 OP-ON, 0.06 to VDD), 0.52 fF to the
    # shorter slice_k2 (signoff extract, slice.toml). Lines stepped out to
    # 4.4 um from the axis above the caps (beyond the extraction's 8 um of
    # edge coupling) cut the OP-ON coupling by 0.34 fF but added 0.58 fF
    # to VSS and VDD: the same differential load within 0.1 fF, more wire
    # on each net, so they rise straight.
    foreach x [list $xop $xon] h [list $hop $hon] {
        vw metal4 $x [expr {$h-0.25}] $hp
    }

    # ---- Ports, in the schematic's order, on metal in the top cell.
    pin VDD 1 metal1 0.2 [expr {$hp-0.8}] 1.0 [expr {$hp-0.2}]
    pin VSS 2 metal1 0.2 0.2 1.0 0.8
    set i 3
    foreach n {INP INN RP RN VBN} {
        lassign [dict get $pre $n] x y
        pin $n $i metal2 0 [expr {$y-0.13}] 0.3 [expr {$y+0.13}]
        incr i
    }
    foreach n {CLKI Q QB} {
        lassign [dict get $lat $n] x y
        pin $n $i metal2 [expr {$xl+$x-0.3}] [expr {$y-0.15}] [expr {$xl+$x}] [expr {$y+0.15}]
        incr i
    }
    foreach n {OP ON} x [list $xop $xon] {
        pin $n $i metal4 [expr {$x-0.15}] [expr {$hp-0.3}] [expr {$x+0.15}] $hp
        incr i
    }
    select top cell
    set sb [box values]
    select clear
    puts [format "%s: %s %.2f x %.2f um, %s %.2f x %.2f um, slice %.2f x %.2f um = %.0f um2, band caps %s, latch pair w=%s" \
              $vname $pcell $wp $hp $lcell $wl $hl [lindex $sb 2] [lindex $sb 3] \
              [expr {[lindex $sb 2]*[lindex $sb 3]}] \
              [expr {$cbw > 0 ? "${cbw} x ${cbl} um" : "none"}] $wsa]

    set out [file join $root build layout $vname.gds]
    file mkdir [file dirname $out]
    gds write $out
    puts "$vname: wrote $out"
}

if {[catch {slice::draw $root $vname $suffix $variant::sizes} err]} {
    puts stderr "slice: $err"
    exit 1
}
quit -noprompt

# bukflash latch: the StrongARM latch (spice/strongarm.spice: the pair
# subckt strongarm_pair_w<WSA> and strongarm_latch) and the NAND SR latch
# with its input buffers (spice/srlatch.spice), joined as in
# spice/slice.spice: OUTP -> SB, OUTN -> RB. Sourced by layout/slice.tcl
# inside headless Magic; latch::draw CELL SACELL SRLCELL WSA (WSA the input
# pair's width, the variant's key) draws three cells with their lower-left
# corners at (0, 0), in microns, and writes no file:
#   SA    the StrongARM, drawn NMOS side down
#   SRL   the SR latch with its buffers
#   LATCH SRL at the bottom and SA above it turned upside down, on one
#         vertical axis XC, the two sharing the VDD rail; with the outputs'
#         risers, the edge straps and guards, and the pins.
# The names come from the variant (layout/slice.tcl).
#
# Floorplan of LATCH (y up):
#   VSS rail, met1, y 0..1 (the slice's bottom rail)
#   SR latch: NMOS row, PMOS row, columns R side | S side about XC
#   VDD rail, met1, shared by both halves
#   StrongARM: resets, cross-coupled PMOS and NMOS, input pair, tail
#   VSS rail, met1, at the top; OP and ON arrive from above on met3
# Every device, wire and via of both halves is drawn twice, at XC - x and
# XC + x (helpers m*), so the OUTN side (left) is the mirror image of the
# OUTP side (right) and each net of a pair sees the same neighbours. Two
# pairs must cross the axis: the cross-coupled inverters' gates and the
# NANDs' Q/QB. Each is drawn as two parallel met2 lines, one for each net,
# so that neither dives under the other; the inverters' two lines have a
# VDD met2 shield above and below, so the upper and lower line see alike.
# The input pair is a mirror pair, not common-centroid: with ABBA both
# devices' drains and gates must cross at the axis, and the first drawing
# crossed them on two metals and tripped 1.5 to 2.8 mV early with no
# mismatch (comp_offset, nominal sample, extracted; review E1). Each
# device's two fingers sit side by side on its own side of the axis, one
# with its drain left and one right (no orientation offset); the two
# centroids are 2.8 um apart.
# OP and ON enter at the top (on met3 from above, to gate buses under the
# pair), clear of the CLKI metal; CLKI runs from the tail's gate contacts
# out to both edges (the right one is the pin), so both halves carry the
# same clock metal.
# Edges, both alike: VSS on met3 from the bottom rail to the top rail, VDD
# on met3 from the middle rail to the top (layout/slice.tcl takes the VDD
# straps on to the slice's VDD rail), and VSS guards on met1 and met2
# under them; a VSS met2 shield over the top rail. They keep the
# neighbours' metal (the preamp on the left, the OP/ON feed above) from
# coupling into one half only.
#
# Pins: OP, ON (met3, top edge); CLKI, Q, QB (met2, right edge); VDD (met3
# straps, top edge); VSS (met1, bottom rail).

namespace eval latch {
    # Width of the latch and its axis, um.
    variable W 17.6
    variable XC 8.8
    # Height of each half, rail to rail (the two share the VDD rail).
    variable H 14.6
    # Bottom of the n-well in each half (PMOS above it).
    variable YNW 8.6
    # Set by draw, for layout/slice.tcl: cell size, pins and straps, um.
    variable HT 0
    variable pins [dict create]
    variable straps {}
}

# ---- Drawing helpers (straight metal only) ----

# Paint LAYER over the rectangle (x1, y1)-(x2, y2), um.
proc latch::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# A via1 at (x, y). Each metal must cover the cut by 0.03 um more on two
# opposite sides: m1 and m2 name the direction of that extra surround for
# metal1 and metal2 (v: up and down, h: left and right).
proc latch::via1 {x y {m1 v} {m2 h}} {
    foreach {layer dir} [list metal1 $m1 metal2 $m2] {
        set ex [expr {$dir eq "h" ? 0.16 : 0.13}]
        set ey [expr {$dir eq "v" ? 0.16 : 0.13}]
        rect $layer [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    }
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# A via2 at (x, y) with its metal2 landing (0.045 um more on two opposite
# sides, m2: v or h as for via1) and its metal3 landing.
proc latch::via2 {x y {m2 h}} {
    set ex [expr {$m2 eq "h" ? 0.185 : 0.14}]
    set ey [expr {$m2 eq "v" ? 0.185 : 0.14}]
    rect metal2 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    rect metal3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# Horizontal and vertical wires of width wd centred on a line.
proc latch::hw {layer x1 x2 y {wd 0.3}} {
    rect $layer $x1 [expr {$y-$wd/2.0}] $x2 [expr {$y+$wd/2.0}]
}
proc latch::vw {layer x y1 y2 {wd 0.23}} {
    rect $layer [expr {$x-$wd/2.0}] $y1 [expr {$x+$wd/2.0}] $y2
}

# Mirror pairs: the same shape at XC + x and at XC - x (x >= 0 on the right).
proc latch::mrect {layer x1 y1 x2 y2} {
    variable XC
    rect $layer [expr {$XC+$x1}] $y1 [expr {$XC+$x2}] $y2
    rect $layer [expr {$XC-$x2}] $y1 [expr {$XC-$x1}] $y2
}
proc latch::mhw {layer x1 x2 y {wd 0.3}} {
    mrect $layer $x1 [expr {$y-$wd/2.0}] $x2 [expr {$y+$wd/2.0}]
}
proc latch::mvw {layer x y1 y2 {wd 0.23}} {
    mrect $layer [expr {$x-$wd/2.0}] $y1 [expr {$x+$wd/2.0}] $y2
}
proc latch::mvia1 {x y {m1 v} {m2 h}} {
    variable XC
    via1 [expr {$XC+$x}] $y $m1 $m2
    via1 [expr {$XC-$x}] $y $m1 $m2
}
proc latch::mvia2 {x y {m2 h}} {
    variable XC
    via2 [expr {$XC+$x}] $y $m2
    via2 [expr {$XC-$x}] $y $m2
}
# A via1 and a via2 stacked: met1 to met3.
proc latch::via12 {x y} {
    via1 $x $y v h
    via2 $x $y h
}

# Move the selection by (dx, dy) um.
proc latch::shift {dx dy} {
    set dx [format %.3f $dx]
    set dy [format %.3f $dy]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
}

# Centre of the paint of LAYER inside the selected instance's bounding box.
proc latch::centre {layer} {
    set bb [box values]
    select clear
    box {*}$bb
    select area $layer
    set lb [select bbox]
    select clear
    return [list [expr {([lindex $lb 0]+[lindex $lb 2])/2.0}] \
                 [expr {([lindex $lb 1]+[lindex $lb 3])/2.0}]]
}

# One transistor from the kit's generator (nf = 1, no guard ring) with its
# channel centred at (cx, cy). pad: where its one poly contact goes
# (top, bottom, left, right) or both (top and bottom). rot 1 turns the device
# so that its channel width runs along x (source and drain straps then lie
# above and below the gate: used for the tail, the resets and the SR latch).
proc latch::dev {name type w l cx cy {pad both} {rot 0}} {
    switch $pad {
        both   {set tc 1; set bc 1}
        top    {set tc 1; set bc 0}
        bottom {set tc 0; set bc 1}
        left   {set tc 1; set bc 0}
        right  {set tc 1; set bc 0}
    }
    # Generate it away from everything drawn so far, so that measuring its
    # diffusion sees no neighbour, then move it into place.
    box -100um -100um -100um -100um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 \
        guard 0 topc $tc botc $bc
    select cell $name
    if {$rot} {rotate 90}
    set diff [expr {$type eq "nfet" ? "ndiff" : "pdiff"}]
    # Turn a one-sided device over if its poly contact faces the wrong way.
    if {$pad ne "both"} {
        for {set i 0} {$i < 2} {incr i} {
            select cell $name
            set d [centre $diff]
            select cell $name
            set p [centre polycont]
            set dx [expr {[lindex $p 0]-[lindex $d 0]}]
            set dy [expr {[lindex $p 1]-[lindex $d 1]}]
            set side [expr {abs($dx) > abs($dy) ? ($dx > 0 ? "right" : "left") \
                                                : ($dy > 0 ? "top" : "bottom")}]
            if {$side eq $pad} break
            if {$i == 1} {error "latch::dev $name: contact faces $side, not $pad"}
            select cell $name
            rotate 180
        }
    }
    select cell $name
    set d [centre $diff]
    select cell $name
    shift [expr {$cx-[lindex $d 0]}] [expr {$cy-[lindex $d 1]}]
    select clear
}

# A mirror pair of devices: NAME_L at XC - x, NAME_R at XC + x; pad left and
# right are exchanged on the left one, so the two are mirror images.
proc latch::mdev {nl nr type w l x cy {pad both} {rot 0}} {
    variable XC
    set mp [string map {left right right left} $pad]
    dev $nl $type $w $l [expr {$XC-$x}] $cy $mp $rot
    dev $nr $type $w $l [expr {$XC+$x}] $cy $pad $rot
}

# A label NAME on LAYER over the box (x1, y1)-(x2, y2).
proc latch::pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

# Rails of one half: VSS at the bottom over a p-tap strip, VDD at the top
# over an n-tap strip in the n-well; both along the whole width, so every
# device is within a few um of a tap (latch-up) and the halves share the
# VDD rail by abutment.
proc latch::rails {} {
    variable W
    variable H
    variable YNW
    rect metal1 0 0 $W 1.0
    rect psubdiff 0.3 0.2 [expr {$W-0.3}] 0.8
    rect locali 0.4 0.335 [expr {$W-0.4}] 0.665
    rect psubdiffcont 0.5 0.415 [expr {$W-0.5}] 0.585
    rect viali 0.5 0.415 [expr {$W-0.5}] 0.585
    rect nwell 0.3 $YNW [expr {$W-0.3}] $H
    rect metal1 0 [expr {$H-1.0}] $W $H
    rect nsubdiff 0.5 [expr {$H-0.8}] [expr {$W-0.5}] [expr {$H-0.2}]
    rect locali 0.6 [expr {$H-0.665}] [expr {$W-0.6}] [expr {$H-0.335}]
    rect nsubdiffcont 0.7 [expr {$H-0.585}] [expr {$W-0.7}] [expr {$H-0.415}]
    rect viali 0.7 [expr {$H-0.585}] [expr {$W-0.7}] [expr {$H-0.415}]
}

# ================= StrongARM (spice/strongarm.spice) =================
# Drawn NMOS side down (the LATCH cell turns it over). Right half: the OP
# side (XM1, XP, XM3, OUTP, XM5, XMR1, XMR3); left half: the ON side.
proc latch::sa {cell wsa} {
    variable XC
    variable W
    variable H
    load $cell -force
    units microns
    snap internal
    rails

    # ---- Clocked tail XMT (w=4 l=0.15), turned so that its source strap
    # lies on the VSS rail and its drain strap (TAIL) faces the input pair.
    # Its gate is contacted at both ends; CLKI runs from each contact out
    # to the edge guard on its side (through it to the edge on the right,
    # the pin) and up a column at x = +-5.82 to the resets.
    set yt 1.75
    dev XPAIR_XMT nfet 4 0.15 $XC $yt both 1
    rect metal1 [expr {$XC-1.9}] 0.9 [expr {$XC+1.9}] 1.6
    mvia1 2.275 $yt
    mhw metal2 2.275 [expr {$W-$XC-0.75}] $yt
    hw metal2 [expr {$W-0.75}] $W $yt
    mvia1 5.82 $yt
    mvw metal1 5.82 1.6 12.8

    # ---- Input pair XM2 (left, INN = ON, drain XN) and XM1 (right, INP =
    # OP, drain XP), w=WSA l=0.2 nf=2 each (WSA the variant's key: 3 or 2,
    # spice/strongarm.spice), drawn as two fingers of WSA/2 on its own
    # side: outer finger source outside, inner finger source inside, so
    # each device has a drain strip facing each way; its two drain strips
    # face each other across the gap where its drain rises to the
    # cross-coupled NMOS. Gate contacts below, towards the tail, where OP
    # and ON arrive; a dummy finger of the same width (gate, source and
    # drain on VSS) closes each end of the row, beside a source strip on
    # both sides. The gate contacts stay on one row (yg) for every width,
    # the fingers' bottom edges 0.275 um above it, so the OP/ON drops, the
    # gate buses and the dummies' straps below are the same shapes.
    set wf [expr {$wsa/2.0}]
    set yg 2.925
    set y2 [expr {$yg+0.275+$wf/2.0}]
    mdev XPAIR_DUML XPAIR_DUMR nfet $wf 0.2 3.5 $y2 bottom
    mdev XPAIR_XM2_F1 XPAIR_XM1_F1 nfet $wf 0.2 2.1 $y2 bottom
    mdev XPAIR_XM2_F2 XPAIR_XM1_F2 nfet $wf 0.2 0.7 $y2 bottom
    select cell XPAIR_XM1_F2
    set pc [centre polycont]
    if {abs([lindex $pc 1]-$yg) > 0.003} {
        error "latch::sa: the pair's gate contact is at y = [lindex $pc 1] um, the gate bus at $yg"
    }
    # Dummies: gate, source and drain strapped down to the VSS rail.
    mrect metal1 3.14 0.9 3.86 [expr {$yg+0.425}]
    # Gate buses (met2) under the pair, one a side, and the OP/ON drops
    # (met3) from the cell's bottom edge to the middle of each bus, over
    # the tail's gate poly: clear of the CLKI metal.
    foreach x {0.7 2.1} { mvia1 $x $yg h h }
    mhw metal2 0.54 2.26 $yg
    mvia2 1.4 $yg
    mvw metal3 1.4 0 [expr {$yg+0.17}] 0.3
    # The TAIL and XP tracks (met2) cross the fingers d above and below
    # their middle: 0.45 um on fingers of 1.5 um or more, less on
    # narrower ones, where each via stays 0.2 um inside its strip's end.
    set d [expr {max(0.22, min(0.45, $wf/2.0-0.2))}]
    if {$y2-$d-0.15-($yg+0.15) < 0.14} {
        error "latch::sa: WSA = $wsa um: the XP track is under 0.14 um from the gate bus"
    }
    # TAIL: the source strips (x = +-0.455, +-2.345) on a met2 track over
    # the pair, down one met1 column on the axis to the tail's drain strap.
    set ytl [expr {$y2+$d}]
    foreach x {0.455 2.345} { mvia1 $x $ytl }
    via1 $XC $ytl
    hw metal2 [expr {$XC-2.505}] [expr {$XC+2.505}] $ytl
    vw metal1 $XC 1.9 [expr {$ytl+0.16}]
    # XP (XN): the drain strips (x = 0.945, 1.855) on a met2 track over the
    # pair, out to the drain reset column at x = 5.0 and up the column at
    # x = 1.4 to the cross-coupled NMOS's source.
    set yxp [expr {$y2-$d}]
    foreach x {0.945 1.4 1.855 5.0} { mvia1 $x $yxp }
    mhw metal2 0.785 5.16 $yxp
    mvw metal1 1.4 [expr {$yxp-0.16}] 6.1
    mvw metal1 5.0 [expr {$yxp-0.16}] 12.6

    # ---- Cross-coupled NMOS XM3 (right: OUTP, gate OUTN, source XP) and
    # XM4 (left), w=2 l=0.15, drains outside, sources inside.
    set y3 7.0
    mdev XM4 XM3 nfet 2 0.15 1.62 $y3 top

    # ---- Cross-coupled PMOS XM5 (right: OUTP, gate OUTN) and XM6 (left),
    # w=2 l=0.15, right above XM3/XM4: each inverter's two gates join on a
    # straight met1 column, its two drains on a met2 column.
    set y4 11.0
    mdev XM6 XM5 pfet 2 0.15 1.62 $y4 bottom
    # sources to the VDD rail; gate columns; drain columns
    mvw metal1 1.4 11.9 [expr {$H-0.9}]
    mvw metal1 1.62 8.16 9.795
    mvia1 1.84 7.7 v v
    mvia1 1.84 10.3 v v
    mvw metal2 1.84 7.54 10.46 0.3
    # The cross: each drain column reaches the far gate column on met2,
    # then a short met1 stub; two parallel lines 0.5 um apart, each a
    # mirror image of the other but for that step.
    hw metal2 [expr {$XC-1.36}] [expr {$XC+1.99}] 8.7
    via1 [expr {$XC-1.2}] 8.7 h h
    hw metal1 [expr {$XC-1.735}] [expr {$XC-1.07}] 8.7 0.26
    hw metal2 [expr {$XC-1.99}] [expr {$XC+1.36}] 9.2
    via1 [expr {$XC+1.2}] 9.2 h h
    hw metal1 [expr {$XC+1.07}] [expr {$XC+1.735}] 9.2 0.26
    # A VDD met2 shield above and below the two lines, on a met1 column
    # up the axis to the VDD rail: without them the upper line (OUTN)
    # faced the resets' clock bus and the lower one (OUTP) the tail, and
    # OUTN took 0.04 fF more from CLKI than OUTP, -0.18 mV of trip offset
    # at tt and -0.29 mV at ff_hot (comp_offset, extracted).
    foreach y {8.2 9.7} {
        hw metal2 [expr {$XC-1.39}] [expr {$XC+1.39}] $y
        via1 $XC $y v h
    }
    vw metal1 $XC 8.04 [expr {$H-0.9}]
    # OUTP (right) and OUTN (left) leave on met3 from the drain columns
    # through the top edge (the SR latch below, once turned over).
    mvia2 1.84 10.2 v
    mvw metal3 1.84 10.03 $H 0.34

    # ---- Resets XMR1..XMR4 (w=1 l=0.15), turned so that the source strap
    # meets the VDD rail and the drain strap faces the node it restores;
    # CLKI runs across all four gate contacts on one met2 bus.
    set y5 12.8
    mdev XMR4 XMR3 pfet 1 0.15 5.0 $y5 both 1
    mdev XMR2 XMR1 pfet 1 0.15 2.8 $y5 both 1
    foreach x {2.8 5.0} {
        mrect metal1 [expr {$x-0.4}] 13.0 [expr {$x+0.4}] [expr {$H-0.9}]
        mvia1 [expr {$x-0.82}] $y5
        mvia1 [expr {$x+0.82}] $y5
    }
    hw metal2 [expr {$XC-5.98}] [expr {$XC+5.98}] $y5
    # XMR1 and XMR2 drains to the XM5 and XM6 drains.
    mvw metal1 2.415 11.5 12.6
    mrect metal1 1.725 11.5 2.53 11.73

    # ---- Pins
    pin OP metal3 [expr {$XC+1.25}] 0 [expr {$XC+1.55}] 0.3
    pin ON metal3 [expr {$XC-1.55}] 0 [expr {$XC-1.25}] 0.3
    pin CLKI metal2 [expr {$W-0.3}] [expr {$yt-0.15}] $W [expr {$yt+0.15}]
    pin VDD metal1 0 [expr {$H-1.0}] 1.0 $H
    pin VSS metal1 0 0 1.0 1.0
    select clear
    return [list yt $yt yg $yg]
}

# ================= SR latch (spice/srlatch.spice) =================
# Eight columns, NMOS below and PMOS above, every device turned so that
# its source and drain straps lie across the column: the output runs
# straight up the middle of the column, the gate straight up one side.
# Order from the axis out: S1 S2 A1 A2 on the right (the set path, SB =
# OUTP), R1 R2 B1 B2 on the left, mirror images. The inputs' first
# inverters sit at the axis, under the StrongARM's outputs; the NANDs at
# the two ends, joined by Q and QB across the whole width (each line then
# passes both input columns alike). The NAND series devices on the Q/QB
# side (A2, B2) sit 0.44 um higher, so that the middle node strap (NA, NB)
# is straight.
proc latch::srl {cell} {
    variable XC
    variable W
    variable H
    load $cell -force
    units microns
    snap internal
    rails

    set yn 3.0
    set ys 0.44
    set yp 9.6
    set yw 5.0
    # column: offset from XC, gate side on the right half (-1 towards the
    # axis), NMOS name, its w, its y, PMOS name; right half, then left.
    set cols [list \
        [list 1.4 -1 XMSN1 XMRN1 0.5 $yn XMSP1 XMRP1] \
        [list 3.3 -1 XMSN2 XMRN2 0.5 $yn XMSP2 XMRP2] \
        [list 5.2 -1 XMNA2 XMNB2 1 $yn XMPA1 XMPB1] \
        [list 6.7 1 XMNA1 XMNB1 1 [expr {$yn+$ys}] XMPA2 XMPB2]]
    foreach col $cols {
        lassign $col x s nr nl nw ny pr pl
        set side [expr {$s < 0 ? "left" : "right"}]
        mdev XSR_$nl XSR_$nr nfet $nw 0.15 $x $ny $side 1
        mdev XSR_$pl XSR_$pr pfet 1 0.15 $x $yp $side 1
        # PMOS source strap to the VDD rail.
        mrect metal1 [expr {$x-0.45}] 9.8 [expr {$x+0.45}] [expr {$H-0.9}]
        # Gate column: the NMOS and PMOS contacts are 0.705-0.935 um from
        # the centre (0.41-0.64 for the w=0.5 NMOS, joined by a jog at yw).
        if {$nw == 1} {
            mrect metal1 [expr {$x+$s*0.66}] [expr {$ny-0.145}] \
                         [expr {$x+$s*0.935}] [expr {$yp+0.145}]
        } else {
            mrect metal1 [expr {$x+$s*0.41}] [expr {$ny-0.145}] \
                         [expr {$x+$s*0.64}] [expr {$yw+0.115}]
            mrect metal1 [expr {$x+$s*0.41}] [expr {$yw-0.115}] \
                         [expr {$x+$s*0.935}] [expr {$yw+0.115}]
            mrect metal1 [expr {$x+$s*0.705}] [expr {$yw-0.115}] \
                         [expr {$x+$s*0.935}] [expr {$yp+0.145}]
        }
    }
    # NMOS source straps to the VSS rail (not for A2 and B2, whose source is
    # the series node).
    foreach {x hw} {1.4 0.2 3.3 0.2 5.2 0.45} {
        mrect metal1 [expr {$x-$hw}] 0.9 [expr {$x+$hw}] [expr {$yn-0.2}]
    }
    # Output columns: the inverters and the NANDs' Q (A2) and QB (B2).
    foreach {x ny} [list 1.4 $yn 3.3 $yn 6.7 [expr {$yn+$ys}]] {
        mvw metal1 $x [expr {$ny+0.105}] [expr {$yp-0.105}]
    }
    # NAND series nodes NA, NB and the parallel PMOS drains (Q, QB).
    mrect metal1 5.6 [expr {$yn+0.105}] 6.3 [expr {$yn+0.335}]
    mrect metal1 5.6 [expr {$yp-0.335}] 6.3 [expr {$yp-0.105}]
    # Buffer chains: S -> S2's gate, SBI -> NAND A (and the mirror).
    mhw metal1 1.285 2.89 $yw 0.23
    mhw metal1 3.185 4.54 $yw 0.23
    # Cross-coupling on met2: Q from A2 (right end) to B2's gate (left
    # end), QB from B2 to A2's gate; both lines span the cell from edge
    # guard to edge guard, so each passes over the same columns, and leave
    # through the right guard (the pins).
    set yq 6.2
    set yqb 7.0
    via1 [expr {$XC+6.7}] $yq
    via1 [expr {$XC-7.5}] $yq
    hw metal2 0.75 $W $yq
    via1 [expr {$XC-6.7}] $yqb
    via1 [expr {$XC+7.5}] $yqb
    hw metal2 0.75 $W $yqb
    # SB = OUTP into S1's gate, RB = OUTN into R1's gate (via1 + via2 on
    # the upper gate column); the StrongARM's outputs land here on met3.
    set yin 8.8
    mvia1 0.58 $yin
    mvia2 0.58 $yin

    pin Q metal2 [expr {$W-0.3}] [expr {$yq-0.15}] $W [expr {$yq+0.15}]
    pin QB metal2 [expr {$W-0.3}] [expr {$yqb-0.15}] $W [expr {$yqb+0.15}]
    pin VDD metal1 0 [expr {$H-1.0}] 1.0 $H
    pin VSS metal1 0 0 1.0 1.0
    select clear
    return [list yq $yq yqb $yqb yin $yin]
}

# Place cell CELL as instance NAME with its lower-left corner at (x, y),
# turned first by TURN if given (a Magic command: upsidedown, sideways).
# layout/slice.tcl places its cells with it too.
proc latch::place {cell name x y {turn ""}} {
    box 0um 0um 0um 0um
    getcell $cell
    identify $name
    select cell $name
    if {$turn ne ""} { $turn }
    select cell $name
    set b [box values]
    shift [expr {$x-[lindex $b 0]}] [expr {$y-[lindex $b 1]}]
    select cell $name
    set b [box values]
    select clear
    return $b
}

proc latch::draw {cell sacell srlcell wsa} {
    variable XC
    variable W
    variable H
    variable HT
    variable pins
    variable straps
    set s [sa $sacell $wsa]
    set r [srl $srlcell]
    load $cell -force
    units microns
    snap internal
    # SR latch at the bottom; the StrongARM turned over above it, its VDD
    # rail on the SR latch's.
    place $srlcell XSRL 0 0
    set y0 [expr {$H-1.0}]
    set HT [expr {$y0+$H}]
    place $sacell XSA 0 $y0 upsidedown
    # StrongARM y (drawn NMOS side down) to this cell's y.
    set flip [list apply {{ht y} {expr {$ht-$y}}} $HT]

    # ---- OUTP / OUTN: met3 from the StrongARM's risers (at x = +-1.84,
    # entering through the shared rail) down to the SR latch's inputs
    # (x = +-0.58), mirror images.
    set yin [dict get $r yin]
    mvw metal3 1.84 [expr {$yin-0.17}] [expr {$y0+0.5}] 0.34
    mhw metal3 0.41 2.01 $yin 0.34

    # ---- Edge straps, both edges alike: VSS (outer) from the bottom rail
    # to the top rail, VDD (inner) from the middle rail to the top edge.
    set xs 0.45
    set xd 1.4
    foreach x [list $xs [expr {$W-$xs}]] {
        vw metal3 $x 0 $HT 0.6
        via12 $x 0.5
        via12 $x [expr {$HT-0.5}]
    }
    foreach x [list $xd [expr {$W-$xd}]] {
        vw metal3 $x $y0 $HT 0.6
        via12 $x [expr {$y0+0.5}]
    }
    set straps [list VSS $xs VDD $xd]
    # Edge guards on met1 and met2 (VSS, x 0.15..0.45 from each edge) under
    # the met3 straps: the kit's extraction couples facing edges of one
    # metal up to 8 um apart, and without them the preamp's metal at the
    # latch's left edge (XM6's gate, the OP/ON buses) met the left half's
    # clock column and XN track only. The met1 guard breaks at the VDD
    # rail; the right met2 guard opens for the pins (CLKI, Q, QB).
    set yt [{*}$flip [dict get $s yt]]
    set yq [dict get $r yq]
    set yqb [dict get $r yqb]
    foreach x [list 0.3 [expr {$W-0.3}]] {
        vw metal1 $x 0 [expr {$y0-0.2}] 0.3
        vw metal1 $x [expr {$y0+1.2}] $HT 0.3
    }
    vw metal2 0.3 0 $HT 0.3
    set yg 0
    foreach y [lsort -real [list $yq $yqb $yt]] {
        if {$y-0.3-$yg >= 0.3} { vw metal2 [expr {$W-0.3}] $yg [expr {$y-0.3}] 0.3 }
        set yg [expr {$y+0.3}]
    }
    vw metal2 [expr {$W-0.3}] $yg $HT 0.3
    # every piece of met2 guard tied to the met1 guard under it, both edges
    foreach y {10.0 20.0} { via1 0.3 $y v h; via1 [expr {$W-0.3}] $y v h }
    # A met2 VSS shield over the top rail, the whole width: the OP/ON feed
    # above the latch runs over one half only, and without it the clock
    # bus under the rail (met2) couples to ON (the lower feed) 0.12 fF more
    # than to OP, about 0.9 mV of trip offset (comp_offset, tt, extracted).
    hw metal2 0 $W [expr {$HT-0.5}] 0.6
    foreach x [list 2.0 [expr {$W-2.0}]] { via1 $x [expr {$HT-0.5}] v h }

    # ---- Pins, on metal in this cell.
    foreach {n x} [list OP [expr {$XC+1.4}] ON [expr {$XC-1.4}]] {
        rect metal3 [expr {$x-0.15}] [expr {$HT-0.3}] [expr {$x+0.15}] $HT
        pin $n metal3 [expr {$x-0.15}] [expr {$HT-0.3}] [expr {$x+0.15}] $HT
        dict set pins $n [list $x $HT metal3]
    }
    foreach {n y} [list CLKI $yt Q $yq QB $yqb] {
        hw metal2 [expr {$W-0.3}] $W $y
        pin $n metal2 [expr {$W-0.3}] [expr {$y-0.15}] $W [expr {$y+0.15}]
        dict set pins $n [list $W $y metal2]
    }
    rect metal3 [expr {$xd-0.3}] [expr {$HT-0.3}] [expr {$xd+0.3}] $HT
    pin VDD metal3 [expr {$xd-0.3}] [expr {$HT-0.3}] [expr {$xd+0.3}] $HT
    rect metal1 0 0 1.0 1.0
    pin VSS metal1 0 0 1.0 1.0
    dict set pins VDD [list $xd $HT metal3]
    dict set pins VSS [list 0.5 0.5 metal1]
    select clear
}

# bukflash latch: the StrongARM latch (spice/strongarm.spice, with its
# subckt strongarm_pair) and the NAND SR latch with its input buffers
# (spice/srlatch.spice), joined as in spice/slice.spice: OUTP -> SB,
# OUTN -> RB. Sourced by layout/slice.tcl inside headless Magic; it draws
# cell `latch` with its lower-left corner at (0, 0), in microns, and writes
# no file.
#
# Floorplan (x to the right, y up; all devices from the kit's generators,
# nf = 1, no guard ring of their own):
#   VSS rail, met1, y = 0..1 along the bottom, over a p-tap strip;
#   VDD rail, met1, 1 um along the top, over an n-tap strip in the n-well;
#   StrongARM on the left (its inputs OP/ON arrive on met2 at the left
#   edge from the preamp), mirror-symmetric about its axis XC;
#   SR latch on the right, mirror-symmetric about the middle of its two
#   NANDs; Q, QB and CLKI leave on met2 at the right edge.
# Wiring: met1 for device straps and vertical columns, met2 for horizontal
# buses, met3 for the two StrongARM outputs (the only long nets) and for
# one of each pair of tracks that swap places at the StrongARM's axis.
#
# Pins (met2): OP, ON on the left edge; CLKI, Q, QB on the right edge;
# VDD, VSS are the rails.

namespace eval latch {
    # StrongARM axis and SR latch origin (first column), um.
    variable XC 6.5
    variable XS 15.5
    # Cell height: VDD rail from H-1 to H.
    variable H 14.6
    # Cell width.
    variable W 30.4
    # Bottom of the n-well (StrongARM PMOS and all SR latch PMOS above it).
    variable YNW 8.6
}

# ---- Drawing helpers (straight metal only) ----

# Paint LAYER over the rectangle (x1, y1)-(x2, y2), um.
proc latch::rect {layer x1 y1 x2 y2} {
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

# A pair of tracks at y = LO and HI swaps places at the axis XC: the low
# track crosses on met1 between the two middle fingers, the high one on met3
# over it, so that neither net of a pair sits nearer its neighbours.
proc latch::swap_at_axis {lo hi} {
    variable XC
    via1 $XC $lo
    via1 $XC $hi
    vw metal1 $XC [expr {$lo-0.16}] [expr {$hi+0.16}]
    via2 [expr {$XC-0.5}] $hi
    via2 [expr {$XC+0.5}] $lo
    hw metal3 [expr {$XC-0.67}] [expr {$XC+0.67}] $hi 0.34
    vw metal3 [expr {$XC+0.5}] [expr {$lo-0.17}] [expr {$hi+0.17}] 0.34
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

# ---- The cell ----
proc latch::draw {} {
    variable XC
    variable XS
    variable H
    variable W
    variable YNW

    load latch
    units microns
    snap internal

    # ---- Rails and taps ----
    # VSS rail over a p-tap strip and VDD rail over an n-tap strip, both
    # along the whole cell, so that every device is within a few um of a tap
    # (latch-up) and the top joins the rails by abutment or a strap.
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

    # ================= StrongARM (spice/strongarm.spice) =================
    # Every device pair sits mirror-symmetric about the axis XC, so both
    # halves of the latch see the same wiring and junctions.

    # ---- Clocked tail XMT (w=4 l=0.15), turned so that its source strap
    # lies on the VSS rail and its drain strap (TAIL) faces the input pair.
    set yt 1.75
    dev XPAIR_XMT nfet 4 0.15 $XC $yt both 1
    rect metal1 [expr {$XC-1.9}] 0.9 [expr {$XC+1.9}] 1.6
    # CLKI: both gate contacts to a met2 bus that runs to the right edge.
    via1 [expr {$XC-2.275}] $yt
    via1 [expr {$XC+2.275}] $yt
    hw metal2 [expr {$XC-5.98}] $W $yt

    # ---- Input pair XM1 (A, on INP = OP) and XM2 (B, on INN = ON), each
    # w=4 l=0.2 nf=2 drawn as two w=2 fingers in the order A B B A: the two
    # devices share one centroid, so a linear gradient of Vt or oxide along
    # the row cancels to first order, and each device has one finger with
    # its drain on the left and one with it on the right (no orientation
    # offset). Every finger is its own island with the same diffusion
    # around it, and a dummy finger (gate, source and drain on VSS) closes
    # each end of the row, so the outer fingers see the same poly and
    # diffusion neighbours as the inner ones.
    set y2 3.6
    dev XPAIR_DUML nfet 2 0.2 [expr {$XC-3.5}] $y2 bottom
    dev XPAIR_XM1_F1 nfet 2 0.2 [expr {$XC-2.1}] $y2 top
    dev XPAIR_XM2_F1 nfet 2 0.2 [expr {$XC-0.7}] $y2 top
    dev XPAIR_XM2_F2 nfet 2 0.2 [expr {$XC+0.7}] $y2 top
    dev XPAIR_XM1_F2 nfet 2 0.2 [expr {$XC+2.1}] $y2 top
    dev XPAIR_DUMR nfet 2 0.2 [expr {$XC+3.5}] $y2 bottom
    # Dummies: gate, source and drain strapped down to the VSS rail.
    foreach x {-3.5 3.5} {
        rect metal1 [expr {$XC+$x-0.36}] 0.9 [expr {$XC+$x+0.36}] 2.75
    }
    # TAIL: the inner strip of each finger runs straight down to the tail's
    # drain strap (four equal straps).
    foreach x {-1.855 -0.455 0.455 1.855} {
        vw metal1 [expr {$XC+$x}] 1.9 2.7
    }
    # XP (drains of A: outer strips of the outer fingers) and XN (drains of
    # B: outer strips of the inner fingers) on two met2 tracks across the
    # row. The two nets swap tracks at the axis (XP low on the left, high on
    # the right; XN the reverse; XP crosses on met1, XN on met3), so that
    # each drain sees the gate buses above and the clock bus below alike,
    # and both run the full width between the reset columns.
    set ylo 3.15
    set yhi 4.05
    hw metal2 [expr {$XC-5.16}] [expr {$XC+0.16}] $ylo
    hw metal2 [expr {$XC-0.16}] [expr {$XC+5.16}] $yhi
    hw metal2 [expr {$XC-5.16}] [expr {$XC-0.315}] $yhi
    hw metal2 [expr {$XC+0.315}] [expr {$XC+5.16}] $ylo
    foreach x {-2.345 -1.4 -5.0} {via1 [expr {$XC+$x}] $ylo}
    via1 [expr {$XC+2.345}] $yhi
    foreach x {0.945 1.4 5.0} {via1 [expr {$XC+$x}] $ylo}
    via1 [expr {$XC-0.945}] $yhi
    # XP's crossing: met1 between the two middle fingers' TAIL strips.
    # XN's crossing: met3 over it.
    swap_at_axis $ylo $yhi
    # Gates on two met2 tracks above the row, from the left edge (where the
    # preamp's outputs arrive) to past the XN column. They swap tracks at
    # the axis too (ON low on the left, high on the right; OP the reverse;
    # ON crosses on met1, OP on met3), so that neither input sits nearer the
    # drain tracks than the other. A finger's contact meets its low track
    # with a via, its high track with a short met1 stub.
    set yon 5.0
    set yop 5.7
    hw metal2 0 [expr {$XC+0.16}] $yon
    hw metal2 [expr {$XC-0.16}] [expr {$XC+5.3}] $yop
    hw metal2 0 [expr {$XC-0.315}] $yop
    hw metal2 [expr {$XC+0.315}] [expr {$XC+5.3}] $yon
    via1 [expr {$XC-0.7}] $yon
    via1 [expr {$XC+2.1}] $yon
    foreach {x y} [list -2.1 $yop 0.7 $yop] {
        vw metal1 [expr {$XC+$x}] 4.76 [expr {$y+0.16}]
        via1 [expr {$XC+$x}] $y
    }
    swap_at_axis $yon $yop

    # ---- Cross-coupled NMOS XM3 (OUTP, gate OUTN, source XP) and XM4
    # (mirror), w=2 l=0.15, drains outside, sources inside. Each source
    # strip runs down as a met1 column to its drain bus of the pair.
    set y3 7.0
    dev XM3 nfet 2 0.15 [expr {$XC-1.62}] $y3 top
    dev XM4 nfet 2 0.15 [expr {$XC+1.62}] $y3 top
    vw metal1 [expr {$XC-1.4}] 3.0 6.1
    vw metal1 [expr {$XC+1.4}] 3.0 6.1

    # ---- Cross-coupled PMOS XM5 (OUTP, gate OUTN) and XM6 (mirror),
    # w=2 l=0.15, right above XM3/XM4: each inverter's two gates join on a
    # straight met1 column, its two drains on a met2 column.
    set y4 11.0
    dev XM5 pfet 2 0.15 [expr {$XC-1.62}] $y4 bottom
    dev XM6 pfet 2 0.15 [expr {$XC+1.62}] $y4 bottom
    foreach s {-1 1} {
        # sources to the VDD rail
        vw metal1 [expr {$XC+$s*1.4}] 11.9 [expr {$H-0.9}]
        # gate column (left: OUTN, right: OUTP)
        vw metal1 [expr {$XC+$s*1.62}] 8.16 9.795
        # drain column (left: OUTP, right: OUTN)
        via1 [expr {$XC+$s*1.84}] 7.7 v v
        via1 [expr {$XC+$s*1.84}] 10.3 v v
        vw metal2 [expr {$XC+$s*1.84}] 7.54 10.46 0.3
    }
    # The cross: each drain column reaches the far gate column on met2,
    # then a short met1 stub; the two crossings are mirror images.
    hw metal2 [expr {$XC-1.36}] [expr {$XC+1.99}] 8.7
    via1 [expr {$XC-1.2}] 8.7 h h
    hw metal1 [expr {$XC-1.735}] [expr {$XC-1.07}] 8.7 0.26
    hw metal2 [expr {$XC-1.99}] [expr {$XC+1.36}] 9.2
    via1 [expr {$XC+1.2}] 9.2 h h
    hw metal1 [expr {$XC+1.07}] [expr {$XC+1.735}] 9.2 0.26

    # ---- Resets XMR1..XMR4 (w=1 l=0.15), turned so that the source strap
    # meets the VDD rail and the drain strap faces the node it restores;
    # CLKI runs across all four gate contacts on one met2 bus.
    set y5 12.8
    dev XMR3 pfet 1 0.15 [expr {$XC-5.0}] $y5 both 1
    dev XMR1 pfet 1 0.15 [expr {$XC-2.8}] $y5 both 1
    dev XMR2 pfet 1 0.15 [expr {$XC+2.8}] $y5 both 1
    dev XMR4 pfet 1 0.15 [expr {$XC+5.0}] $y5 both 1
    foreach x {-5.0 -2.8 2.8 5.0} {
        rect metal1 [expr {$XC+$x-0.4}] 13.0 [expr {$XC+$x+0.4}] [expr {$H-0.9}]
        via1 [expr {$XC+$x-0.82}] $y5
        via1 [expr {$XC+$x+0.82}] $y5
    }
    hw metal2 [expr {$XC-5.98}] [expr {$XC+5.98}] $y5
    # XP and XN columns from the pair's drain buses up to XMR3 and XMR4.
    vw metal1 [expr {$XC-5.0}] 3.0 12.6
    vw metal1 [expr {$XC+5.0}] 3.0 12.6
    # XMR1 and XMR2 drains to the XM5 and XM6 drains.
    foreach s {-1 1} {
        vw metal1 [expr {$XC+$s*2.415}] 11.5 12.6
        rect metal1 [expr {$XC+$s*2.53}] 11.5 [expr {$XC+$s*1.725}] 11.73
    }
    # CLKI columns from the tail's bus straight up to the outer resets' gate
    # contacts, one on each side, so that XP and XN (and OUTP, OUTN) see
    # the clock alike.
    foreach s {-1 1} {
        vw metal1 [expr {$XC+$s*5.82}] 1.6 12.8
        via1 [expr {$XC+$s*5.82}] $yt
    }

    # ---- OUTP and OUTN to the SR latch on met3, from the drain columns.
    # Both lines span the same length (the StrongARM's left drain column to
    # the SR latch's far input), so both outputs carry the same wire.
    set youtp 8.8
    set youtn 7.9
    via2 [expr {$XC-1.84}] $youtp v
    via2 [expr {$XC+1.84}] $youtn v

    # ================= SR latch (spice/srlatch.spice) =================
    # Eight columns, NMOS below and PMOS above, every device turned so that
    # its source and drain straps lie across the column: the output runs
    # straight up the middle of the column, the gate straight up one side.
    # Order: S1 S2 A1 A2 | B2 B1 R2 R1, mirror images about the middle; the
    # set path (SB = OUTP) enters at the left, the reset path (RB = OUTN)
    # at the right. The NAND series devices on the Q/QB side (A2, B2) sit
    # 0.44 um higher, so that the middle node strap (NA, NB) is straight.
    set yn 3.0
    set ys 0.44
    set yp 9.6
    set yw 5.0
    set cS1 $XS
    set cS2 [expr {$XS+1.9}]
    set cA1 [expr {$XS+3.8}]
    set cA2 [expr {$XS+5.3}]
    set cB2 [expr {$XS+7.5}]
    set cB1 [expr {$XS+9.0}]
    set cR2 [expr {$XS+10.9}]
    set cR1 [expr {$XS+12.8}]
    # column: x, gate side (-1 left, +1 right), NMOS, its w, its y, PMOS
    set cols [list \
        [list $cS1 -1 XMSN1 0.5 $yn XMSP1] \
        [list $cS2 -1 XMSN2 0.5 $yn XMSP2] \
        [list $cA1 -1 XMNA2 1 $yn XMPA1] \
        [list $cA2 1 XMNA1 1 [expr {$yn+$ys}] XMPA2] \
        [list $cB2 -1 XMNB1 1 [expr {$yn+$ys}] XMPB2] \
        [list $cB1 1 XMNB2 1 $yn XMPB1] \
        [list $cR2 1 XMRN2 0.5 $yn XMRP2] \
        [list $cR1 1 XMRN1 0.5 $yn XMRP1]]
    foreach col $cols {
        lassign $col c s nn nw ny pn
        set side [expr {$s < 0 ? "left" : "right"}]
        dev XSR_$nn nfet $nw 0.15 $c $ny $side 1
        dev XSR_$pn pfet 1 0.15 $c $yp $side 1
        # PMOS source strap to the VDD rail.
        rect metal1 [expr {$c-0.45}] 9.8 [expr {$c+0.45}] [expr {$H-0.9}]
        # Gate column: the NMOS and PMOS contacts are 0.705-0.935 um from
        # the centre (0.41-0.64 for the w=0.5 NMOS, joined by a jog at yw).
        if {$nw == 1} {
            rect metal1 [expr {$c+$s*0.66}] [expr {$ny-0.145}] \
                        [expr {$c+$s*0.935}] [expr {$yp+0.145}]
        } else {
            rect metal1 [expr {$c+$s*0.41}] [expr {$ny-0.145}] \
                        [expr {$c+$s*0.64}] [expr {$yw+0.115}]
            rect metal1 [expr {$c+$s*0.41}] [expr {$yw-0.115}] \
                        [expr {$c+$s*0.935}] [expr {$yw+0.115}]
            rect metal1 [expr {$c+$s*0.705}] [expr {$yw-0.115}] \
                        [expr {$c+$s*0.935}] [expr {$yp+0.145}]
        }
    }
    # NMOS source straps to the VSS rail (not for A2 and B2, whose source is
    # the series node).
    foreach {c hw} [list $cS1 0.2 $cS2 0.2 $cA1 0.45 $cB1 0.45 $cR2 0.2 $cR1 0.2] {
        rect metal1 [expr {$c-$hw}] 0.9 [expr {$c+$hw}] [expr {$yn-0.2}]
    }
    # Output columns: inverters S1, S2, R2, R1 and the NANDs' Q (A2) and QB (B2).
    foreach {c ny} [list $cS1 $yn $cS2 $yn $cR2 $yn $cR1 $yn \
                        $cA2 [expr {$yn+$ys}] $cB2 [expr {$yn+$ys}]] {
        vw metal1 $c [expr {$ny+0.105}] [expr {$yp-0.105}]
    }
    # NAND series nodes NA, NB and the parallel PMOS drains (Q, QB).
    rect metal1 [expr {$cA1+0.4}] [expr {$yn+0.105}] [expr {$cA2-0.4}] [expr {$yn+0.335}]
    rect metal1 [expr {$cB2+0.4}] [expr {$yn+0.105}] [expr {$cB1-0.4}] [expr {$yn+0.335}]
    rect metal1 [expr {$cA1+0.4}] [expr {$yp-0.335}] [expr {$cA2-0.4}] [expr {$yp-0.105}]
    rect metal1 [expr {$cB2+0.4}] [expr {$yp-0.335}] [expr {$cB1-0.4}] [expr {$yp-0.105}]
    # Buffer chains: S -> S2's gate, SBI -> NAND A, RBI -> NAND B, R -> R2's gate.
    hw metal1 [expr {$cS1-0.115}] [expr {$cS2-0.41}] $yw 0.23
    hw metal1 [expr {$cS2-0.115}] [expr {$cA1-0.66}] $yw 0.23
    hw metal1 [expr {$cB1+0.66}] [expr {$cR2+0.115}] $yw 0.23
    hw metal1 [expr {$cR2+0.41}] [expr {$cR1+0.115}] $yw 0.23
    # Cross-coupling on met2, both lines on to the right edge as Q and QB.
    set yq 6.2
    set yqb 7.0
    via1 $cA2 $yq
    via1 [expr {$cB2-0.8}] $yq
    hw metal2 [expr {$cS1-1.2}] $W $yq
    via1 $cB2 $yqb
    via1 [expr {$cA2+0.8}] $yqb
    hw metal2 [expr {$cS1-1.2}] $W $yqb
    # SB = OUTP into S1's gate, RB = OUTN into R1's gate (via1 + via2 on
    # the gate column).
    via1 [expr {$cS1-0.82}] $youtp
    via2 [expr {$cS1-0.82}] $youtp
    via1 [expr {$cR1+0.82}] $youtn
    via2 [expr {$cR1+0.82}] $youtn
    hw metal3 [expr {$XC-2.01}] [expr {$cR1+0.99}] $youtp 0.34
    hw metal3 [expr {$XC-2.01}] [expr {$cR1+0.99}] $youtn 0.34

    # ---- Pins (labels on metal) ----
    pin OP metal2 0 $yop 0.3 0.3
    pin ON metal2 0 $yon 0.3 0.3
    pin CLKI metal2 [expr {$W-0.3}] $yt 0.3 0.3
    pin Q metal2 [expr {$W-0.3}] $yq 0.3 0.3
    pin QB metal2 [expr {$W-0.3}] $yqb 0.3 0.3
    pin VDD metal1 0 [expr {$H-1.0}] 1.0 1.0
    pin VSS metal1 0 0 1.0 1.0
    select clear
}

# A label NAME on LAYER over the w x h box whose left edge is at x and
# whose vertical centre (for rails, bottom) is at y.
proc latch::pin {name layer x y w h} {
    if {$layer eq "metal1"} {
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum [expr {$x+$w}]] [format %.3fum [expr {$y+$h}]]
    } else {
        box [format %.3fum $x] [format %.3fum [expr {$y-$h/2.0}]] [format %.3fum [expr {$x+$w}]] [format %.3fum [expr {$y+$h/2.0}]]
    }
    label $name c $layer
}

latch::draw

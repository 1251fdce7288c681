# bukflash preamplifier layout: the preamp cell of a slice variant
# (spice/preamp.spice, or spice/preamp_<v>.spice). Sourced in a headless
# Magic session with the sky130A rc file; preamp::draw CELL SIZES draws
# cell CELL with its lower-left corner at (0, 0) um and writes no file.
# SIZES is the variant's size dict (layout/variants/<slice name>.tcl).
#
# Floorplan (bottom to top):
#   VSS rail (met1, y 0..1)
#   tail row: one fingered nfet holding every tail unit. Its drain strips
#     (two units each) go TA/TB in ABBA order, so both stage-1 tails share
#     a centroid (the threshold scales with TA/TB matching), and the S2T
#     units sit at the two ends, where they also serve as edge units.
#   stage-1 row: D M1A M2A M2B M1B | RS1 RS2 RS4 RS3 | M3B M4B M4A M3A D
#     each pair ABBA about its own centre (common centroid per device,
#     each half in its own ring, end dummies); the row is mirror-symmetric
#     with X <-> XB (M1<->M3, M2<->M4, RS1<->RS3, RS2<->RS4), so the X and
#     XB tracks over it meet the same devices and neighbours. X and XB
#     rise to the buses through the RS bank, on mirror-image gaps (over it
#     when the legs are short).
#   bus band: X ON OP XB (met2) from the stage-1 row to the loads
#   resistor row: RX1 RX2 | RF1 | RF2 | RL1 over XM5 | RL2 over XM6;
#     each matched pair side by side at one orientation, X side first.
#     The tail row (2 NT1 + NT2 units in one row) sets the cell's width
#     unless the resistor row is wider; RF's and RL's folds (KRF, KRL)
#     fit the resistor row to it.
#   VDD rail (met1, 1.0 um high)
# Every variant keeps these rows in this order; only unit counts,
# resistor lengths and folds change.
# Layers: met1 device strips and short vertical drops, met2 horizontal
# tracks and buses, met3 long vertical drops. Rings are tied to VSS
# through the tail's ring (mcons on the rail) and one met3 drop for the
# resistor row.

namespace eval preamp {

# ---------------------------------------------------------------------
# Sizes: the keys of a variant's size dict, one value a size.
# ---------------------------------------------------------------------
variable keys {W1 NF1 L1 NT1 NT2 WT LT W2 NF2 L2 WRS LRS WRX LRX WRL LRL
               WRF LRF KRL KRF BP CBW CBL}
variable T [dict create]
# W1 NF1 L1 : each stage-1 half XM1A XM1B XM2A XM2B XM3A XM3B XM4A XM4B
#             (schematic w, nf, l of one instance; W1/NF1 is the finger)
# NT1       : units in each stage-1 tail, XMTA_* and XMTB_*
# NT2       : units in the stage-2 tail XMT2_* (NT1 and NT2 not both odd)
# WT LT     : one tail unit (w, l)
# W2 NF2 L2 : XM5, XM6
# WRS LRS   : the four legs XRS1..XRS4 (w one of 0.35 0.69 1.41 2.85)
# WRX LRX   : XRX1, XRX2
# WRL LRL   : XRL1, XRL2 (total length; drawn as a snake of KRL folds)
# WRF LRF   : XRF1, XRF2 (total length; drawn as a snake of KRF folds)
# KRL KRF   : folds of the RL and RF snakes (odd KRL puts its two ends
#             at top and bottom; even KRF puts both RF ends at the bottom)
# BP        : pitch of the X ON OP XB buses (layout only)
# CBW CBL   : band caps XCOP, XCON (OP, ON to VSS), sky130_fd_pr__cap_mim_m3_1
#             w and l, at least 2 um each; 0 0 for none. Drawn by
#             layout/slice.tcl above the latch, on the OP/ON drops.

# Magic's extraction of a kit snake of k folds of segment s gives
# l = k s - C, C = A + (w - 0.48) k: each fold adds its width less the
# 0.48 um gap, and A is the ends' share (ext2spice of the generator's
# cells, 2 to 8 folds at two segment lengths, all on this formula).
variable snakeA [dict create 0p35 4.29 0p69 -1.41 1p41 -2.13]

variable defs [dict create]
variable uscale 1.0
# Set by draw, for layout/slice.tcl: the cell's size and its pins
# (name -> {x y layer}, the centre of each pin's label), in um.
variable W 0
variable H 0
variable pins [dict create]

proc g {key} { variable T; return [dict get $T $key] }
proc f3 {v} { return [format %.3f $v] }
# Snap to the 5 nm grid.
proc sn {v} { return [expr {round($v / 0.005) * 0.005}] }

proc box_um {x1 y1 x2 y2} {
    box values [f3 [sn $x1]]um [f3 [sn $y1]]um [f3 [sn $x2]]um [f3 [sn $y2]]um
}
proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box_um $x1 $y1 $x2 $y2
    paint $layer
}
# Contacts, each with the metal enclosures that the kit's rules ask.
proc mcon {x y} {
    r locali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    r metal1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
    r mcon   [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}
proc via1 {x y} {
    r metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    r metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    r via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    r metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    r metal3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    r via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# Wires: horizontal met2 track, vertical met1 / met3 lines.
proc h2 {y x1 x2 {w 0.26}} { r metal2 $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc v1 {x y1 y2 {w 0.26}} { r metal1 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
proc v3 {x y1 y2 {w 0.3}}  { r metal3 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
# A met3 drop from met1 at (x, ya) to a met2 track at (x, yb).
proc drop13 {x ya yb} { via1 $x $ya; via2 $x $ya; v3 $x $ya $yb; via2 $x $yb }

# Place a kit device with its generator; the lower-left corner of the
# generator's fixed box goes to (x, y). Returns {xc yc hw hh} in um.
proc place {name gen params x y} {
    variable defs
    variable uscale
    set key "$gen $params"
    box_um $x $y $x $y
    if {[dict exists $defs $key]} {
        set d [dict get $defs $key]
        getcell $d
        identify $name
    } else {
        magic::gencell sky130::$gen $name {*}$params
        set d [instance list celldef $name]
        dict set defs $key $d
    }
    set fb [cellname list property $d FIXED_BBOX]
    set hw [expr {([lindex $fb 2] - [lindex $fb 0]) * $uscale / 2.0}]
    set hh [expr {([lindex $fb 3] - [lindex $fb 1]) * $uscale / 2.0}]
    return [list [expr {$x + $hw}] [expr {$y + $hh}] $hw $hh]
}

# Generator name of a res_high_po width.
proc rgen {w} {
    switch -- [format %.2f $w] {
        0.35 { return 0p35 }
        0.69 { return 0p69 }
        1.41 { return 1p41 }
        2.85 { return 2p85 }
        default { error "preamp: res_high_po w=$w has no generator (0.35 0.69 1.41 2.85)" }
    }
}
# Segment length of a snake whose extracted length is ltot (k = 1: a
# straight resistor, drawn at its own length).
proc snakeseg {w ltot k} {
    variable snakeA
    if {$k == 1} { return [format %.2f $ltot] }
    set c [expr {[dict get $snakeA [rgen $w]] + ($w - 0.48) * $k}]
    # On a 10 nm step: an odd 5 nm half-segment breaks the drawn path
    # (l = 9.403 extracts 28.9 where 9.40 gives 28.98).
    return [format %.2f [expr {($ltot + $c) / $k}]]
}

# MOS geometry of the kit's generator (sky130A.tcl, mos_draw): strips of
# contact 0.23 um wide at a pitch of l + 0.29 (mpitch), centred on the device;
# gate contacts 0.16 um beyond the diffusion.
# Under its min_effl (0.185 um) the generator keeps the pitch of that
# length, its half on the 5 nm grid: 0.48 um at l = 0.15.
proc mpitch {l} {
    set he [expr {ceil(max($l, 0.185) / 2.0 / 0.005 - 1e-6) * 0.005}]
    return [expr {2*$he + 0.29}]
}
proc strip_x {xc nf l k} { return [expr {$xc + ($k - $nf/2.0) * [mpitch $l]}] }
proc finger_x {xc nf l k} { return [expr {$xc + ($k + 0.5 - $nf/2.0) * [mpitch $l]}] }
# met1 strap over a row of gate contacts at y1..y2.
proc gstrap {xc nf l y1} {
    set xa [expr {[finger_x $xc $nf $l 0] - 0.1}]
    set xb [expr {[finger_x $xc $nf $l [expr {$nf-1}]] + 0.1}]
    r metal1 $xa $y1 $xb [expr {$y1 + 0.23}]
}

# The variant's sizes: every key once, nothing else.
proc setsizes {sizes} {
    variable keys
    variable T
    if {[catch {dict size $sizes}]} { error "preamp: the sizes are not a dict" }
    foreach k [dict keys $sizes] {
        if {[lsearch -exact $keys $k] < 0} { error "preamp: unknown size $k" }
    }
    foreach k $keys {
        if {![dict exists $sizes $k]} { error "preamp: size $k missing" }
        if {![string is double -strict [dict get $sizes $k]]} {
            error "preamp: size $k is not a number: [dict get $sizes $k]"
        }
    }
    # The generator's shortest leg (0.50 um) leaves a 10 nm sliver in the
    # body that Magic's P+ poly.1a flags; 0.51 um is clean.
    if {[dict get $sizes LRS] < 0.51} {
        error "preamp: LRS = [dict get $sizes LRS] um: at least 0.51 (Magic's P+ poly.1a flags the 0.50 um leg)"
    }
    set cw [dict get $sizes CBW]; set cl [dict get $sizes CBL]
    if {!(($cw == 0 && $cl == 0) || ($cw >= 2 && $cl >= 2))} {
        error "preamp: band cap CBW x CBL = $cw x $cl: both 0 (none) or both at least 2 um"
    }
    set T $sizes
}

proc draw {cell sizes} {
    variable uscale
    variable W
    variable H
    variable pins
    setsizes $sizes
    set pins [dict create]
    load $cell -force
    box values 0 0 1um 1um
    set uscale [expr {1.0 / [lindex [box values] 2]}]

    # ---- derived sizes ----
    set nf1 [g NF1]; set l1 [g L1]; set wf1 [expr {double([g W1]) / $nf1}]
    set nf2 [g NF2]; set l2 [g L2]; set wf2 [expr {double([g W2]) / $nf2}]
    set nt1 [g NT1]; set nt2 [g NT2]; set lt [g LT]; set wt [g WT]
    # The stage-1 halves are joined by their top contacts only, which the
    # generator draws on every finger from l = 0.35 up.
    if {$l1 < 0.35} { error "preamp: L1 under 0.35 needs the gate join of XM5" }
    if {[g KRF] % 2 || [g KRL] % 2 == 0} {
        error "preamp: KRF must be even (RF ends at the bottom), KRL odd (RL ends at top and bottom)"
    }
    if {$nt1 % 2 && $nt2 % 2} {
        error "preamp: NT1 and NT2 both odd: the tail row has room for one odd tail only"
    }
    set ntf [expr {2*$nt1 + $nt2}]
    set half [list w [f3 $wf1] l $l1 nf $nf1]
    set m2p  [list w [f3 $wf2] l $l2 nf $nf2]
    # Tail: gate contacts on top only, so the source strips reach the
    # VSS rail straight down.
    # Where two rings share an edge, only one of them keeps its contacts
    # there (contacts of two pitches on one edge break licon.2): the tail
    # gives up its top row, the RS bank its sides, RX and RF2 their right
    # sides, RL its bottom.
    set tailp [list w $wt l $lt nf $ntf botc 0 gtc 0]
    set rsp [list l [g LRS] nx 4 glc 0 grc 0]
    set rxp [list l [g LRX] nx 2 grc 0]
    set rfp [list l [snakeseg [g WRF] [g LRF] [g KRF]] nx [g KRF] snake [expr {[g KRF] > 1}]]
    set rf2p [concat $rfp grc 0]
    set rlp [list l [snakeseg [g WRL] [g LRL] [g KRL]] nx [g KRL] snake [expr {[g KRL] > 1}] gbc 0]

    set x0 1.5      ;# left margin: the input pins' met2
    set XR 12.0     ;# left edge of the resistor row
    set pitch 0.5   ;# met2 track pitch (0.26 wide)

    # ================= tail row =================
    # Ring bottom on y = 1.0 (the rail's top edge): tied by mcons.
    set t [place TAIL sky130_fd_pr__nfet_01v8 $tailp $x0 1.0]
    lassign $t txc tyc thw thh
    set tdc [expr {$tyc - 0.155}]         ;# diffusion centre (top contacts only)
    set tsb [expr {$tdc - $wt/2.0}]; set tst [expr {$tdc + $wt/2.0}]
    set yS2T [expr {$tsb + 0.45}]
    set yTA  [expr {$tsb + 0.45 + 0.6}]
    set yTB  [expr {$tsb + 0.45 + 1.2}]
    if {$yTB + 0.16 > $tst} { error "preamp: tail too narrow for three tracks" }
    # Drain strips: an inner strip feeds the two units beside it, an end
    # strip one. Inner strips: half of S2T at each end (edge units), TA/TB
    # ABBA between. An odd tail takes an end strip: S2T the right one; or
    # TA the left one and TB the right one (the row then starts with a
    # drain).
    set np1 [expr {$nt1/2}]; set np2 [expr {$nt2/2}]
    set seq {}
    if {$nt1 % 2} { lappend seq TA }
    for {set i 0} {$i < $np2/2} {incr i} { lappend seq S2T }
    for {set i 0} {$i < 2*$np1} {incr i} {
        if {$i % 4 == 0 || $i % 4 == 3} { lappend seq TA } else { lappend seq TB }
    }
    for {set i [expr {$np2/2}]} {$i < $np2} {incr i} { lappend seq S2T }
    if {$nt1 % 2} { lappend seq TB }
    if {$nt2 % 2} { lappend seq S2T }
    set sp [expr {$nt1 % 2}]          ;# parity of the source strips
    set di 0
    for {set k 0} {$k <= $ntf} {incr k} {
        set xs [strip_x $txc $ntf $lt $k]
        if {$k % 2 == $sp} {
            v1 $xs 0.5 $tsb 0.23          ;# source to the VSS rail
        } else {
            via1 $xs [set y[lindex $seq $di]]
            incr di
        }
    }
    if {$di != [llength $seq]} { error "preamp: tail strips and units disagree" }
    set txl [expr {[strip_x $txc $ntf $lt 0] - 0.3}]
    set txr [expr {[strip_x $txc $ntf $lt $ntf] + 0.3}]
    foreach n {S2T TA TB} { h2 [set y$n] $txl $txr }
    # Gates: strap on the top contacts, out to the VBN pin on the left edge.
    set ytg [expr {$tst + 0.16}]
    gstrap $txc $ntf $lt $ytg
    set xg0 [expr {[finger_x $txc $ntf $lt 0] - 0.1}]
    r metal1 [expr {$x0 - 0.6}] $ytg $xg0 [expr {$ytg + 0.23}]
    set yVBN [expr {$ytg + 0.115}]
    via1 [expr {$x0 - 0.45}] $yVBN
    h2 $yVBN 0 [expr {$x0 - 0.45}]
    # Ring ties on the rail, under every fourth source strip.
    for {set k $sp} {$k <= $ntf} {incr k 4} { mcon [strip_x $txc $ntf $lt $k] 1.0 }
    set ytop_t [expr {$tyc + $thh}]

    # ================= stage-1 row =================
    # Halves share rings with each other and with the tail (ring on ring).
    set ys0 $ytop_t
    set slots {D M1A M2A M2B M1B RS M3B M4B M4A M3A D}
    array set gnet {M1A INP M1B INP M2A INN M2B INN M3A RP M3B RP M4A RN M4B RN}
    array set dnet {M1A X M1B X M2A XB M2B XB M3A XB M3B XB M4A X M4B X}
    array set snet {M1A S1 M1B S1 M2A S2 M2B S2 M3A S3 M3B S3 M4A S4 M4B S4}
    # Tracks over the halves, above the RS bottom contacts. X and XB take
    # the two outer tracks, so that each has one neighbour (S1, S3) and
    # over one half of the row only; S1 S2 end at the RS bank from the
    # left, S4 S3 from the right. The order is the mirror image of itself
    # under X <-> XB, S1 <-> S3, S2 <-> S4.
    set tp 0.45
    set yX  [expr {$ys0 + 3.3}]
    set yS1 [expr {$yX + $tp}]
    set yS2 [expr {$yX + 2*$tp}]
    set yS4 [expr {$yX + 3*$tp}]
    set yS3 [expr {$yX + 4*$tp}]
    set yXB [expr {$yX + 5*$tp}]
    # The halves sit on the tail's ring unless their fingers are too short
    # to span the six tracks; then they rise (at least 0.6 um, for ring
    # spacing) and keep VSS through the RS bank's ring at their sides.
    set d [place PROBE sky130_fd_pr__nfet_01v8 $half $x0 $ys0]
    set ovh [expr {[lindex $d 3] - $wf1/2.0}]
    select cell PROBE
    delete
    set dh [expr {max(0.0, $yXB + 0.16 - ($ys0 + $ovh + $wf1))}]
    if {$dh > 0} { set dh [sn [expr {max($dh + 0.05, 0.6)}]] }
    set x $x0
    set hx {}
    set di 0
    foreach s $slots {
        if {$s eq "RS"} {
            set rs [place RS sky130_fd_pr__res_high_po_[rgen [g WRS]] $rsp $x $ys0]
            lassign $rs rxc ryc rhw rhh
            set x [expr {$x + 2*$rhw}]
            continue
        }
        if {$s eq "D"} { set nm DUM$di; incr di } else { set nm X$s }
        set d [place $nm sky130_fd_pr__nfet_01v8 $half $x [expr {$ys0 + $dh}]]
        lassign $d xc yc hw hh
        dict set hx $s $xc
        set sb [expr {$yc - $wf1/2.0}]; set st [expr {$yc + $wf1/2.0}]
        if {$yXB + 0.16 > $st || $yX - 0.16 < $sb} { error "preamp: stage-1 finger too short for six tracks" }
        set yg [expr {$st + 0.16}]
        gstrap $xc $nf1 $l1 $yg
        gstrap $xc $nf1 $l1 [expr {$sb - 0.39}]
        if {$s eq "D"} {
            # Dummy: strips and gate shorted, tied to the ring (VSS).
            r metal1 [strip_x $xc $nf1 $l1 0] [expr {$st - 0.3}] [strip_x $xc $nf1 $l1 $nf1] [expr {$yg + 0.23}]
            for {set k 0} {$k <= $nf1} {incr k} { v1 [strip_x $xc $nf1 $l1 $k] [expr {$st - 0.3}] $st 0.23 }
            v1 $xc $yg [expr {$yc + $hh}]
            mcon $xc [expr {$yc + $hh}]
        } else {
            for {set k 0} {$k <= $nf1} {incr k} {
                set xs [strip_x $xc $nf1 $l1 $k]
                if {$k % 2 == 0} { via1 $xs [set y$snet($s)] } else { via1 $xs [set y$dnet($s)] }
            }
            # gate stub up to its track (placed below)
            dict set hx $s,g [list $xc [expr {$yg + 0.115}]]
        }
        set x [expr {$x + 2*$hw}]
    }
    set xs1end $x
    set ytop_h [expr {$ys0 + $dh + 2*$hh}]
    # Gate tracks above the halves: INP INN over the input pair, RP RN on
    # to the reference pair; all from the left edge (pins).
    set yINP [expr {$ytop_h + 0.45}]
    set yINN [expr {$yINP + $pitch}]
    set yRP  [expr {$yINP + 2*$pitch}]
    set yRN  [expr {$yINP + 3*$pitch}]
    foreach s {M1A M2A M2B M1B M3B M4B M4A M3A} {
        lassign [dict get $hx $s,g] xg yg
        set n $gnet($s)
        v1 $xg $yg [set y$n]
        via1 $xg [set y$n]
    }
    h2 $yINP 0 [expr {[dict get $hx M1B] + 0.2}]
    h2 $yINN 0 [expr {[dict get $hx M1B] + 0.2}]
    h2 $yRP  0 [expr {[dict get $hx M3A] + 0.2}]
    h2 $yRN  0 [expr {[dict get $hx M3A] + 0.2}]
    # Source tracks to the RS legs: RS1 RS2 RS4 RS3 left to right.
    set rsx {}
    for {set i 0} {$i < 4} {incr i} { lappend rsx [expr {$rxc + ($i - 1.5) * ([g WRS] + 0.48)}] }
    lassign $rsx xRS1 xRS2 xRS4 xRS3
    set xl1 [expr {[dict get $hx M1A] - 0.8}]
    set xr1 [expr {[dict get $hx M3A] + 0.8}]
    h2 $yS1 $xl1 [expr {$xRS1 + 0.2}]
    h2 $yS2 $xl1 [expr {$xRS2 + 0.2}]
    h2 $yS4 [expr {$xRS4 - 0.2}] $xr1
    h2 $yS3 [expr {$xRS3 - 0.2}] $xr1
    # RS geometry (1p41 straight, as sky130A.tcl draws it): contacts
    # 0.595..2.70 um in from each end of the fixed box.
    set rsbot [expr {$ryc - $rhh + 1.65}]
    set rstop_lo [expr {$ryc + $rhh - 2.70}]
    foreach i {1 2 4 3} tail {TA TA TB TB} {
        set xr [set xRS$i]
        v1 $xr [set yS$i] [expr {$rstop_lo + 0.3}]
        via1 $xr [set yS$i]
        drop13 $xr $rsbot [set y$tail]
    }

    # ================= bus band and resistor row =================
    # The bus band sits over the RS bank, and at least 2.5 um over the
    # gate tracks: with short legs it would come down to 0.3 um over RN,
    # and X (its lowest bus) took 2.5 fF from RN against 0.6 fF from XB
    # to INN (signoff extract of a test variant, LRS 0.51).
    set yb0 [expr {max($ys0 + 2*$rhh, $yRN + 0.13 + 2.5) + 0.45}]
    # Bus order X ON OP XB. X-OP (XB-ON) coupling lies across RF, 110
    # kohm: 1.2 fF of it cost 60 MHz of the slice's bandwidth (preamp_ac
    # at tt on a copy of its deck with this cell's extracted netlist, bus
    # order X OP ON XB), so X and OP never neighbour.
    # X-ON moves in phase with X, and takes charge from it rather than
    # adding to it; the order is its own mirror image under X <-> XB.
    # OP and ON, whose coupling counts twice, sit twice as far apart.
    set bp [g BP]
    set ybX  $yb0
    set ybON [expr {$yb0 + $bp}]
    set ybOP [expr {$yb0 + 3*$bp}]
    set ybXB [expr {$yb0 + 4*$bp}]
    set yr0  [expr {$ybXB + 0.5}]

    # Resistor row: RX1 RX2 | RF1 | RF2 | RL1 over XM5 | RL2 over XM6.
    # Its drops to the buses (met1) keep clear of the X/XB risers (met3),
    # so that none runs under one: the row starts at XR and steps right
    # until they do.
    set xrX  [expr {$xRS1 + ([g WRS] + 0.48)/2.0}]
    set xrXB [expr {$xRS4 + ([g WRS] + 0.48)/2.0}]
    set dfe [expr {([g KRF] - 1) / 2.0 * ([g WRF] + 0.48)}]
    set dle [expr {([g KRL] - 1) / 2.0 * ([g WRL] + 0.48)}]
    set rlg sky130_fd_pr__res_high_po_[rgen [g WRL]]
    set rfg sky130_fd_pr__res_high_po_[rgen [g WRF]]
    for {set try 0} {1} {incr try} {
        # RX1 RX2: one generator cell, two resistors side by side.
        set rx [place RX sky130_fd_pr__res_high_po_[rgen [g WRX]] $rxp $XR $yr0]
        lassign $rx xcx ycx hwx hhx
        set xRX1 [expr {$xcx - ([g WRX] + 0.48)/2.0}]
        set xRX2 [expr {$xcx + ([g WRX] + 0.48)/2.0}]
        # RF1 RF2: snakes side by side, same orientation, both ends at the
        # bottom: the X (XB) end on the left, the OP (ON) end on the right.
        set rf1 [place RF1 $rfg $rfp [expr {$xcx + $hwx}] $yr0]
        lassign $rf1 xcf1 ycf hwf hhf
        set rf2 [place RF2 $rfg $rf2p [expr {$xcf1 + $hwf}] $yr0]
        set xcf2 [lindex $rf2 0]
        # XM5 XM6 under RL1 RL2, each RL on its device's left edge (the
        # column's left ring on RF2's right one), XM5 then XM6 at one
        # orientation. The columns' pitch is the wider of the two cells:
        # the wider one's rings are shared. XM5 and RL1 are
        # placed once to learn their sizes.
        set xm [expr {$xcf2 + $hwf}]
        set m5 [place XM5 sky130_fd_pr__nfet_01v8 $m2p $xm $yr0]
        lassign $m5 xc5 yc5 hw5 hh5
        set rl1 [place RL1 $rlg $rlp $xm [expr {$yr0 + 2*$hh5}]]
        lassign $rl1 xcl1 ycl hwl hhl
        select cell XM5; delete
        select cell RL1; delete
        set pc [expr {2*max($hw5, $hwl)}]
        set xcl1 [expr {$xm + $hwl}]
        set xcl2 [expr {$xcl1 + $pc}]
        set m5 [place XM5 sky130_fd_pr__nfet_01v8 $m2p $xm $yr0]
        set xc5 [lindex $m5 0]
        set m6 [place XM6 sky130_fd_pr__nfet_01v8 $m2p [expr {$xm + $pc}] $yr0]
        set xc6 [lindex $m6 0]
        place RL1 $rlg $rlp [expr {$xcl1 - $hwl}] [expr {$yr0 + 2*$hh5}]
        place RL2 $rlg $rlp [expr {$xcl2 - $hwl}] [expr {$yr0 + 2*$hh5}]
        set clear 1
        foreach xd [list $xRX1 $xRX2 [expr {$xcf1 - $dfe}] [expr {$xcf1 + $dfe}] \
                [expr {$xcf2 - $dfe}] [expr {$xcf2 + $dfe}] $xc5 $xc6] {
            foreach xq [list $xrX $xrXB] {
                if {abs($xd - $xq) < 0.55} { set clear 0 }
            }
        }
        if {$clear} { break }
        if {$try > 40} { error "preamp: no place for the resistor row clear of the X/XB risers" }
        foreach c {RX RF1 RF2 XM5 RL1 RL2 XM6} { select cell $c; delete }
        set XR [expr {$XR + 0.2}]
    }
    set rxbot [expr {$ycx - $hhx + 1.65}]
    set rxtop [expr {$ycx + $hhx - 1.65}]
    set yfe [expr {$ycf - $hhf + 0.9}]
    # RL end contacts: a snake's ends get an mcon here; a straight
    # resistor's heads carry the generator's own mcons and met1.
    if {[g KRL] > 1} { set rle 0.9 } else { set rle 1.2 }
    set ylb [expr {$ycl - $hhl + $rle}]
    set ylt [expr {$ycl + $hhl - $rle}]

    set ytop [expr {max($ycx + $hhx, $ycf + $hhf, $ycl + $hhl) + 0.5 + 1.0}]
    # The widest row sets the width: the tail row, the resistor row, or for a
    # variant with few tail units the stage-1 row.
    set W [expr {max($xcl2 + $pc/2.0 + 1.0, $txc + $thw + 0.5, $xs1end + 0.5)}]

    # ---- X, XB, OP, ON buses ----
    # X and XB rise through the RS bank, in the gaps RS1|RS2 and RS4|RS3:
    # mirror images about the row's centre line.
    h2 $yX  [expr {[dict get $hx M1A] - 0.3}] [expr {[dict get $hx M3A] + 0.3}]
    h2 $yXB [expr {[dict get $hx M1A] - 0.3}] [expr {[dict get $hx M3A] + 0.3}]
    # The X/XB risers pass between two RS legs on met3, clear of the legs'
    # head metal (met1, 0.52 um apart at 2.85 um): with short legs the
    # heads sit level with the tracks, and a via1 there would not fit.
    via2 $xrX $yX;   v3 $xrX $yX $ybX;   via2 $xrX $ybX
    via2 $xrXB $yXB; v3 $xrXB $yXB $ybXB; via2 $xrXB $ybXB
    # X and XB share one span, and OP and ON another, so that each
    # coupling across the band (X-ON against XB-OP) has its mirror twin.
    set xb0 [expr {min($xRX1, $xrX, $xcf1 - $dfe) - 0.3}]
    set xb1 [expr {$xc6 + 0.24 + 0.3}]
    set xo0 [expr {$xcf1 + $dfe - 0.3}]
    h2 $ybX  $xb0 $xb1
    h2 $ybXB $xb0 $xb1
    h2 $ybOP $xo0 $W
    h2 $ybON $xo0 $W
    # RX: bottoms to X / XB, tops to VDD.
    v1 $xRX1 $ybX $rxbot;  via1 $xRX1 $ybX
    v1 $xRX2 $ybXB $rxbot; via1 $xRX2 $ybXB
    v1 $xRX1 $rxtop [expr {$ytop - 0.5}]
    v1 $xRX2 $rxtop [expr {$ytop - 0.5}]
    # RF ends (contacts of poly to li; mcon added here).
    foreach xcf [list $xcf1 $xcf2] yl [list $ybX $ybXB] yo [list $ybOP $ybON] {
        set xa [expr {$xcf - $dfe}]; set xb [expr {$xcf + $dfe}]
        mcon $xa $yfe; v1 $xa $yl $yfe; via1 $xa $yl
        mcon $xb $yfe; v1 $xb $yo $yfe; via1 $xb $yo
    }
    # RL: top end to VDD; the bottom end joins the drain's met3 drop to
    # OP / ON (below, at the same x).
    foreach xcl [list $xcl1 $xcl2] {
        set xa [expr {$xcl - $dle}]; set xb [expr {$xcl + $dle}]
        if {[g KRL] > 1} { mcon $xa $ylb; mcon $xb $ylt }
        via1 $xa $ylb; via2 $xa $ylb
        v1 $xb $ylt [expr {$ytop - 0.5}]
    }
    # XM5 XM6: gate strap on the bottom contacts down to X / XB; drain by
    # met3 down to OP / ON; sources joined in met2 and dropped in met3 to
    # the S2T track of the tail, outside the pair, away from the OP/ON drops.
    set xsrcs {}
    foreach xc [list $xc5 $xc6] xcl [list $xcl1 $xcl2] yg [list $ybX $ybXB] yo [list $ybOP $ybON] {
        # The gate drops from the right half of the strap in met1, the
        # drain in met3.
        set sb [expr {$yc5 - $wf2/2.0}]; set st [expr {$yc5 + $wf2/2.0}]
        set y1 [expr {$sb - 0.39}]
        # At short l the generator alternates the gate contacts top and
        # bottom, finger by finger (so at l = 0.15 as at 0.25): both
        # straps, joined right of the strips.
        gstrap $xc $nf2 $l2 $y1
        gstrap $xc $nf2 $l2 [expr {$st + 0.16}]
        set xj [expr {[strip_x $xc $nf2 $l2 $nf2] + 0.115 + 0.165 + 0.13}]
        r metal1 [finger_x $xc $nf2 $l2 0] $y1 [expr {$xj + 0.13}] [expr {$y1 + 0.23}]
        r metal1 [finger_x $xc $nf2 $l2 0] [expr {$st + 0.16}] [expr {$xj + 0.13}] [expr {$st + 0.39}]
        v1 $xj $y1 [expr {$st + 0.39}]
        set xgd [expr {$xc + 0.24}]
        v1 $xgd $yg [expr {$y1 + 0.23}]; via1 $xgd $yg
        set yd [expr {$yc5 + 0.5}]
        set ys [expr {$yc5 - 0.5}]
        # Sources drop outward (XM5 left, XM6 right), mirror images.
        # Each steps outward by 0.35 um while within 0.65 um of an R_S drop
        # or an X/XB riser that it crosses in the stage-1 and tail rows.
        if {$xc == $xc5} { set xsrc [expr {$xc - $hw5 - 0.3}]; set st2 -0.35 } else { set xsrc [expr {$xc + $hw5 + 0.3}]; set st2 0.35 }
        for {set try 0} {1} {incr try} {
            set hit 0
            foreach xo [list $xRS1 $xRS2 $xRS4 $xRS3 $xrX $xrXB] { if {abs($xsrc - $xo) < 0.65} { set hit 1 } }
            if {!$hit} { break }
            if {$try > 20} { error "preamp: no place for the stage-2 source drop" }
            set xsrc [expr {$xsrc + $st2}]
        }
        lappend xsrcs $xsrc
        # The drain, the RL's bottom end above and the OP (ON) bus below
        # share one met3 line at the RL's end.
        set xdd [expr {$xcl - $dle}]
        for {set k 0} {$k <= $nf2} {incr k} {
            set xs [strip_x $xc $nf2 $l2 $k]
            if {$k % 2 == 0} {
                via1 $xs $ys
            } else {
                via1 $xs $yd; via2 $xs $yd
                r metal3 [expr {min($xdd, $xs) - 0.15}] [expr {$yd - 0.165}] [expr {max($xdd, $xs) + 0.15}] [expr {$yd + 0.165}]
            }
        }
        v3 $xdd $yo $ylb; via2 $xdd $yo
        h2 $ys [expr {min($xsrc, [strip_x $xc $nf2 $l2 0])}] [expr {max($xsrc, [strip_x $xc $nf2 $l2 $nf2])}]
        via2 $xsrc $ys; v3 $xsrc $ys $yS2T; via2 $xsrc $yS2T
    }
    h2 $yS2T $txl [expr {max($txr, $xc6 + $hw5 + 0.3 + 0.2)}]

    # ---- resistor-row rings to VSS: one met3 drop to the rail ----
    # The ring is contacted at RX's left edge; the drop itself moves left of
    # it in 0.35 um steps (a met1 jog) while it lies within 0.65 um of
    # another met3 line it crosses (the R_S drops, the X/XB risers, the
    # stage-2 source drops): the variants move the R_S bank under it.
    set xtc [expr {$xcx - $hwx}]
    set xt $xtc
    set others [concat [list $xRS1 $xRS2 $xRS4 $xRS3 $xrX $xrXB] $xsrcs]
    for {set try 0} {1} {incr try} {
        set hit 0
        foreach xo $others { if {abs($xt - $xo) < 0.65} { set hit 1 } }
        if {!$hit} { break }
        if {$try > 20} { error "preamp: no place for the resistor row's VSS drop" }
        set xt [expr {$xt - 0.35}]
    }
    mcon $xtc [expr {$yr0 + 0.6}]
    if {$xt != $xtc} { r metal1 [expr {$xt - 0.13}] [expr {$yr0 + 0.6 - 0.16}] [expr {$xtc + 0.145}] [expr {$yr0 + 0.6 + 0.16}] }
    drop13 $xt [expr {$yr0 + 0.6}] 0.5
    via1 $xt 0.5

    # ---- rails ----
    r metal1 0 0 $W 1.0
    r metal1 0 [expr {$ytop - 1.0}] $W $ytop

    # ---- pins ----
    foreach n {INP INN RP RN VBN} {
        box_um 0 [expr {[set y$n] - 0.13}] 0.3 [expr {[set y$n] + 0.13}]
        label $n c metal2
    }
    box_um [expr {$W - 0.3}] [expr {$ybOP - 0.13}] $W [expr {$ybOP + 0.13}]
    label OP c metal2
    box_um [expr {$W - 0.3}] [expr {$ybON - 0.13}] $W [expr {$ybON + 0.13}]
    label ON c metal2
    box_um 0.2 0.2 1.0 0.8
    label VSS c metal1
    box_um 0.2 [expr {$ytop - 0.8}] 1.0 [expr {$ytop - 0.2}]
    label VDD c metal1
    set H $ytop
    foreach n {INP INN RP RN VBN} { dict set pins $n [list 0.15 [set y$n] metal2] }
    dict set pins OP [list [expr {$W - 0.15}] $ybOP metal2]
    dict set pins ON [list [expr {$W - 0.15}] $ybON metal2]
    dict set pins VSS [list 0.6 0.5 metal1]
    dict set pins VDD [list 0.6 [expr {$ytop - 0.5}] metal1]
    box_um 0 0 $W $ytop
    select clear
    puts "$cell: W = [f3 $W] um, H = [f3 $ytop] um"
}

}

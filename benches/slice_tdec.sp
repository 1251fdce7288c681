* slice_tdec: latch decision of the slice as drawn, CLKI to Q at 0.5 mV past its trip point
* Design review E2: the decision delay that the encoder's SDC takes as input
* delay, from the extracted slice (sa_range's figure is the schematic latch
* alone). One slice of each variant: k = 0 (slice_k0), k = +1 (slice_k1),
* k = +2 (slice_k2) and k = +3 (slice), with their references from the real ladder (1.3/0.9 V
* through 50 ohm each) and VBN from the real bias block fed 20 uA by a pfet
* current source, as benches/preamp_ac.sp builds them. The clock comes from
* a 50 ohm source with 60 ps edges into a bench inverter (1.5/3 um, the
* slice's share of the clock driver's last stage, as benches/sa_range.sp),
* so CLKI has a real edge. Q is loaded as in the whole ADC: 5 fF of wire at
* the top (spice/bukflash.spice), 3 fF at the encoder's pin
* (spice/encoder.spice) and one kit dfrtn_1 D input, the encoder's raw
* register, clocked by CLKI.
*
* 1. Trip point: the slice's own, by successive approximation (its drawn
*    offset is a few mV, so 0.5 mV about the tap threshold would not toggle
*    it): ten steps of two clock cycles over +-10 mV about k x 100 mV, the
*    decision of the second rising edge halving the window (0.02 mV left);
*    the four slices are searched in the same runs, each on its own inputs.
* 2. Decision: the input alternates trip + 0.5 mV, trip - 0.5 mV each cycle,
*    changing 0.5 ns after CLKI falls (50 ps ramps), for 8 cycles; Q must
*    toggle at every edge. The delay of each of edges 2..8 is CLKI 50% (at
*    the slice's pin) to Q 50%. One run holds the four slices, each at its
*    own trip point.
* Prints slice_tdec_ns (the worst over both directions and every slice in
* the list), and for each slice k: tdec_rise_K_ns (Q rising, input above),
* tdec_fall_K_ns (Q falling) and trip_K_mv. A wrong decision, or a trip
* point at an end of its window, stops the run on a failed measure.
*
* The slices: one instance block each below (inputs, slice, Q load, with K
* in its node names), one block each in the search, and K in the list of
* the decision's loop.
* Each slice is the variant that the whole ADC uses at its threshold.
vdd VDD 0 {vdd}
* References through the bench's 50 ohm.
vrp VRPS 0 {vrefp}
vrn VRNS 0 {vrefn}
rrp VRPS VREFP {rsrc}
rrn VRNS VREFN {rsrc}
vpd PD 0 0
xlad VDD 0 VREFP VREFN PD T1 T2 T3 T4 T5 T6 T7 TL TH ladder
* Bench current source: a pfet mirror on its own supply copy, 20 uA into IBIAS.
vddr VDDR 0 {vdd}
iref VBP 0 20u
xmpr VBP VBP VDDR VDDR sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib IBIAS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias VDD 0 IBIAS PD VBN bias
* Clock: 50 ohm source, 60 ps edges, inverted by one bench inverter a slice,
* so each CLKIK rises at about 1 ns and every period after it.
vck CKS 0 pulse({vdd} 0 1n 60p 60p {0.5/fclk-60p} {1/fclk})
rck CKS CKG {rsrc}
xmcn0 CLKI0 CKG 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmcp0 CLKI0 CKG VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcn1 CLKI1 CKG 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmcp1 CLKI1 CKG VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcn2 CLKI2 CKG 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmcp2 CLKI2 CKG VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcn3 CLKI3 CKG 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmcp3 CLKI3 CKG VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Shared stimulus: ALT alternates +0.5 / -0.5 mV (in mV units, +-0.5), the
* first level at edge 1, changing 0.5 ns after each CLKI fall; EN is 0 in
* the search and 1 in the decision run (set by alter).
valt ALT 0 pwl(0 0.5 3.5n 0.5 3.55n -0.5 7.5n -0.5 7.55n 0.5 11.5n 0.5 11.55n -0.5
+ 15.5n -0.5 15.55n 0.5 19.5n 0.5 19.55n -0.5 23.5n -0.5 23.55n 0.5 27.5n 0.5 27.55n -0.5
+ 31.5n -0.5 31.55n 0.5)
ven EN 0 dc 0
* ---- k = 0: RP = RN = T4; centre (DC differential, V) set by alter ----
vc0 C0 0 dc 0
bp0 P0S 0 v = vcm + (v(c0) + 1m*v(en)*v(alt))/2
bn0 N0S 0 v = vcm - (v(c0) + 1m*v(en)*v(alt))/2
rp0 P0S INP0 {rsrc}
rn0 N0S INN0 {rsrc}
xs0 VDD 0 INP0 INN0 T4 T4 VBN CLKI0 Q0 QB0 OP0 ON0 slice_k0
cwq0 Q0 0 8f
xl0 CLKI0 Q0 VDD 0 0 VDD VDD LQ0 sky130_fd_sc_hd__dfrtn_1
* ---- k = +1: RP = T5, RN = T3 ----
vc1 C1 0 dc 0
bp1 P1S 0 v = vcm + (v(c1) + 1m*v(en)*v(alt))/2
bn1 N1S 0 v = vcm - (v(c1) + 1m*v(en)*v(alt))/2
rp1 P1S INP1 {rsrc}
rn1 N1S INN1 {rsrc}
xs1 VDD 0 INP1 INN1 T5 T3 VBN CLKI1 Q1 QB1 OP1 ON1 slice_k1
cwq1 Q1 0 8f
xl1 CLKI1 Q1 VDD 0 0 VDD VDD LQ1 sky130_fd_sc_hd__dfrtn_1
* ---- k = +2: RP = T6, RN = T2 ----
vc2 C2 0 dc 0
bp2 P2S 0 v = vcm + (v(c2) + 1m*v(en)*v(alt))/2
bn2 N2S 0 v = vcm - (v(c2) + 1m*v(en)*v(alt))/2
rp2 P2S INP2 {rsrc}
rn2 N2S INN2 {rsrc}
xs2 VDD 0 INP2 INN2 T6 T2 VBN CLKI2 Q2 QB2 OP2 ON2 slice_k2
cwq2 Q2 0 8f
xl2 CLKI2 Q2 VDD 0 0 VDD VDD LQ2 sky130_fd_sc_hd__dfrtn_1
* ---- k = +3: RP = T7, RN = T1 ----
vc3 C3 0 dc 0
bp3 P3S 0 v = vcm + (v(c3) + 1m*v(en)*v(alt))/2
bn3 N3S 0 v = vcm - (v(c3) + 1m*v(en)*v(alt))/2
rp3 P3S INP3 {rsrc}
rn3 N3S INN3 {rsrc}
xs3 VDD 0 INP3 INN3 T7 T1 VBN CLKI3 Q3 QB3 OP3 ON3 slice
cwq3 Q3 0 8f
xl3 CLKI3 Q3 VDD 0 0 VDD VDD LQ3 sky130_fd_sc_hd__dfrtn_1
.save v(vdd) v(clki0) v(clki1) v(clki2) v(clki3) v(q0) v(q1) v(q2) v(q3)
.control
set tdw = 0
* 1. trip points of the four slices at once: +-10 mV about k x 100 mV,
* ten halvings of each window
alter ven dc = 0
let wlo0 = 0*0.1 - 0.01
let whi0 = 0*0.1 + 0.01
set lo0 = "$&wlo0"
set hi0 = "$&whi0"
set wlov0 = "$&wlo0"
set whiv0 = "$&whi0"
let wlo1 = 1*0.1 - 0.01
let whi1 = 1*0.1 + 0.01
set lo1 = "$&wlo1"
set hi1 = "$&whi1"
set wlov1 = "$&wlo1"
set whiv1 = "$&whi1"
let wlo2 = 2*0.1 - 0.01
let whi2 = 2*0.1 + 0.01
set lo2 = "$&wlo2"
set hi2 = "$&whi2"
set wlov2 = "$&wlo2"
set whiv2 = "$&whi2"
let wlo3 = 3*0.1 - 0.01
let whi3 = 3*0.1 + 0.01
set lo3 = "$&wlo3"
set hi3 = "$&whi3"
set wlov3 = "$&wlo3"
set whiv3 = "$&whi3"
repeat 10
  let m0 = ($lo0 + $hi0)/2
  set mv0 = "$&m0"
  alter vc0 dc = m0
  let m1 = ($lo1 + $hi1)/2
  set mv1 = "$&m1"
  alter vc1 dc = m1
  let m2 = ($lo2 + $hi2)/2
  set mv2 = "$&m2"
  alter vc2 dc = m2
  let m3 = ($lo3 + $hi3)/2
  set mv3 = "$&m3"
  alter vc3 dc = m3
  tran 50p 8.4n
  meas tran vh find v(vdd) at=8.3n > /dev/null
  meas tran dq0 find v(q0) at=8.3n > /dev/null
  if dq0 gt vh/2
    set hi0 = "$mv0"
  else
    set lo0 = "$mv0"
  end
  meas tran dq1 find v(q1) at=8.3n > /dev/null
  if dq1 gt vh/2
    set hi1 = "$mv1"
  else
    set lo1 = "$mv1"
  end
  meas tran dq2 find v(q2) at=8.3n > /dev/null
  if dq2 gt vh/2
    set hi2 = "$mv2"
  else
    set lo2 = "$mv2"
  end
  meas tran dq3 find v(q3) at=8.3n > /dev/null
  if dq3 gt vh/2
    set hi3 = "$mv3"
  else
    set lo3 = "$mv3"
  end
end
let trip0 = ($lo0 + $hi0)/2
set tripv0 = "$&trip0"
* within 0.1 mV of an end of its window: the trip point lies outside it
let out0 = (trip0 lt $wlov0 + 1e-4) or (trip0 gt $whiv0 - 1e-4)
if out0
  echo "slice_tdec: the trip point of slice 0 lies at an end of its +-10 mV window"
  meas tran window_end find v(nonexistent_node) at=1n
end
alter vc0 dc = $tripv0
let tripmv0 = trip0*1e3
echo "trip_0_mv = $&tripmv0"
let trip1 = ($lo1 + $hi1)/2
set tripv1 = "$&trip1"
* within 0.1 mV of an end of its window: the trip point lies outside it
let out1 = (trip1 lt $wlov1 + 1e-4) or (trip1 gt $whiv1 - 1e-4)
if out1
  echo "slice_tdec: the trip point of slice 1 lies at an end of its +-10 mV window"
  meas tran window_end find v(nonexistent_node) at=1n
end
alter vc1 dc = $tripv1
let tripmv1 = trip1*1e3
echo "trip_1_mv = $&tripmv1"
let trip2 = ($lo2 + $hi2)/2
set tripv2 = "$&trip2"
* within 0.1 mV of an end of its window: the trip point lies outside it
let out2 = (trip2 lt $wlov2 + 1e-4) or (trip2 gt $whiv2 - 1e-4)
if out2
  echo "slice_tdec: the trip point of slice 2 lies at an end of its +-10 mV window"
  meas tran window_end find v(nonexistent_node) at=1n
end
alter vc2 dc = $tripv2
let tripmv2 = trip2*1e3
echo "trip_2_mv = $&tripmv2"
let trip3 = ($lo3 + $hi3)/2
set tripv3 = "$&trip3"
* within 0.1 mV of an end of its window: the trip point lies outside it
let out3 = (trip3 lt $wlov3 + 1e-4) or (trip3 gt $whiv3 - 1e-4)
if out3
  echo "slice_tdec: the trip point of slice 3 lies at an end of its +-10 mV window"
  meas tran window_end find v(nonexistent_node) at=1n
end
alter vc3 dc = $tripv3
let tripmv3 = trip3*1e3
echo "trip_3_mv = $&tripmv3"
* 2. decision delays, every slice at its trip +- 0.5 mV at once
alter ven dc = 1
tran 2p 34n 0 10p
foreach k 0 1 2 3
  let vh = v(vdd)[0]/2
  let tr = 0
  let tf = 0
  * edge 2 sees the input below the trip point, then it alternates
  let qexp = 0
  let n = 2
  while n le 8
    meas tran tck when v(clki$k)=$&vh rise=$&n > /dev/null
    let tqs = tck + 1.8n
    meas tran qs find v(q$k) at=$&tqs > /dev/null
    let qgot = qs gt vh
    if qexp ne qgot
      echo "slice_tdec: slice $k decided wrong at edge $&n"
      meas tran wrong_decision find v(nonexistent_node) at=1n
    end
    meas tran tq when v(q$k)=$&vh cross=1 td=$&tck > /dev/null
    let d = tq - tck
    if qexp
      if d gt tr
        let tr = d
      end
    else
      if d gt tf
        let tf = d
      end
    end
    let qexp = 1 - qexp
    let n = n + 1
  end
  let trns = tr*1e9
  let tfns = tf*1e9
  echo "tdec_rise_{$k}_ns = $&trns"
  echo "tdec_fall_{$k}_ns = $&tfns"
  let w = (tr gt tf)*tr + (tr le tf)*tf
  if w gt $tdw
    set tdw = "$&w"
  end
end
let slice_tdec_ns = $tdw*1e9
echo "slice_tdec_ns = $&slice_tdec_ns"
.endc
.end

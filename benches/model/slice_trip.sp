* model slice_trip: trip points, clock delays and decision delays of the
* seven comparator slices (and, with m4 = 1, of the six interpolating latches
* and the two end slices), each preamp's gain and band, for the real-number
* model (model/bukflash_model.sv). Run by scripts/model_bench.py, which puts
* $SIGNOFF_HEADER, $SIGNOFF_NETLIST (the slices extracted from the drawn
* layout; ladder, bias, clock driver, interpolating latch and end slice from
* their schematics) and the .param lines below it (nround, full, m4, lo1..lo15,
* w1..w15) in front of this file.
*
* The circuit is the whole ADC of spice/bukflash.spice with each slice's
* input pair split out: the real ladder between the bench's references
* through 50 ohm, the real bias block fed 20 uA by the bench's pfet source
* (as benches/adc_fixture.inc), the real clock driver from a 250 MHz, 70 ps-
* edge clock through 50 ohm with MODE4 at m4 x VDD, the six interpolating
* latches on the slices' OP/ON and the two end slices on TL/TH, a kit
* flip-flop input on each Q, as the encoder's. m4 = 0 (model_tt, model_sine):
* 3-bit mode, CLKI4 low, the latches and end slices are loads only.
*
* Targets are named by the encoder's thermometer bit T[j], j = 1..15, 4-bit
* threshold (j - 8) x 50 mV: T[2m] is slice m (RP = Tm, RN = T(8-m)), T[2m+1]
* the interpolating latch between slices m and m+1, T[1] and T[15] the end
* slices (RP, RN = TL, TH and TH, TL). Slice m's input, through 50 ohm on
* each leg at common mode vcm, is d_m(t) = cs_m + ws_m x s(t), each end
* slice's ce + we x s(t), with s(t) a shared bench waveform (s = 0, 1, .. 8
* in steps, or the delay pattern). An interpolating latch sees two slices'
* preamps, so it is searched with both slices on one input. Phases:
*   1  slices (T2 .. T14) on their own inputs, and with m4 the end slices
*   2  (m4) latches T3, T7, T11: slices 1-2, 3-4 and 5-6 share an input
*   3  (m4) latches T5, T9, T13: slices 2-3, 4-5 and 6-7 share an input
* (the latches between the other pairs see two unequal inputs and are not
* read in that phase).
*
* Search (rounds 1..nround of each phase): the input of a target steps
* through nine levels L_i = lo_j + i w_j (i = 0..8), one a clock cycle,
* changing at the clock's falling edge (50 ps ramp; the preamp, tau about
* 0.25 ns, settles in the 2 ns left), sampled at rising edges 1..9. The
* decision of edge i is Q read 0.1 ns before edge i+1. The count z of 0
* decisions places the trip point in (L_(z-1), L_z]; the next round searches
* that interval with w / 7, from one of its steps below L_(z-1): a trip point
* within a hair of L_(z-1) may decide either way there. z = 0 or 9 (the trip
* point outside the levels) is printed as a flag (scripts/model_bench.py,
* search: searched again when the first round's, noted when a later one's).
* After round r the interval is 8 w_j / 7^r wide.
*
* With full = 1 (the nominal run) more runs follow; a mismatch sample
* (full = 0) stops after the search.
* Delay runs (one a phase): inputs at trip_j + s(t) x 1 mV with s = +5, -5,
* +5, -5, +0.5, -0.5, +0.5, -0.5 (edges 1..8): Q toggles every cycle. Prints
* the CLK pin to CLKI delay (and to CLKI4 with m4; 50% to 50%, rising), and
* for each target the delay from its clock (CLKI or CLKI4) to Q (50% to
* 50%) at 5 mV and at 0.5 mV of input overdrive, the worse of the rising and
* falling Q of each.
* AC: inputs held at the trip points, CLKI and CLKI4 low at the operating
* point (the StrongARMs in reset, as the latch sits while its preamp
* settles), 1 V of differential AC on every slice (and end slice) at once
* (0.5 V on each leg in antiphase, through the 50 ohm): each preamp's gain
* V(OP)-V(ON) at 1 MHz, its -3 dB frequency, its phase lag there (against
* 1 MHz), and its peaking. With m4, a .noise run of each end preamp: its
* output noise V(OP)-V(ON) from 1 MHz to 10 GHz over its gain (a .noise
* estimate, as comp_noise's preamp part).
* Each round also prints the mean tap differences over the run (tap_tj:
* V(RP) - V(RN) of target j's preamp; the kickback of the round's decisions
* moves them by tens of uV) and the same differences at the run's operating
* point, clock low (optap_tj, uV): the ladder's own DC, which no input level
* moves, so that a mismatch sample's rounds can be checked to share one draw.
vdd VDD 0 {vdd}
vrp VRPS 0 {vrefp}
vrn VRNS 0 {vrefn}
rrp VRPS VREFP {rsrc}
rrn VRNS VREFN {rsrc}
vpd PD 0 0
vm4 MODE4 0 {m4*vdd}
xlad VDD 0 VREFP VREFN PD T1 T2 T3 T4 T5 T6 T7 TL TH ladder
* Bench current reference: 20 uA mirrored by a pfet_01v8 source on its own supply.
vddr VDDR 0 {vdd}
iref VBP 0 20u
xmpr VBP VBP VDDR VDDR sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vddib VDDIB 0 {vdd}
xmib IBIAS VBP VDDIB VDDIB sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias VDD 0 IBIAS PD VBN bias
* Clock: 0/VDD, 70 ps edges, through 50 ohm, into the macro's clock driver.
vclk CLKS 0 pulse(0 {vdd} 0.5n 70p 70p {0.5/fclk-70p} {1/fclk})
rclk CLKS CLK {rsrc}
xclk VDD 0 CLK PD MODE4 CLKI CLKIB CLKI4 clkdrv
* Shared stimulus s(t): staircase (mode 0) or delay pattern (mode 1), each
* level held from the falling clock edge before its sampling edge (edge i
* crosses 50% at 0.535 ns + i x 4 ns).
.param tper={1/fclk} tf={0.535n - 0.5/fclk} mode=0
.param cs1=0 cs2=0 cs3=0 cs4=0 cs5=0 cs6=0 cs7=0 ws1=0 ws2=0 ws3=0 ws4=0 ws5=0 ws6=0 ws7=0
.param ce1=0 ce15=0 we1=0 we15=0
vstair STAIR 0 pwl(0 0 {tf+2*tper} 0 {tf+2*tper+50p} 1 {tf+3*tper} 1 {tf+3*tper+50p} 2
+ {tf+4*tper} 2 {tf+4*tper+50p} 3 {tf+5*tper} 3 {tf+5*tper+50p} 4 {tf+6*tper} 4 {tf+6*tper+50p} 5
+ {tf+7*tper} 5 {tf+7*tper+50p} 6 {tf+8*tper} 6 {tf+8*tper+50p} 7 {tf+9*tper} 7 {tf+9*tper+50p} 8)
valt ALT 0 pwl(0 5 {tf+2*tper} 5 {tf+2*tper+50p} -5 {tf+3*tper} -5 {tf+3*tper+50p} 5
+ {tf+4*tper} 5 {tf+4*tper+50p} -5 {tf+5*tper} -5 {tf+5*tper+50p} 0.5 {tf+6*tper} 0.5 {tf+6*tper+50p} -0.5
+ {tf+7*tper} -0.5 {tf+7*tper+50p} 0.5 {tf+8*tper} 0.5 {tf+8*tper+50p} -0.5)
bs S 0 v = (1-mode)*v(stair) + mode*v(alt)
* Slice m's input: cs_m + ws_m s(t) differential about vcm, each leg through a
* 0 V source that carries the AC drive, then 50 ohm; the end slices' alike.
bp1 P1B 0 v = vcm + (cs1 + ws1*v(s))/2
bn1 N1B 0 v = vcm - (cs1 + ws1*v(s))/2
bp2 P2B 0 v = vcm + (cs2 + ws2*v(s))/2
bn2 N2B 0 v = vcm - (cs2 + ws2*v(s))/2
bp3 P3B 0 v = vcm + (cs3 + ws3*v(s))/2
bn3 N3B 0 v = vcm - (cs3 + ws3*v(s))/2
bp4 P4B 0 v = vcm + (cs4 + ws4*v(s))/2
bn4 N4B 0 v = vcm - (cs4 + ws4*v(s))/2
bp5 P5B 0 v = vcm + (cs5 + ws5*v(s))/2
bn5 N5B 0 v = vcm - (cs5 + ws5*v(s))/2
bp6 P6B 0 v = vcm + (cs6 + ws6*v(s))/2
bn6 N6B 0 v = vcm - (cs6 + ws6*v(s))/2
bp7 P7B 0 v = vcm + (cs7 + ws7*v(s))/2
bn7 N7B 0 v = vcm - (cs7 + ws7*v(s))/2
bpe1 PE1B 0 v = vcm + (ce1 + we1*v(s))/2
bne1 NE1B 0 v = vcm - (ce1 + we1*v(s))/2
bpe15 PE15B 0 v = vcm + (ce15 + we15*v(s))/2
bne15 NE15B 0 v = vcm - (ce15 + we15*v(s))/2
vap1 P1S P1B dc 0 ac 0.5
van1 N1S N1B dc 0 ac 0.5 180
vap2 P2S P2B dc 0 ac 0.5
van2 N2S N2B dc 0 ac 0.5 180
vap3 P3S P3B dc 0 ac 0.5
van3 N3S N3B dc 0 ac 0.5 180
vap4 P4S P4B dc 0 ac 0.5
van4 N4S N4B dc 0 ac 0.5 180
vap5 P5S P5B dc 0 ac 0.5
van5 N5S N5B dc 0 ac 0.5 180
vap6 P6S P6B dc 0 ac 0.5
van6 N6S N6B dc 0 ac 0.5 180
vap7 P7S P7B dc 0 ac 0.5
van7 N7S N7B dc 0 ac 0.5 180
vape1 PE1S PE1B dc 0 ac 0.5
vane1 NE1S NE1B dc 0 ac 0.5 180
vape15 PE15S PE15B dc 0 ac 0.5
vane15 NE15S NE15B dc 0 ac 0.5 180
rp1 P1S INP1 {rsrc}
rn1 N1S INN1 {rsrc}
rp2 P2S INP2 {rsrc}
rn2 N2S INN2 {rsrc}
rp3 P3S INP3 {rsrc}
rn3 N3S INN3 {rsrc}
rp4 P4S INP4 {rsrc}
rn4 N4S INN4 {rsrc}
rp5 P5S INP5 {rsrc}
rn5 N5S INN5 {rsrc}
rp6 P6S INP6 {rsrc}
rn6 N6S INN6 {rsrc}
rp7 P7S INP7 {rsrc}
rn7 N7S INN7 {rsrc}
rpe1 PE1S INPE1 {rsrc}
rne1 NE1S INNE1 {rsrc}
rpe15 PE15S INPE15 {rsrc}
rne15 NE15S INNE15 {rsrc}
*   slice VDD VSS INP   INN   RP RN VBN CLKI Q    QB    OP  ON
xs1 VDD 0 INP1 INN1 T1 T7 VBN CLKI TH2  THB2  OP1 ON1 slice
xs2 VDD 0 INP2 INN2 T2 T6 VBN CLKI TH4  THB4  OP2 ON2 slice_k2
xs3 VDD 0 INP3 INN3 T3 T5 VBN CLKI TH6  THB6  OP3 ON3 slice_k1
xs4 VDD 0 INP4 INN4 T4 T4 VBN CLKI TH8  THB8  OP4 ON4 slice_k0
xs5 VDD 0 INP5 INN5 T5 T3 VBN CLKI TH10 THB10 OP5 ON5 slice_k1
xs6 VDD 0 INP6 INN6 T6 T2 VBN CLKI TH12 THB12 OP6 ON6 slice_k2
xs7 VDD 0 INP7 INN7 T7 T1 VBN CLKI TH14 THB14 OP7 ON7 slice
*   interp VDD VSS AP  AN  BP  BN  CLKI4 Q    QB
xi1 VDD 0 OP1 ON1 OP2 ON2 CLKI4 TH3  THB3  interp
xi2 VDD 0 OP2 ON2 OP3 ON3 CLKI4 TH5  THB5  interp
xi3 VDD 0 OP3 ON3 OP4 ON4 CLKI4 TH7  THB7  interp
xi4 VDD 0 OP4 ON4 OP5 ON5 CLKI4 TH9  THB9  interp
xi5 VDD 0 OP5 ON5 OP6 ON6 CLKI4 TH11 THB11 interp
xi6 VDD 0 OP6 ON6 OP7 ON7 CLKI4 TH13 THB13 interp
*   slice_end VDD VSS INP    INN    RP RN VBN CLKI  Q    QB    MODE4
xe1  VDD 0 INPE1  INNE1  TL TH VBN CLKI4 TH1  THB1  MODE4 slice_end
xe15 VDD 0 INPE15 INNE15 TH TL VBN CLKI4 TH15 THB15 MODE4 slice_end
* Q loaded by the encoder's flip-flop input (a kit flip-flop clocked by CLKI),
* as benches/comp_offset.sp does: the encoder itself would add a third to
* the run time and is judged by enc_spice and the whole ADC.
xl1 CLKI TH1 0 0 VDD VDD LQ1 sky130_fd_sc_hd__dfxtp_1
xl2 CLKI TH2 0 0 VDD VDD LQ2 sky130_fd_sc_hd__dfxtp_1
xl3 CLKI TH3 0 0 VDD VDD LQ3 sky130_fd_sc_hd__dfxtp_1
xl4 CLKI TH4 0 0 VDD VDD LQ4 sky130_fd_sc_hd__dfxtp_1
xl5 CLKI TH5 0 0 VDD VDD LQ5 sky130_fd_sc_hd__dfxtp_1
xl6 CLKI TH6 0 0 VDD VDD LQ6 sky130_fd_sc_hd__dfxtp_1
xl7 CLKI TH7 0 0 VDD VDD LQ7 sky130_fd_sc_hd__dfxtp_1
xl8 CLKI TH8 0 0 VDD VDD LQ8 sky130_fd_sc_hd__dfxtp_1
xl9 CLKI TH9 0 0 VDD VDD LQ9 sky130_fd_sc_hd__dfxtp_1
xl10 CLKI TH10 0 0 VDD VDD LQ10 sky130_fd_sc_hd__dfxtp_1
xl11 CLKI TH11 0 0 VDD VDD LQ11 sky130_fd_sc_hd__dfxtp_1
xl12 CLKI TH12 0 0 VDD VDD LQ12 sky130_fd_sc_hd__dfxtp_1
xl13 CLKI TH13 0 0 VDD VDD LQ13 sky130_fd_sc_hd__dfxtp_1
xl14 CLKI TH14 0 0 VDD VDD LQ14 sky130_fd_sc_hd__dfxtp_1
xl15 CLKI TH15 0 0 VDD VDD LQ15 sky130_fd_sc_hd__dfxtp_1
* Estimated wire loads, as in spice/bukflash.spice: each thermometer line,
* and each preamp output's wire to the interpolating latches beside it.
CwTH1 TH1 0 5f
CwTH2 TH2 0 5f
CwTH3 TH3 0 5f
CwTH4 TH4 0 5f
CwTH5 TH5 0 5f
CwTH6 TH6 0 5f
CwTH7 TH7 0 5f
CwTH8 TH8 0 5f
CwTH9 TH9 0 5f
CwTH10 TH10 0 5f
CwTH11 TH11 0 5f
CwTH12 TH12 0 5f
CwTH13 TH13 0 5f
CwTH14 TH14 0 5f
CwTH15 TH15 0 5f
CwOP1 OP1 0 2.5f
CwON1 ON1 0 2.5f
CwOP2 OP2 0 2.5f
CwON2 ON2 0 2.5f
CwOP3 OP3 0 2.5f
CwON3 ON3 0 2.5f
CwOP4 OP4 0 2.5f
CwON4 ON4 0 2.5f
CwOP5 OP5 0 2.5f
CwON5 ON5 0 2.5f
CwOP6 OP6 0 2.5f
CwON6 ON6 0 2.5f
CwOP7 OP7 0 2.5f
CwON7 ON7 0 2.5f
.csparam nround={nround}
.csparam full={full}
.csparam m4c={m4}
.csparam vddc={vdd}
.csparam tperc={1/fclk}
.csparam ilo1={lo1}
.csparam ilo2={lo2}
.csparam ilo3={lo3}
.csparam ilo4={lo4}
.csparam ilo5={lo5}
.csparam ilo6={lo6}
.csparam ilo7={lo7}
.csparam ilo8={lo8}
.csparam ilo9={lo9}
.csparam ilo10={lo10}
.csparam ilo11={lo11}
.csparam ilo12={lo12}
.csparam ilo13={lo13}
.csparam ilo14={lo14}
.csparam ilo15={lo15}
.csparam iw1={w1}
.csparam iw2={w2}
.csparam iw3={w3}
.csparam iw4={w4}
.csparam iw5={w5}
.csparam iw6={w6}
.csparam iw7={w7}
.csparam iw8={w8}
.csparam iw9={w9}
.csparam iw10={w10}
.csparam iw11={w11}
.csparam iw12={w12}
.csparam iw13={w13}
.csparam iw14={w14}
.csparam iw15={w15}
.control
save v(clk) v(clki) v(clki4) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(tl) v(th)
save v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(th7) v(th8) v(th9) v(th10) v(th11) v(th12) v(th13) v(th14) v(th15)
save v(op1) v(on1) v(op2) v(on2) v(op3) v(on3) v(op4) v(on4)
save v(op5) v(on5) v(op6) v(on6) v(op7) v(on7) v(xe1.op) v(xe1.on) v(xe15.op) v(xe15.on)
* State lives in the const plot, which every later plot reads.
setplot const
let vh = vddc/2
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let lo$j = ilo$j
  let w$j = iw$j
  let trip$j = 0
  let g$j = 0
end
let r = 1
let rr = 1
* Each phase: the targets it reads (tg) and the target whose level each
* slice m = 1..7 takes (imap); the end slices always take T1's and T15's.
let nph = 1
if m4c eq 1
  let nph = 3
end
let ph = 1
* ---- search rounds ----
while ph le nph
  if ph eq 1
    set tg = ( 2 4 6 8 10 12 14 )
    if m4c eq 1
      set tg = ( 2 4 6 8 10 12 14 1 15 )
    end
    set imap = ( 2 4 6 8 10 12 14 )
  end
  if ph eq 2
    set tg = ( 3 7 11 )
    set imap = ( 3 3 7 7 11 11 14 )
  end
  if ph eq 3
    set tg = ( 5 9 13 )
    set imap = ( 2 5 5 9 9 13 13 )
  end
  let cur = const.ph
  echo "phase = $&cur"
  let const.r = 1
  while r le nround
    foreach m 1 2 3 4 5 6 7
      set jj = $imap[$m]
      let cur = const.lo$jj
      alterparam cs$m = $&cur
      let cur = const.w$jj
      alterparam ws$m = $&cur
    end
    foreach j 1 15
      let cur = const.lo$j
      alterparam ce$j = $&cur
      let cur = const.w$j
      alterparam we$j = $&cur
    end
    alterparam mode = 0
    reset
    tran 100p 40.6n
    let cur = const.rr
    echo "round = $&cur"
    let tap_t2 = mean(v(t1) - v(t7))
    let tap_t4 = mean(v(t2) - v(t6))
    let tap_t6 = mean(v(t3) - v(t5))
    let tap_t8 = mean(v(t4) - v(t4))
    let tap_t10 = mean(v(t5) - v(t3))
    let tap_t12 = mean(v(t6) - v(t2))
    let tap_t14 = mean(v(t7) - v(t1))
    let tap_t1 = mean(v(tl) - v(th))
    let tap_t15 = mean(v(th) - v(tl))
    let optap_t2 = (v(t1)[0] - v(t7)[0])*1e6
    let optap_t4 = (v(t2)[0] - v(t6)[0])*1e6
    let optap_t6 = (v(t3)[0] - v(t5)[0])*1e6
    let optap_t8 = (v(t4)[0] - v(t4)[0])*1e6
    let optap_t10 = (v(t5)[0] - v(t3)[0])*1e6
    let optap_t12 = (v(t6)[0] - v(t2)[0])*1e6
    let optap_t14 = (v(t7)[0] - v(t1)[0])*1e6
    let optap_t1 = (v(tl)[0] - v(th)[0])*1e6
    let optap_t15 = (v(th)[0] - v(tl)[0])*1e6
    foreach j 2 4 6 8 10 12 14 1 15
      let cur = tap_t$j
      echo "tap_t$j = $&cur"
      let cur = optap_t$j
      echo "optap_t$j = $&cur"
    end
    foreach j $tg
      let z = 0
      let i = 0
      while i le 8
        let tq = 0.535n + (i + 2)*tperc - 0.1n
        meas tran qv find v(th$j) at=$&tq > /dev/null
        if qv lt vh
          let z = z + 1
        end
        let i = i + 1
      end
      echo "zeros_t$j = $&z"
      if z eq 0
        let z = 1
      end
      if z eq 9
        let z = 8
      end
      let const.lo$j = const.lo$j + (z - 1)*const.w$j - const.w$j/7
      let const.w$j = const.w$j/7
    end
    let const.r = const.r + 1
    let const.rr = const.rr + 1
  end
  let const.ph = const.ph + 1
end
* The trip point: the middle of the last interval [lo, lo + 8 w].
setplot const
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let const.trip$j = const.lo$j + 4*const.w$j
end
foreach j 2 4 6 8 10 12 14
  let cur = const.trip$j
  echo "trip_t$j = $&cur"
end
if m4c eq 1
  foreach j 1 3 5 7 9 11 13 15
    let cur = const.trip$j
    echo "trip_t$j = $&cur"
  end
end
if full eq 1
* ---- delay rounds, one a phase ----
let const.ph = 1
while ph le nph
  if ph eq 1
    set tg = ( 2 4 6 8 10 12 14 )
    if m4c eq 1
      set tg = ( 2 4 6 8 10 12 14 1 15 )
    end
    set imap = ( 2 4 6 8 10 12 14 )
  end
  if ph eq 2
    set tg = ( 3 7 11 )
    set imap = ( 3 3 7 7 11 11 14 )
  end
  if ph eq 3
    set tg = ( 5 9 13 )
    set imap = ( 2 5 5 9 9 13 13 )
  end
  foreach m 1 2 3 4 5 6 7
    set jj = $imap[$m]
    let cur = const.trip$jj
    alterparam cs$m = $&cur
    alterparam ws$m = 1e-3
  end
  foreach j 1 15
    let cur = const.trip$j
    alterparam ce$j = $&cur
    alterparam we$j = 1e-3
  end
  alterparam mode = 1
  reset
  tran 100p 36.6n
  if ph eq 1
* CLK edge e (0.535 ns + e x 4 ns) is CLKI's rising edge e + 1.
    meas tran tck trig v(clk) val=$&vh rise=3 targ v(clki) val=$&vh rise=3 > /dev/null
    let tclk_ps = tck*1e12
    echo "tclk_ps = $&tclk_ps"
    if m4c eq 1
      meas tran tck4 trig v(clk) val=$&vh rise=3 targ v(clki4) val=$&vh rise=3 > /dev/null
      let tclk4_ps = tck4*1e12
      echo "tclk4_ps = $&tclk4_ps"
    end
  end
  foreach j $tg
    let d5 = 0
    let d05 = 0
    let e = 2
    while e le 8
      let ri = e + 1
      let par = $j - 2*floor($j/2)
      if par eq 0
        meas tran tc when v(clki)=$&vh rise=$&ri > /dev/null
      else
        meas tran tc when v(clki4)=$&vh rise=$&ri > /dev/null
      end
      meas tran tq when v(th$j)=$&vh cross=1 td=$&tc > /dev/null
      let dt = tq - tc
      if e le 4
        if dt gt d5
          let d5 = dt
        end
      else
        if dt gt d05
          let d05 = dt
        end
      end
      let e = e + 1
    end
    let d5ps = d5*1e12
    let d05ps = d05*1e12
    echo "tdec5_ps_t$j = $&d5ps"
    echo "tdec05_ps_t$j = $&d05ps"
  end
  let const.ph = const.ph + 1
end
* ---- AC at the trip points, CLKI and CLKI4 low at the operating point ----
foreach m 1 2 3 4 5 6 7
  alterparam ws$m = 0
end
set imap = ( 2 4 6 8 10 12 14 )
foreach m 1 2 3 4 5 6 7
  set jj = $imap[$m]
  let cur = const.trip$jj
  alterparam cs$m = $&cur
end
foreach j 1 15
  let cur = const.trip$j
  alterparam ce$j = $&cur
  alterparam we$j = 0
end
alterparam mode = 0
reset
ac dec 50 1e6 2e10
let dop2 = v(op1) - v(on1)
let dop4 = v(op2) - v(on2)
let dop6 = v(op3) - v(on3)
let dop8 = v(op4) - v(on4)
let dop10 = v(op5) - v(on5)
let dop12 = v(op6) - v(on6)
let dop14 = v(op7) - v(on7)
let dop1 = v(xe1.op) - v(xe1.on)
let dop15 = v(xe15.op) - v(xe15.on)
set tg = ( 2 4 6 8 10 12 14 )
if m4c eq 1
  set tg = ( 2 4 6 8 10 12 14 1 15 )
end
foreach j $tg
  let gmag = mag(dop$j)
  let gph = cph(dop$j)
  meas ac alf find gmag at=1e6 > /dev/null
  meas ac plf find gph at=1e6 > /dev/null
  meas ac amax max gmag > /dev/null
  let ahalf = alf/sqrt(2)
  meas ac fm3 when gmag=$&ahalf fall=1 > /dev/null
  meas ac pm3 find gph at=$&fm3 > /dev/null
  let pkdb = 20*log10(amax/alf)
  let lagd = (plf - pm3)*180/pi
  let const.g$j = alf
  echo "gain_t$j = $&alf"
  echo "f3db_t$j = $&fm3"
  echo "lag3_deg_t$j = $&lagd"
  echo "peak_db_t$j = $&pkdb"
end
* ---- the end preamps' noise (.noise estimate), m4 only ----
if m4c eq 1
  noise v(xe1.op, xe1.on) vape1 dec 20 1e6 1e10
  let vnpre = onoise_total/const.g1*1e3
  echo "vnpre_t1_mv = $&vnpre"
  noise v(xe15.op, xe15.on) vape15 dec 20 1e6 1e10
  let vnpre = onoise_total/const.g15*1e3
  echo "vnpre_t15_mv = $&vnpre"
end
end
echo "slice_trip_done = 1"
.endc
.end

* model slice_trip: trip points, clock delay and decision delay of the seven
* comparator slices, each at its own tap pair, for the real-number model
* (model/bukflash_model.sv). Run by scripts/model_bench.py, which puts
* $SIGNOFF_HEADER, $SIGNOFF_NETLIST (the slice extracted from the drawn
* layout; ladder, bias and clock driver from their schematics) and the
* .param lines below it (lo1..lo7, w1..w7, nround) in front of this file.
*
* The circuit is the whole ADC with each slice's input pair split out: the
* real ladder between the bench's references through 50 ohm, the real bias
* block fed 20 uA by the bench's pfet source (as benches/adc_fixture.inc),
* the real clock driver from a 250 MHz, 70 ps-edge clock through 50 ohm, and
* a kit flip-flop input on each Q, as the encoder's. Slice j takes RP = Tj, RN = T(8-j) and its own input, through 50 ohm
* on each leg, at common mode vcm: d_j(t) = c_j + w_j x s(t), with s(t) a
* shared bench waveform (s = 0, 1, .. 8 in steps, or the delay pattern).
*
* Search (rounds 1..nround): the input steps through nine levels
* L_i = lo_j + i w_j (i = 0..8), one a clock cycle, changing at the clock's
* falling edge (50 ps ramp; the preamp, tau about 0.25 ns, settles in the 2 ns
* left), sampled at rising edges 1..9. The decision of edge i is Q read 0.1 ns
* before edge i+1. The count z of 0 decisions places the trip point in
* (L_(z-1), L_z]; the next round searches that interval with w / 7, from one
* of its steps below L_(z-1): a trip point within a hair of L_(z-1), where
* the drawn slice (no built-in offset) puts the outer slices' trips on the
* tap difference, may decide either way there. z = 0 or 9 (the trip point
* outside the levels) is printed as a flag, and the script fails on it.
* After round r the interval is 8 w_j / 7^r wide.
*
* With full = 1 (the nominal run) two more runs follow; a mismatch sample
* (full = 0) stops after the search.
* Delay round: inputs at trip_j + s(t) x 1 mV with s = +5, -5, +5, -5,
* +0.5, -0.5, +0.5, -0.5 (edges 1..8): Q toggles every cycle. Prints the
* CLK pin to CLKI delay (50% to 50%, rising), and for each slice the CLKI to
* Q delay (50% to 50%) at 5 mV and at 0.5 mV of input overdrive, the worse
* of the rising and falling Q of each.
*
* AC (last): inputs held at trip_j, CLKI low at the operating point (the
* StrongARMs in reset, as the latch sits while its preamp settles), 1 V of
* differential AC on every slice at once (0.5 V on each leg in antiphase,
* through the 50 ohm): each slice's gain V(OP)-V(ON) at 1 MHz, its -3 dB
* frequency, its phase lag there (against 1 MHz), and its peaking.
* Each round also prints the mean tap differences V(Tj)-V(T(8-j)) over the
* run, so that a mismatch sample's rounds can be checked to share one draw.
vdd VDD 0 {vdd}
vrp VRPS 0 {vrefp}
vrn VRNS 0 {vrefn}
rrp VRPS VREFP {rsrc}
rrn VRNS VREFN {rsrc}
vpd PD 0 0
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
xclk VDD 0 CLK PD 0 CLKI CLKIB CLKI4 clkdrv
* Shared stimulus s(t): staircase (mode 0) or delay pattern (mode 1), each
* level held from the falling clock edge before its sampling edge (edge i
* crosses 50% at 0.535 ns + i x 4 ns).
.param tper={1/fclk} tf={0.535n - 0.5/fclk} mode=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0
vstair STAIR 0 pwl(0 0 {tf+2*tper} 0 {tf+2*tper+50p} 1 {tf+3*tper} 1 {tf+3*tper+50p} 2
+ {tf+4*tper} 2 {tf+4*tper+50p} 3 {tf+5*tper} 3 {tf+5*tper+50p} 4 {tf+6*tper} 4 {tf+6*tper+50p} 5
+ {tf+7*tper} 5 {tf+7*tper+50p} 6 {tf+8*tper} 6 {tf+8*tper+50p} 7 {tf+9*tper} 7 {tf+9*tper+50p} 8)
valt ALT 0 pwl(0 5 {tf+2*tper} 5 {tf+2*tper+50p} -5 {tf+3*tper} -5 {tf+3*tper+50p} 5
+ {tf+4*tper} 5 {tf+4*tper+50p} -5 {tf+5*tper} -5 {tf+5*tper+50p} 0.5 {tf+6*tper} 0.5 {tf+6*tper+50p} -0.5
+ {tf+7*tper} -0.5 {tf+7*tper+50p} 0.5 {tf+8*tper} 0.5 {tf+8*tper+50p} -0.5)
bs S 0 v = (1-mode)*v(stair) + mode*v(alt)
* Slice j's input: c_j + w_j s(t) differential about vcm, each leg through a
* 0 V source that carries the AC drive, then 50 ohm.
bp1 P1B 0 v = vcm + (c1 + w1*v(s))/2
bn1 N1B 0 v = vcm - (c1 + w1*v(s))/2
bp2 P2B 0 v = vcm + (c2 + w2*v(s))/2
bn2 N2B 0 v = vcm - (c2 + w2*v(s))/2
bp3 P3B 0 v = vcm + (c3 + w3*v(s))/2
bn3 N3B 0 v = vcm - (c3 + w3*v(s))/2
bp4 P4B 0 v = vcm + (c4 + w4*v(s))/2
bn4 N4B 0 v = vcm - (c4 + w4*v(s))/2
bp5 P5B 0 v = vcm + (c5 + w5*v(s))/2
bn5 N5B 0 v = vcm - (c5 + w5*v(s))/2
bp6 P6B 0 v = vcm + (c6 + w6*v(s))/2
bn6 N6B 0 v = vcm - (c6 + w6*v(s))/2
bp7 P7B 0 v = vcm + (c7 + w7*v(s))/2
bn7 N7B 0 v = vcm - (c7 + w7*v(s))/2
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
*   slice VDD VSS INP   INN   RP RN VBN CLKI Q  QB
xs1 VDD 0 INP1 INN1 T1 T7 VBN CLKI Q1 QB1 OP1 ON1 slice
xs2 VDD 0 INP2 INN2 T2 T6 VBN CLKI Q2 QB2 OP2 ON2 slice_k2
xs3 VDD 0 INP3 INN3 T3 T5 VBN CLKI Q3 QB3 OP3 ON3 slice_k1
xs4 VDD 0 INP4 INN4 T4 T4 VBN CLKI Q4 QB4 OP4 ON4 slice_k0
xs5 VDD 0 INP5 INN5 T5 T3 VBN CLKI Q5 QB5 OP5 ON5 slice_k1
xs6 VDD 0 INP6 INN6 T6 T2 VBN CLKI Q6 QB6 OP6 ON6 slice_k2
xs7 VDD 0 INP7 INN7 T7 T1 VBN CLKI Q7 QB7 OP7 ON7 slice
* Q loaded by the encoder's flip-flop input (a kit flip-flop clocked by CLKI),
* as benches/comp_offset.sp does: the encoder itself (38 kit cells) would
* add a third to the run time and is judged by enc_spice and the whole ADC.
xl1 CLKI Q1 0 0 VDD VDD LQ1 sky130_fd_sc_hd__dfxtp_1
xl2 CLKI Q2 0 0 VDD VDD LQ2 sky130_fd_sc_hd__dfxtp_1
xl3 CLKI Q3 0 0 VDD VDD LQ3 sky130_fd_sc_hd__dfxtp_1
xl4 CLKI Q4 0 0 VDD VDD LQ4 sky130_fd_sc_hd__dfxtp_1
xl5 CLKI Q5 0 0 VDD VDD LQ5 sky130_fd_sc_hd__dfxtp_1
xl6 CLKI Q6 0 0 VDD VDD LQ6 sky130_fd_sc_hd__dfxtp_1
xl7 CLKI Q7 0 0 VDD VDD LQ7 sky130_fd_sc_hd__dfxtp_1
* Estimated wire loads, as in spice/bukflash.spice.
CwQ1 Q1 0 5f
CwQ2 Q2 0 5f
CwQ3 Q3 0 5f
CwQ4 Q4 0 5f
CwQ5 Q5 0 5f
CwQ6 Q6 0 5f
CwQ7 Q7 0 5f
.csparam nround={nround}
.csparam full={full}
.csparam vddc={vdd}
.csparam tperc={1/fclk}
.csparam ilo1={lo1}
.csparam ilo2={lo2}
.csparam ilo3={lo3}
.csparam ilo4={lo4}
.csparam ilo5={lo5}
.csparam ilo6={lo6}
.csparam ilo7={lo7}
.csparam iw1={w1}
.csparam iw2={w2}
.csparam iw3={w3}
.csparam iw4={w4}
.csparam iw5={w5}
.csparam iw6={w6}
.csparam iw7={w7}
.control
save v(clk) v(clki) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
save v(op1) v(on1) v(op2) v(on2) v(op3) v(on3) v(op4) v(on4)
save v(op5) v(on5) v(op6) v(on6) v(op7) v(on7)
* State lives in the const plot, which every later plot reads.
setplot const
let vh = vddc/2
let r = 1
foreach k 1 2 3 4 5 6 7
  let lo$k = ilo$k
  let w$k = iw$k
end
* ---- search rounds ----
while r le nround
  foreach k 1 2 3 4 5 6 7
    let cur = const.lo$k
    alterparam c$k = $&cur
    let cur = const.w$k
    alterparam w$k = $&cur
  end
  alterparam mode = 0
  reset
  tran 100p 40.6n
  echo "round = $&r"
  let tap1 = mean(v(t1) - v(t7))
  let tap2 = mean(v(t2) - v(t6))
  let tap3 = mean(v(t3) - v(t5))
  let tap4 = mean(v(t4) - v(t4))
  let tap5 = mean(v(t5) - v(t3))
  let tap6 = mean(v(t6) - v(t2))
  let tap7 = mean(v(t7) - v(t1))
  foreach k 1 2 3 4 5 6 7
    let z = 0
    let i = 0
    while i le 8
      let tq = 0.535n + (i + 2)*tperc - 0.1n
      meas tran qv find v(q$k) at=$&tq > /dev/null
      if qv lt vh
        let z = z + 1
      end
      let i = i + 1
    end
    let cur = tap$k
    echo "tap$k = $&cur"
    echo "zeros$k = $&z"
    if z eq 0
      let z = 1
    end
    if z eq 9
      let z = 8
    end
    let const.lo$k = const.lo$k + (z - 1)*const.w$k - const.w$k/7
    let const.w$k = const.w$k/7
  end
  let const.r = const.r + 1
  echo "next round $&const.r of $&nround"
end
* The trip point: the middle of the last interval [lo, lo + 8 w].
setplot const
foreach k 1 2 3 4 5 6 7
  let trip$k = lo$k + 4*w$k
  let cur = trip$k
  echo "trip$k = $&cur"
end
if full eq 1
* ---- delay round ----
foreach k 1 2 3 4 5 6 7
  let cur = const.trip$k
  alterparam c$k = $&cur
  alterparam w$k = 1e-3
end
alterparam mode = 1
reset
tran 100p 36.6n
* CLK edge e (0.535 ns + e x 4 ns) is CLKI's rising edge e + 1.
meas tran tck trig v(clk) val=$&vh rise=3 targ v(clki) val=$&vh rise=3 > /dev/null
let tclk_ps = tck*1e12
echo "tclk_ps = $&tclk_ps"
foreach k 1 2 3 4 5 6 7
  let d5 = 0
  let d05 = 0
  let e = 2
  while e le 8
    let ri = e + 1
    meas tran tc when v(clki)=$&vh rise=$&ri > /dev/null
    meas tran tq when v(q$k)=$&vh cross=1 td=$&tc > /dev/null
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
  echo "tdec5_ps$k = $&d5ps"
  echo "tdec05_ps$k = $&d05ps"
end
* ---- AC at the trip points, CLKI low at the operating point ----
foreach k 1 2 3 4 5 6 7
  alterparam w$k = 0
end
alterparam mode = 0
reset
ac dec 50 1e6 2e10
let dop1 = v(op1) - v(on1)
let dop2 = v(op2) - v(on2)
let dop3 = v(op3) - v(on3)
let dop4 = v(op4) - v(on4)
let dop5 = v(op5) - v(on5)
let dop6 = v(op6) - v(on6)
let dop7 = v(op7) - v(on7)
foreach k 1 2 3 4 5 6 7
  let gmag = mag(dop$k)
  let gph = cph(dop$k)
  meas ac alf find gmag at=1e6 > /dev/null
  meas ac plf find gph at=1e6 > /dev/null
  meas ac amax max gmag > /dev/null
  let ahalf = alf/sqrt(2)
  meas ac fm3 when gmag=$&ahalf fall=1 > /dev/null
  meas ac pm3 find gph at=$&fm3 > /dev/null
  let pkdb = 20*log10(amax/alf)
  let lagd = (plf - pm3)*180/pi
  echo "gain$k = $&alf"
  echo "f3db$k = $&fm3"
  echo "lag3_deg$k = $&lagd"
  echo "peak_db$k = $&pkdb"
end
end
echo "slice_trip_done = 1"
.endc
.end

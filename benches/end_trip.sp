end_trip: trip points of the 4-bit mode's end thresholds (extrapolated and direct) and interpolating latches
* Design review D5: the end thresholds (+350 mV) from an extrapolating latch
* (interp_end, spice/interp.spice: 3 (AP - AN) - (BP - BN) = 0) on two real
* preamps, the k = +3 slice (cell slice, taps T7/T1) and the k = +2 slice
* (cell slice_k2, T6/T2); and for comparison two interpolating latches
* (interp, 1:1): between k = +2 and +3 at 250 mV and between k = 0 (slice_k0,
* T4/T4) and k = +1 (slice_k1, T5/T3) at 50 mV; and the direct end that
* replaces the extrapolated one (review D5: over 0.25 LSB4 at all of the 16
* corners and crossings): slice_end (spice/slice_end.spice, a quarter-scale
* outer preamp with a half-size latch) on the ladder's end taps TH/TL,
* MODE4 high. The ladder is the real one
* (1.3/0.9 V through 50 ohm each), VBN comes from the real bias block fed
* 20 uA by a pfet current source, CLKI and CLKI4 from one bench clock buffer
* (two inverters, 250 MHz, 70 ps edges through 50 ohm), as in
* benches/comp_offset.sp. Each latch's Q is loaded by a kit flip-flop input,
* as in the encoder.
*
* Each latch has its own pair of slices on its own DC input (three
* searches in the same runs), so each pair of preamps carries its main
* latch (split for the 4-bit mode: w=3 a side on slice, w=2 on the inner
* variants) and one of the latches here; in the whole ADC a preamp output
* carries its main latch and one half of each interpolating latch beside
* it (benches/adc_ramp4.sp has them all).
*
* Each latch takes its inputs from the slices' OP and ON ports (nets named
* after the instance: OP3E, ON3E, ...).
*
* Trip point by successive approximation, as benches/comp_offset.sp: a
* transient of one clock cycle from the operating point (the latches in
* reset, the preamps settled) gives the decision of the first rising edge
* (about 0.55 ns; Q read at 4.3 ns), and the window halves on it: Q = 1
* means the input is above the trip point. Twelve steps over +-80 mV about
* each nominal threshold (beyond 7 sigma of the extrapolated end's
* estimated 11 mV offset sigma) leave a 0.04 mV window; the trip point is
* its middle. The time step is held to 10 ps: with ngspice's default
* (the 50 ps output step) the extrapolated end's trip read 339.6 mV at tt
* against 333.3 mV at 10 ps and at 5 ps (its large B inputs make its
* decision hang on the integration's first tens of ps; the 1:1 latches
* moved 0.2 mV). A trip point within 0.1 mV of an end of its window stops the
* deck on a failed measure, with no figure printed.
*
* Prints, each trip point's error from its nominal threshold in LSB4 (50 mV),
* signed (positive: above it; the end's inward error is negative):
*   end_err_lsb4       extrapolated end against 350 mV (ladder error included)
*   end_tap_err_lsb4   the same against (3 d3 - d2)/2 from the real taps
*                      (d3 = V(T7) - V(T1), d2 = V(T6) - V(T2)): the
*                      preamps' and latch's part alone
*   interp_err_lsb4    interp between k = +2 and +3 against 250 mV
*   interp01_err_lsb4  interp between k = 0 and +1 against 50 mV
*   end_trip_mv, interp_trip_mv, interp01_trip_mv   the trip points
*   end_vlat_mv, interp_vlat_mv, interp01_vlat_mv   the latch's own trip at
*       its inputs, as the weighted mean of the preamp outputs' differences
*       at the last step's operating point ((3 dA - dB)/4 for the end,
*       (dA + dB)/2 for interp): in a mismatch sample, the latch's offset
*   end_slope, interp_slope, interp01_slope  d(weighted mean)/d(input)
*       between the first two steps (V/V), which refers the latch's own
*       offset to the input
*   direct_err_lsb4      the direct end (slice_end) against 350 mV
*   direct_tap_err_lsb4  the same against V(TH) - V(TL)
*   direct_trip_mv, direct_slope (its preamp's OP - ON against the input)
*   end_i4_ua, end_i3_ua  slice_end's supply current with its latch in
*       reset, MODE4 high and low: the end preamp's current in 4-bit mode
*       and what is left of it in 3-bit mode
* The weighted means at the trip (the vlat figures) are not zero in a
* nominal run: the two preamps' outputs sit at unequal common modes, so the
* halves' gm, and with them the weights, differ a little. Across mismatch
* samples their spread is the latch's own offset.
vdd VDD 0 {vdd}
vrp VRPS 0 {vrefp}
vrn VRNS 0 {vrefn}
rrp VRPS VREFP {rsrc}
rrn VRNS VREFN {rsrc}
vddr VDDR 0 {vdd}
iref VBP 0 20u
xmpr VBP VBP VDDR VDDR sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib IBIAS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpd PD 0 0
xlad VDD 0 VREFP VREFN PD T1 T2 T3 T4 T5 T6 T7 TL TH ladder
xbias VDD 0 IBIAS PD VBN bias
vclk CLKS 0 pulse(0 {vdd} 0.5n 70p 70p {0.5/fclk-70p} {1/fclk})
rclk CLKS CLK {rsrc}
* Bench clock buffer: 1/2 um, then 4/8 um into six slices' clock inputs
* (about 10 fF each), three latches (about 5 fF) and three flip-flop clocks.
xbc1n CKB CLK 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbc1p CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbc2n CLKI CKB 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbc2p CLKI CKB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Inputs: a common-mode source and one series source a side for each
* search (E the end, I interp 2-3, L interp 0-1), set by alter.
vcms VCM 0 {vcm}
vipe IPES VCM dc 0.175
vine INES VCM dc -0.175
vipi IPIS VCM dc 0.125
vini INIS VCM dc -0.125
vipl IPLS VCM dc 0.025
vinl INLS VCM dc -0.025
vipd IPDS VCM dc 0.175
vind INDS VCM dc -0.175
ripe IPES IPE {rsrc}
rine INES INE {rsrc}
ripi IPIS IPI {rsrc}
rini INIS INI {rsrc}
ripl IPLS IPL {rsrc}
rinl INLS INL {rsrc}
ripd IPDS IPD {rsrc}
rind INDS IND {rsrc}
*   slice  VDD VSS INP INN RP RN VBN CLKI Q QB OP ON
xs3e VDD 0 IPE INE T7 T1 VBN CLKI Q3E QB3E OP3E ON3E slice
xs2e VDD 0 IPE INE T6 T2 VBN CLKI Q2E QB2E OP2E ON2E slice_k2
xs3i VDD 0 IPI INI T7 T1 VBN CLKI Q3I QB3I OP3I ON3I slice
xs2i VDD 0 IPI INI T6 T2 VBN CLKI Q2I QB2I OP2I ON2I slice_k2
xs1l VDD 0 IPL INL T5 T3 VBN CLKI Q1L QB1L OP1L ON1L slice_k1
xs0l VDD 0 IPL INL T4 T4 VBN CLKI Q0L QB0L OP0L ON0L slice_k0
* The direct end on its own supply source (its current), MODE4 set by alter.
*   slice_end VDD VSS INP INN RP RN VBN CLKI Q QB MODE4
vdde VDDE 0 {vdd}
vmode MODE4 0 {vdd}
xsd VDDE 0 IPD IND TH TL VBN CLKI QD QBD MODE4 slice_end
* The latches on the slices' OP/ON.
*   interp  VDD VSS AP AN BP BN CLKI4 Q QB
xie VDD 0 op3e on3e op2e on2e CLKI QE QBE interp_end
xii VDD 0 op3i on3i op2i on2i CLKI QI QBI interp
xil VDD 0 op1l on1l op0l on0l CLKI QL QBL interp
* Q loaded by the encoder's flip-flop input.
xle CLKI QE 0 0 VDD VDD LQE sky130_fd_sc_hd__dfxtp_1
xli CLKI QI 0 0 VDD VDD LQI sky130_fd_sc_hd__dfxtp_1
xll CLKI QL 0 0 VDD VDD LQL sky130_fd_sc_hd__dfxtp_1
xld CLKI QD 0 0 VDD VDD LQD sky130_fd_sc_hd__dfxtp_1
.save v(vdd) v(qe) v(qi) v(ql) v(qd) v(t7) v(t1) v(t6) v(t2) v(t5) v(t3)
+ v(th) v(tl) v(xsd.op) v(xsd.on) i(vdde)
+ v(op3e) v(on3e) v(op2e) v(on2e) v(op3i) v(on3i)
+ v(op2i) v(on2i) v(op1l) v(on1l) v(op0l) v(on0l)
.control
* windows: +-80 mV about each nominal threshold
set wele = 0.27
set wehi = 0.43
set wilo = 0.17
set wihi = 0.33
set wllo = -0.03
set wlhi = 0.13
set wdlo = 0.27
set wdhi = 0.43
set loe = $wele
set hie = $wehi
set loi = $wilo
set hii = $wihi
set lol = $wllo
set hil = $wlhi
set lod = $wdlo
set hid = $wdhi
set step = 1
repeat 12
  let me = ($loe + $hie)/2
  let mi = ($loi + $hii)/2
  let ml = ($lol + $hil)/2
  set mev = "$&me"
  set miv = "$&mi"
  set mlv = "$&ml"
  let md = ($lod + $hid)/2
  set mdv = "$&md"
  let hd = md/2
  alter vipd dc = hd
  alter vind dc = -hd
  let he = me/2
  let hi = mi/2
  let hl = ml/2
  alter vipe dc = he
  alter vine dc = -he
  alter vipi dc = hi
  alter vini dc = -hi
  alter vipl dc = hl
  alter vinl dc = -hl
  tran 50p 4.4n 0 10p
  meas tran dqe find v(qe) at=4.3n
  meas tran dqi find v(qi) at=4.3n
  meas tran dql find v(ql) at=4.3n
  meas tran dqd find v(qd) at=4.3n
  meas tran vh find v(vdd) at=4.3n
* the latches' weighted inputs at the operating point (before the first edge)
  let ade = v(op3e) - v(on3e)
  let bde = v(op2e) - v(on2e)
  let adi = v(op3i) - v(on3i)
  let bdi = v(op2i) - v(on2i)
  let adl = v(op1l) - v(on1l)
  let bdl = v(op0l) - v(on0l)
  let wte = (3*ade - bde)/4
  let wti = (adi + bdi)/2
  let wtl = (adl + bdl)/2
  meas tran se find wte at=0.3n
  meas tran si find wti at=0.3n
  meas tran sl find wtl at=0.3n
  let ddd = v(xsd.op) - v(xsd.on)
  meas tran sd find ddd at=0.3n
  let tdif3 = v(t7) - v(t1)
  let tdif2 = v(t6) - v(t2)
  let tdif1 = v(t5) - v(t3)
  meas tran thr3 avg tdif3 from=1.5n to=4.3n
  meas tran thr2 avg tdif2 from=1.5n to=4.3n
  meas tran thr1 avg tdif1 from=1.5n to=4.3n
  let tdifd = v(th) - v(tl)
  meas tran thrd avg tdifd from=1.5n to=4.3n
  set thrdv = "$&thrd"
  set thr3v = "$&thr3"
  set thr2v = "$&thr2"
  set thr1v = "$&thr1"
  set sev = "$&se"
  set siv = "$&si"
  set slv = "$&sl"
* the first two steps give the slopes
  if $step eq 1
    set se1 = "$&se"
    set si1 = "$&si"
    set sl1 = "$&sl"
    set me1 = "$&me"
    set mi1 = "$&mi"
    set ml1 = "$&ml"
    set sd1 = "$&sd"
    set md1 = "$&md"
  end
  if $step eq 2
    set se2 = "$&se"
    set si2 = "$&si"
    set sl2 = "$&sl"
    set me2 = "$&me"
    set mi2 = "$&mi"
    set ml2 = "$&ml"
    set sd2 = "$&sd"
    set md2 = "$&md"
  end
  let nstep = $step + 1
  set step = "$&nstep"
  if dqe gt vh/2
    set hie = "$mev"
  else
    set loe = "$mev"
  end
  if dqi gt vh/2
    set hii = "$miv"
  else
    set loi = "$miv"
  end
  if dql gt vh/2
    set hil = "$mlv"
  else
    set lol = "$mlv"
  end
  if dqd gt vh/2
    set hid = "$mdv"
  else
    set lod = "$mdv"
  end
end
* slice_end's supply current in the reset phase before the second edge (the
* SR latch set; at the operating point it sits half way and draws a
* crowbar current), MODE4 high (the last step's run) and low
meas tran ie4 find i(vdde) at=4.3n
set ie4v = "$&ie4"
alter vmode dc = 0
tran 50p 4.4n 0 10p
meas tran ie3 find i(vdde) at=4.3n
let i4 = -$ie4v*1e6
let i3 = -ie3*1e6
let tripe = ($loe + $hie)/2
let tripi = ($loi + $hii)/2
let tripl = ($lol + $hil)/2
let tripd = ($lod + $hid)/2
* within 0.1 mV of an end of its window: the trip point lies outside it
let oute = (tripe lt $wele + 1e-4) or (tripe gt $wehi - 1e-4)
let outi = (tripi lt $wilo + 1e-4) or (tripi gt $wihi - 1e-4)
let outl = (tripl lt $wllo + 1e-4) or (tripl gt $wlhi - 1e-4)
let outd = (tripd lt $wdlo + 1e-4) or (tripd gt $wdhi - 1e-4)
if oute or outi or outl or outd
  echo "end_trip: a trip point lies at the end of its +-80 mV window"
  meas tran window_end find v(nonexistent_node) at=1n
else
  let erre = (tripe - 0.35)/0.05
  let errt = (tripe - (3*$thr3v - $thr2v)/2)/0.05
  let erri = (tripi - 0.25)/0.05
  let errl = (tripl - 0.05)/0.05
  let tme = tripe*1e3
  let tmi = tripi*1e3
  let tml = tripl*1e3
  let vle = $sev*1e3
  let vli = $siv*1e3
  let vll = $slv*1e3
  let ke = ($se2 - $se1)/($me2 - $me1)
  let ki = ($si2 - $si1)/($mi2 - $mi1)
  let kl = ($sl2 - $sl1)/($ml2 - $ml1)
  echo "end_err_lsb4 = $&erre"
  echo "end_tap_err_lsb4 = $&errt"
  echo "interp_err_lsb4 = $&erri"
  echo "interp01_err_lsb4 = $&errl"
  echo "end_trip_mv = $&tme"
  echo "interp_trip_mv = $&tmi"
  echo "interp01_trip_mv = $&tml"
  echo "end_vlat_mv = $&vle"
  echo "interp_vlat_mv = $&vli"
  echo "interp01_vlat_mv = $&vll"
  echo "end_slope = $&ke"
  echo "interp_slope = $&ki"
  echo "interp01_slope = $&kl"
  let errd = (tripd - 0.35)/0.05
  let errdt = (tripd - $thrdv)/0.05
  let tmd = tripd*1e3
  let kd = ($sd2 - $sd1)/($md2 - $md1)
  echo "direct_err_lsb4 = $&errd"
  echo "direct_tap_err_lsb4 = $&errdt"
  echo "direct_trip_mv = $&tmd"
  echo "direct_slope = $&kd"
  echo "end_i4_ua = $&i4"
  echo "end_i3_ua = $&i3"
end
.endc
.end

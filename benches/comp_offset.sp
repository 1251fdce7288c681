* comp_offset: signed input offset of the comparator slice at k = +3, one
* value a run (a mismatch sample, fixed seed by signoff), untrimmed. Design
* review R4: the k = +3 slice (the outer variant, cell slice) alone is judged
* by the locked row; each other slice variant keeps its own signed value a
* sample under its own name (review F3: a per-sample worst over the variants
* would fold the distribution): vos2_mv (k = +2, slice_k2), vos1_mv (k = +1,
* slice_k1) and vos0_mv (k = 0, slice_k0), each held by a sigma row of the
* project's own. Four slices with their references from the real ladder,
* VBN from the real bias block (bench pfet
* current source), CLKI from a bench clock buffer (two inverters, 250 MHz,
* 70 ps edges through 50 ohm: the macro's clock driver, with its gating latch
* and delay line, tripled the run time and is judged by clkdrv_tran), Q
* loaded by a kit flip-flop input as in the encoder.
*
* Trip point by successive approximation (one run keeps its mismatch across
* alter): each slice's input is a DC differential voltage through its 50 ohm
* sources; a transient of one clock cycle from the operating point (the
* StrongARM in reset, the preamp settled) gives the decision of the first
* rising edge (0.5 ns; Q read at 4.3 ns, 0.2 ns before the second),
* and the window halves on it: Q = 1 means the input is above the trip
* point. Eleven steps over +-60 mV about each slice's nominal threshold (7
* sigma of the 8.5 mV that DC mismatch runs of the preamp give) leave a
* 0.06 mV window; the trip point is its middle. vos_mv is the trip point
* less the slice's own tap difference (mean of V(T7) - V(T1) over the last
* step), so the ladder's error is not the comparator's. A trip point at
* either end of the window is not a figure: the deck then prints no vos_mv
* and stops on a failed measure, so a wider spread cannot pass unseen.
* The up-and-down ramp of 164 cycles that this replaces gave the same
* offsets within 0.4 mV on four tt samples (its step was 1 mV) and a sigma
* of 8.14 against 8.15 mV over 30 (comp_offset, tt, extracted slice), at
* 2.2 against 0.16 core-minutes a run in CI's runs (two slices then). Two
* cycles a step in place of three gave the same four offsets to 0.01 mV on
* eight tt samples, extracted, at 0.76 of the time. One cycle in place of
* two (tt, extracted): the nominal run the same but k = +1, one window step
* (0.06 mV) apart; six samples within 0.35 mV a slice (the second decision
* carries the first's kickback on the preamp; the first has no history);
* about 0.65 of the time. Sigma over the 30 samples: see docs/review.md (R7).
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
* Bench clock buffer: 1/2 um, then 4/8 um into four slices' clock inputs
* (about 10 fF each) and four flip-flop clocks.
xbc1n CKB CLK 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbc1p CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbc2n CLKI CKB 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbc2p CLKI CKB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Inputs: a common-mode source and one series source a side, set by alter.
vcms VCM 0 {vcm}
vip3 IP3S VCM dc 0.15
vin3 IN3S VCM dc -0.15
vip2 IP2S VCM dc 0.10
vin2 IN2S VCM dc -0.10
vip1 IP1S VCM dc 0.05
vin1 IN1S VCM dc -0.05
vip0 IP0S VCM dc 0
vin0 IN0S VCM dc 0
rip3 IP3S IP3 {rsrc}
rin3 IN3S IN3 {rsrc}
rip2 IP2S IP2 {rsrc}
rin2 IN2S IN2 {rsrc}
rip1 IP1S IP1 {rsrc}
rin1 IN1S IN1 {rsrc}
rip0 IP0S IP0 {rsrc}
rin0 IN0S IN0 {rsrc}
*   slice  VDD VSS INP INN RP RN VBN CLKI Q QB
xs3 VDD 0 IP3 IN3 T7 T1 VBN CLKI Q3 QB3 OP3 ON3 slice
xs2 VDD 0 IP2 IN2 T6 T2 VBN CLKI Q2 QB2 OP2 ON2 slice_k2
xs1 VDD 0 IP1 IN1 T5 T3 VBN CLKI Q1 QB1 OP1 ON1 slice_k1
xs0 VDD 0 IP0 IN0 T4 T4 VBN CLKI Q0 QB0 OP0 ON0 slice_k0
* Q loaded by the encoder's flip-flop input.
xl3 CLKI Q3 0 0 VDD VDD LQ3 sky130_fd_sc_hd__dfxtp_1
xl2 CLKI Q2 0 0 VDD VDD LQ2 sky130_fd_sc_hd__dfxtp_1
xl1 CLKI Q1 0 0 VDD VDD LQ1 sky130_fd_sc_hd__dfxtp_1
xl0 CLKI Q0 0 0 VDD VDD LQ0 sky130_fd_sc_hd__dfxtp_1
.save v(vdd) v(q3) v(q2) v(q1) v(q0) v(t7) v(t1) v(t6) v(t2) v(t5) v(t3)
.control
* windows: each slice about its nominal k x 100 mV, +-60 mV
set w3lo = 0.24
set w3hi = 0.36
set w2lo = 0.14
set w2hi = 0.26
set w1lo = 0.04
set w1hi = 0.16
set w0lo = -0.06
set w0hi = 0.06
set lo3 = $w3lo
set hi3 = $w3hi
set lo2 = $w2lo
set hi2 = $w2hi
set lo1 = $w1lo
set hi1 = $w1hi
set lo0 = $w0lo
set hi0 = $w0hi
repeat 11
  let m3 = ($lo3 + $hi3)/2
  let m2 = ($lo2 + $hi2)/2
  let m1 = ($lo1 + $hi1)/2
  let m0 = ($lo0 + $hi0)/2
  set m3v = "$&m3"
  set m2v = "$&m2"
  set m1v = "$&m1"
  set m0v = "$&m0"
  let h3 = m3/2
  let h2 = m2/2
  let h1 = m1/2
  let h0 = m0/2
  alter vip3 dc = h3
  alter vin3 dc = -h3
  alter vip2 dc = h2
  alter vin2 dc = -h2
  alter vip1 dc = h1
  alter vin1 dc = -h1
  alter vip0 dc = h0
  alter vin0 dc = -h0
  tran 50p 4.4n
  meas tran dq3 find v(q3) at=4.3n
  meas tran dq2 find v(q2) at=4.3n
  meas tran dq1 find v(q1) at=4.3n
  meas tran dq0 find v(q0) at=4.3n
  meas tran vh find v(vdd) at=4.3n
  let tdif3 = v(t7) - v(t1)
  let tdif2 = v(t6) - v(t2)
  let tdif1 = v(t5) - v(t3)
  meas tran thr3 avg tdif3 from=1.5n to=4.3n
  meas tran thr2 avg tdif2 from=1.5n to=4.3n
  meas tran thr1 avg tdif1 from=1.5n to=4.3n
  set thr3v = "$&thr3"
  set thr2v = "$&thr2"
  set thr1v = "$&thr1"
  if dq3 > vh/2
    set hi3 = "$m3v"
  else
    set lo3 = "$m3v"
  end
  if dq2 > vh/2
    set hi2 = "$m2v"
  else
    set lo2 = "$m2v"
  end
  if dq1 > vh/2
    set hi1 = "$m1v"
  else
    set lo1 = "$m1v"
  end
  if dq0 > vh/2
    set hi0 = "$m0v"
  else
    set lo0 = "$m0v"
  end
end
let trip3 = ($lo3 + $hi3)/2
let trip2 = ($lo2 + $hi2)/2
let trip1 = ($lo1 + $hi1)/2
let trip0 = ($lo0 + $hi0)/2
* within 0.1 mV of an end of its window: the trip point lies outside it
let out3 = (trip3 lt $w3lo + 1e-4) or (trip3 gt $w3hi - 1e-4)
let out2 = (trip2 lt $w2lo + 1e-4) or (trip2 gt $w2hi - 1e-4)
let out1 = (trip1 lt $w1lo + 1e-4) or (trip1 gt $w1hi - 1e-4)
let out0 = (trip0 lt $w0lo + 1e-4) or (trip0 gt $w0hi - 1e-4)
if out3 or out2 or out1 or out0
  echo "comp_offset: a trip point lies at the end of its +-60 mV window"
  meas tran window_end find v(nonexistent_node) at=1n
else
  let vos = (trip3 - $thr3v)*1e3
  let vos2 = (trip2 - $thr2v)*1e3
  let vos1 = (trip1 - $thr1v)*1e3
  let vos0 = trip0*1e3
  echo "vos_mv = $&vos"
  echo "vos2_mv = $&vos2"
  echo "vos1_mv = $&vos1"
  echo "vos0_mv = $&vos0"
end
.endc
.end

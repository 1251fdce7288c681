* preamp_ac: small-signal response of each slice variant's preamplifier into
* its StrongARM latch, CLKI low (latch in reset, as it sits while the preamp
* settles). Four slices, one at each positive threshold, each on the variant
* that the whole ADC uses there: k = 0 on slice_k0, k = +1 on slice_k1, k = +2 on
* slice_k2, k = +3 on slice (the outer variant); a negative slice is its
* positive variant with RP and RN exchanged, the same circuit. Each input is
* biased at its own threshold, references from the real ladder (1.3/0.9 V
* through 50 ohm each), VBN from the real bias block fed 20 uA by a pfet
* current source. Differential AC of 1 V (0.5 V on each input, opposite
* phase) through 50 ohm on each input.
* Prints, under the limits' names, the worst over the four: bw_mhz (lowest
* -3 dB bandwidth), gain_vv (lowest low-frequency gain), peak_db (highest
* peaking above the low-frequency gain, 0 when there is none); and each
* slice's own: gainK_vv, bwK_mhz, peakK_db, dlyK_ps (phase lag at 120 MHz as
* a delay, review F4), K = 0..3.
* The band and delay of the variants against the outer one (review F2, F4):
* bw_ratio_max, the highest bwK_mhz / bw3_mhz, and dly_dev_ps, the largest
* |dlyK_ps - dly3_ps|.
* Design review R1: vx_v (lowest DC V(X) or V(XB) of the four), vop_v
* (output common mode at k = 0), vop_lo_v and vop_hi_v (lowest and highest
* DC output node of the four). Review of the first cut, C3: for each variant
* the shunt feedback's low-frequency loop gain loop_gainV = RX (1 + A2)/RF,
* with A2 = (OP-ON)/(X-XB) at 1 MHz (stage2_gainV_vv), and zxV_kohm =
* RX/(1 + loop_gainV), the impedance of X against RX alone (rxV_kohm); V is
* 3 (slice), 2 (slice_k2) and 1 (slice_k1); slice_k0 has slice_k1's resistors.
* Writes preamp_ac.dat (frequency, gain0_db .. gain3_db) for the datasheet.
* RX and RF are read at the corner from replicas of each variant's resistors
* (spice/preamp*.spice: same w and l, keep them equal) carrying 1 uA.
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
* Clock held low through 50 ohm.
vck CKS 0 0
rck CKS CLKI {rsrc}
* Slice k: inputs at its threshold, k x 100 mV differential about vcm.
vp0 P0S 0 dc {vcm} ac 0.5
vn0 N0S 0 dc {vcm} ac 0.5 180
rp0 P0S INP0 {rsrc}
rn0 N0S INN0 {rsrc}
xs0 VDD 0 INP0 INN0 T4 T4 VBN CLKI Q0 QB0 OP0 ON0 slice_k0
vp1 P1S 0 dc {vcm+0.05} ac 0.5
vn1 N1S 0 dc {vcm-0.05} ac 0.5 180
rp1 P1S INP1 {rsrc}
rn1 N1S INN1 {rsrc}
xs1 VDD 0 INP1 INN1 T5 T3 VBN CLKI Q1 QB1 OP1 ON1 slice_k1
vp2 P2S 0 dc {vcm+0.10} ac 0.5
vn2 N2S 0 dc {vcm-0.10} ac 0.5 180
rp2 P2S INP2 {rsrc}
rn2 N2S INN2 {rsrc}
xs2 VDD 0 INP2 INN2 T6 T2 VBN CLKI Q2 QB2 OP2 ON2 slice_k2
vp3 P3S 0 dc {vcm+0.15} ac 0.5
vn3 N3S 0 dc {vcm-0.15} ac 0.5 180
rp3 P3S INP3 {rsrc}
rn3 N3S INN3 {rsrc}
xs3 VDD 0 INP3 INN3 T7 T1 VBN CLKI Q3 QB3 OP3 ON3 slice
* Replicas of RX and RF of each variant, 1 uA each.
irx3 0 RX3 1u
xrx3 RX3 0 0 sky130_fd_pr__res_high_po w=2.85 l=18.91
irf3 0 RF3 1u
xrf3 RF3 0 0 sky130_fd_pr__res_high_po w=0.35 l=79.03
irx2 0 RX2 1u
xrx2 RX2 0 0 sky130_fd_pr__res_high_po w=1.41 l=12.71
irf2 0 RF2 1u
xrf2 RF2 0 0 sky130_fd_pr__res_high_po w=0.35 l=58.85
irx1 0 RX1 1u
xrx1 RX1 0 0 sky130_fd_pr__res_high_po w=1.41 l=20.67
irf1 0 RF1 1u
xrf1 RF1 0 0 sky130_fd_pr__res_high_po w=0.35 l=40.1
.control
save v(rx1) v(rx2) v(rx3) v(rf1) v(rf2) v(rf3)
save op0 on0 op1 on1 op2 on2 op3 on3
save xs0.xpre.x xs0.xpre.xb xs1.xpre.x xs1.xpre.xb xs2.xpre.x xs2.xpre.xb xs3.xpre.x xs3.xpre.xb
op
* lowest and highest DC node of the four slices
let vx_v = v(xs0.xpre.x)
let vop_lo_v = v(op0)
let vop_hi_v = v(op0)
if v(xs0.xpre.x) lt vx_v
  let vx_v = v(xs0.xpre.x)
end
if v(xs0.xpre.xb) lt vx_v
  let vx_v = v(xs0.xpre.xb)
end
if v(xs1.xpre.x) lt vx_v
  let vx_v = v(xs1.xpre.x)
end
if v(xs1.xpre.xb) lt vx_v
  let vx_v = v(xs1.xpre.xb)
end
if v(xs2.xpre.x) lt vx_v
  let vx_v = v(xs2.xpre.x)
end
if v(xs2.xpre.xb) lt vx_v
  let vx_v = v(xs2.xpre.xb)
end
if v(xs3.xpre.x) lt vx_v
  let vx_v = v(xs3.xpre.x)
end
if v(xs3.xpre.xb) lt vx_v
  let vx_v = v(xs3.xpre.xb)
end
if v(op0) lt vop_lo_v
  let vop_lo_v = v(op0)
end
if v(op0) gt vop_hi_v
  let vop_hi_v = v(op0)
end
if v(on0) lt vop_lo_v
  let vop_lo_v = v(on0)
end
if v(on0) gt vop_hi_v
  let vop_hi_v = v(on0)
end
if v(op1) lt vop_lo_v
  let vop_lo_v = v(op1)
end
if v(op1) gt vop_hi_v
  let vop_hi_v = v(op1)
end
if v(on1) lt vop_lo_v
  let vop_lo_v = v(on1)
end
if v(on1) gt vop_hi_v
  let vop_hi_v = v(on1)
end
if v(op2) lt vop_lo_v
  let vop_lo_v = v(op2)
end
if v(op2) gt vop_hi_v
  let vop_hi_v = v(op2)
end
if v(on2) lt vop_lo_v
  let vop_lo_v = v(on2)
end
if v(on2) gt vop_hi_v
  let vop_hi_v = v(on2)
end
if v(op3) lt vop_lo_v
  let vop_lo_v = v(op3)
end
if v(op3) gt vop_hi_v
  let vop_hi_v = v(op3)
end
if v(on3) lt vop_lo_v
  let vop_lo_v = v(on3)
end
if v(on3) gt vop_hi_v
  let vop_hi_v = v(on3)
end
let vop_v = (v(op0)+v(on0))/2
echo "vx_v = $&vx_v"
echo "vop_v = $&vop_v"
echo "vop_lo_v = $&vop_lo_v"
echo "vop_hi_v = $&vop_hi_v"
let rxv1 = v(rx1)/1u
let rxv2 = v(rx2)/1u
let rxv3 = v(rx3)/1u
let rfv1 = v(rf1)/1u
let rfv2 = v(rf2)/1u
let rfv3 = v(rf3)/1u
ac dec 50 1e6 2e10
let g0 = vm(op0, on0)
let g1 = vm(op1, on1)
let g2 = vm(op2, on2)
let g3 = vm(op3, on3)
* The curves for the datasheet (scripts/datasheet.py), data only.
let gain0_db = db(g0)
let gain1_db = db(g1)
let gain2_db = db(g2)
let gain3_db = db(g3)
set wr_singlescale
set wr_vecnames
wrdata preamp_ac.dat gain0_db gain1_db gain2_db gain3_db
* Per slice: gain at 1 MHz, peak, -3 dB point, phase lag at 120 MHz.
let ph0 = cph(v(op0) - v(on0))
meas ac a0 find g0 at=1e6
meas ac m0 max g0
let h0 = a0/sqrt(2)
meas ac f0 when g0=h0 fall=1
meas ac p120_0 find ph0 at=120e6
let bw0 = f0/1e6
let pk0 = 20*log10(m0/a0)
let dly0 = -p120_0/(2*pi*120e6)*1e12
echo "gain0_vv = $&a0"
echo "bw0_mhz = $&bw0"
echo "peak0_db = $&pk0"
echo "dly0_ps = $&dly0"
let ph1 = cph(v(op1) - v(on1))
meas ac a1 find g1 at=1e6
meas ac m1 max g1
let h1 = a1/sqrt(2)
meas ac f1 when g1=h1 fall=1
meas ac p120_1 find ph1 at=120e6
let bw1 = f1/1e6
let pk1 = 20*log10(m1/a1)
let dly1 = -p120_1/(2*pi*120e6)*1e12
echo "gain1_vv = $&a1"
echo "bw1_mhz = $&bw1"
echo "peak1_db = $&pk1"
echo "dly1_ps = $&dly1"
let ph2 = cph(v(op2) - v(on2))
meas ac a2 find g2 at=1e6
meas ac m2 max g2
let h2 = a2/sqrt(2)
meas ac f2 when g2=h2 fall=1
meas ac p120_2 find ph2 at=120e6
let bw2 = f2/1e6
let pk2 = 20*log10(m2/a2)
let dly2 = -p120_2/(2*pi*120e6)*1e12
echo "gain2_vv = $&a2"
echo "bw2_mhz = $&bw2"
echo "peak2_db = $&pk2"
echo "dly2_ps = $&dly2"
let ph3 = cph(v(op3) - v(on3))
meas ac a3 find g3 at=1e6
meas ac m3 max g3
let h3 = a3/sqrt(2)
meas ac f3 when g3=h3 fall=1
meas ac p120_3 find ph3 at=120e6
let bw3 = f3/1e6
let pk3 = 20*log10(m3/a3)
let dly3 = -p120_3/(2*pi*120e6)*1e12
echo "gain3_vv = $&a3"
echo "bw3_mhz = $&bw3"
echo "peak3_db = $&pk3"
echo "dly3_ps = $&dly3"
* The worst over the four, under the limits' names.
let gain_vv = a0
let bw_mhz = bw0
let peak_db = pk0
foreach k 1 2 3
  if a$k lt gain_vv
    let gain_vv = a$k
  end
  if bw$k lt bw_mhz
    let bw_mhz = bw$k
  end
  if pk$k gt peak_db
    let peak_db = pk$k
  end
end
* The variants' band and delay against the outer one's.
let bw_ratio_max = bw0/bw3
let dly_dev_ps = abs(dly0 - dly3)
foreach k 1 2
  if bw$k/bw3 gt bw_ratio_max
    let bw_ratio_max = bw$k/bw3
  end
  if abs(dly$k - dly3) gt dly_dev_ps
    let dly_dev_ps = abs(dly$k - dly3)
  end
end
echo "bw_mhz = $&bw_mhz"
echo "gain_vv = $&gain_vv"
echo "peak_db = $&peak_db"
echo "bw_ratio_max = $&bw_ratio_max"
echo "dly_dev_ps = $&dly_dev_ps"
* Loop gain and Z_X of each variant (slice_k0 has slice_k1's).
let a2_1 = vm(op1, on1)/vm(xs1.xpre.x, xs1.xpre.xb)
meas ac a2lf1 find a2_1 at=1e6
let lg1 = op1.rxv1*(1+a2lf1)/op1.rfv1
let zx1 = op1.rxv1/(1+lg1)/1e3
let rxk1 = op1.rxv1/1e3
echo "stage2_gain1_vv = $&a2lf1"
echo "loop_gain1 = $&lg1"
echo "zx1_kohm = $&zx1"
echo "rx1_kohm = $&rxk1"
let a2_2 = vm(op2, on2)/vm(xs2.xpre.x, xs2.xpre.xb)
meas ac a2lf2 find a2_2 at=1e6
let lg2 = op1.rxv2*(1+a2lf2)/op1.rfv2
let zx2 = op1.rxv2/(1+lg2)/1e3
let rxk2 = op1.rxv2/1e3
echo "stage2_gain2_vv = $&a2lf2"
echo "loop_gain2 = $&lg2"
echo "zx2_kohm = $&zx2"
echo "rx2_kohm = $&rxk2"
let a2_3 = vm(op3, on3)/vm(xs3.xpre.x, xs3.xpre.xb)
meas ac a2lf3 find a2_3 at=1e6
let lg3 = op1.rxv3*(1+a2lf3)/op1.rfv3
let zx3 = op1.rxv3/(1+lg3)/1e3
let rxk3 = op1.rxv3/1e3
echo "stage2_gain3_vv = $&a2lf3"
echo "loop_gain3 = $&lg3"
echo "zx3_kohm = $&zx3"
echo "rx3_kohm = $&rxk3"
.endc
.end

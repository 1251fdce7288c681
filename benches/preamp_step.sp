* preamp_step: small-signal step response of the slice's preamplifier into
* its StrongARM latch, CLKI low; the stability check of the shunt-feedback
* stage. Four slices, one at each positive threshold on the variant that the
* whole ADC uses there (k = 0 on slice_k0, +1 on slice_k1, +2 on slice_k2, +3 on
* slice), references from the real ladder, VBN from the real bias block fed
* 20 uA by a pfet current source. Each slice's input steps by 10 mV
* differential across its threshold (from -5 mV to +5 mV about it; each leg
* moves 5 mV) with a 50 ps edge through 50 ohm.
* Prints overshootK_pct for each slice (the peak of V(OP)-V(ON) above its
* settled value, the mean of the last ns, over the step height), stepK_mv,
* and overshoot_pct, the largest of the four, under the limit's name.
vdd VDD 0 {vdd}
vrp VRPS 0 {vrefp}
vrn VRNS 0 {vrefn}
rrp VRPS VREFP {rsrc}
rrn VRNS VREFN {rsrc}
vpd PD 0 0
xlad VDD 0 VREFP VREFN PD T1 T2 T3 T4 T5 T6 T7 TL TH ladder
vddr VDDR 0 {vdd}
iref VBP 0 20u
xmpr VBP VBP VDDR VDDR sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib IBIAS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias VDD 0 IBIAS PD VBN bias
vck CKS 0 0
rck CKS CLKI {rsrc}
* Step at 3 ns, 50 ps edge; each leg moves 5 mV.
.param ts=3n tr=50p
vp0 P0S 0 pwl(0 {vcm+0.00-0.0025} {ts} {vcm+0.00-0.0025} {ts+tr} {vcm+0.00+0.0025})
vn0 N0S 0 pwl(0 {vcm-0.00+0.0025} {ts} {vcm-0.00+0.0025} {ts+tr} {vcm-0.00-0.0025})
rp0 P0S INP0 {rsrc}
rn0 N0S INN0 {rsrc}
xs0 VDD 0 INP0 INN0 T4 T4 VBN CLKI Q0 QB0 OP0 ON0 slice_k0
vp1 P1S 0 pwl(0 {vcm+0.05-0.0025} {ts} {vcm+0.05-0.0025} {ts+tr} {vcm+0.05+0.0025})
vn1 N1S 0 pwl(0 {vcm-0.05+0.0025} {ts} {vcm-0.05+0.0025} {ts+tr} {vcm-0.05-0.0025})
rp1 P1S INP1 {rsrc}
rn1 N1S INN1 {rsrc}
xs1 VDD 0 INP1 INN1 T5 T3 VBN CLKI Q1 QB1 OP1 ON1 slice_k1
vp2 P2S 0 pwl(0 {vcm+0.10-0.0025} {ts} {vcm+0.10-0.0025} {ts+tr} {vcm+0.10+0.0025})
vn2 N2S 0 pwl(0 {vcm-0.10+0.0025} {ts} {vcm-0.10+0.0025} {ts+tr} {vcm-0.10-0.0025})
rp2 P2S INP2 {rsrc}
rn2 N2S INN2 {rsrc}
xs2 VDD 0 INP2 INN2 T6 T2 VBN CLKI Q2 QB2 OP2 ON2 slice_k2
vp3 P3S 0 pwl(0 {vcm+0.15-0.0025} {ts} {vcm+0.15-0.0025} {ts+tr} {vcm+0.15+0.0025})
vn3 N3S 0 pwl(0 {vcm-0.15+0.0025} {ts} {vcm-0.15+0.0025} {ts+tr} {vcm-0.15-0.0025})
rp3 P3S INP3 {rsrc}
rn3 N3S INN3 {rsrc}
xs3 VDD 0 INP3 INN3 T7 T1 VBN CLKI Q3 QB3 OP3 ON3 slice
.control
save op0 on0 op1 on1 op2 on2 op3 on3
tran 2p 9n
let d0 = v(op0) - v(on0)
meas tran i0 avg d0 from=2n to=2.9n
meas tran e0 avg d0 from=8n to=9n
meas tran k0 max d0 from=3n to=9n
let o0 = 100*(k0-e0)/(e0-i0)
let step0_mv = 1e3*(e0-i0)
echo "overshoot0_pct = $&o0"
echo "step0_mv = $&step0_mv"
let d1 = v(op1) - v(on1)
meas tran i1 avg d1 from=2n to=2.9n
meas tran e1 avg d1 from=8n to=9n
meas tran k1 max d1 from=3n to=9n
let o1 = 100*(k1-e1)/(e1-i1)
let step1_mv = 1e3*(e1-i1)
echo "overshoot1_pct = $&o1"
echo "step1_mv = $&step1_mv"
let d2 = v(op2) - v(on2)
meas tran i2 avg d2 from=2n to=2.9n
meas tran e2 avg d2 from=8n to=9n
meas tran k2 max d2 from=3n to=9n
let o2 = 100*(k2-e2)/(e2-i2)
let step2_mv = 1e3*(e2-i2)
echo "overshoot2_pct = $&o2"
echo "step2_mv = $&step2_mv"
let d3 = v(op3) - v(on3)
meas tran i3 avg d3 from=2n to=2.9n
meas tran e3 avg d3 from=8n to=9n
meas tran k3 max d3 from=3n to=9n
let o3 = 100*(k3-e3)/(e3-i3)
let step3_mv = 1e3*(e3-i3)
echo "overshoot3_pct = $&o3"
echo "step3_mv = $&step3_mv"
let overshoot_pct = o0
if o1 gt overshoot_pct
  let overshoot_pct = o1
end
if o2 gt overshoot_pct
  let overshoot_pct = o2
end
if o3 gt overshoot_pct
  let overshoot_pct = o3
end
echo "overshoot_pct = $&overshoot_pct"
.endc
.end

* preamp_step: small-signal step response of the slice's preamplifier into
* its StrongARM latch, CLKI low; the stability check of the shunt-feedback
* stage. Two slices, k = 0 and k = +3, references from the real ladder, VBN
* from the real bias block fed 20 uA by a pfet current source. Each slice's
* input steps by 10 mV differential across its threshold (from -5 mV to
* +5 mV about it; each leg moves 5 mV) with a 50 ps edge through 50 ohm.
* Prints overshoot_pct, the larger of the two: the peak of V(OP)-V(ON) above
* its settled value (the mean of the last ns), over the step height.
vdd VDD 0 {vdd}
vrp VRPS 0 {vrefp}
vrn VRNS 0 {vrefn}
rrp VRPS VREFP {rsrc}
rrn VRNS VREFN {rsrc}
vpd PD 0 0
xlad VDD 0 VREFP VREFN PD T1 T2 T3 T4 T5 T6 T7 ladder
vddr VDDR 0 {vdd}
iref VBP 0 20u
xmpr VBP VBP VDDR VDDR sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib IBIAS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias VDD 0 IBIAS PD VBN bias
vck CKS 0 0
rck CKS CLKI {rsrc}
* Step at 3 ns, 50 ps edge; each leg moves 5 mV.
.param ts=3n tr=50p
vp0 P0S 0 pwl(0 {vcm-0.0025} {ts} {vcm-0.0025} {ts+tr} {vcm+0.0025})
vn0 N0S 0 pwl(0 {vcm+0.0025} {ts} {vcm+0.0025} {ts+tr} {vcm-0.0025})
rp0 P0S INP0 {rsrc}
rn0 N0S INN0 {rsrc}
xs0 VDD 0 INP0 INN0 T4 T4 VBN CLKI Q0 QB0 slice
vp3 P3S 0 pwl(0 {vcm+0.15-0.0025} {ts} {vcm+0.15-0.0025} {ts+tr} {vcm+0.15+0.0025})
vn3 N3S 0 pwl(0 {vcm-0.15+0.0025} {ts} {vcm-0.15+0.0025} {ts+tr} {vcm-0.15-0.0025})
rp3 P3S INP3 {rsrc}
rn3 N3S INN3 {rsrc}
xs3 VDD 0 INP3 INN3 T7 T1 VBN CLKI Q3 QB3 slice
.control
save xs0.op xs0.on xs3.op xs3.on
tran 2p 9n
let d0 = v(xs0.op) - v(xs0.on)
let d3 = v(xs3.op) - v(xs3.on)
meas tran i0 avg d0 from=2n to=2.9n
meas tran i3 avg d3 from=2n to=2.9n
meas tran e0 avg d0 from=8n to=9n
meas tran e3 avg d3 from=8n to=9n
meas tran k0 max d0 from=3n to=9n
meas tran k3 max d3 from=3n to=9n
let o0 = 100*(k0-e0)/(e0-i0)
let o3 = 100*(k3-e3)/(e3-i3)
let overshoot_pct = (o0+o3+abs(o0-o3))/2
let step0_mv = 1e3*(e0-i0)
let step3_mv = 1e3*(e3-i3)
echo "overshoot_pct = $&overshoot_pct"
echo "step0_mv = $&step0_mv"
echo "step3_mv = $&step3_mv"
.endc
.end

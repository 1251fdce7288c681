* preamp_ac: small-signal response of the slice's preamplifier into its
* StrongARM latch, CLKI low (latch in reset, as it sits while the preamp
* settles). Two slices: k = 0 (RP = RN = T4) and k = +3 (RP = T7, RN = T1),
* each input biased at its own threshold, references from the real ladder
* (1.3/0.9 V through 50 ohm each), VBN from the real bias block fed 20 uA by
* a pfet current source. Differential AC of 1 V (0.5 V on each input,
* opposite phase) through 50 ohm on each input.
* Prints the worse slice: bw_mhz (lower -3 dB bandwidth), gain_vv (lower
* low-frequency gain), peak_db (higher peaking above the low-frequency gain,
* 0 when there is none); and for design review R1: vx_v (lowest DC V(X) or
* V(XB) of both slices), vop_v (output common mode at k = 0), vop_lo_v and
* vop_hi_v (lowest and highest DC output node of either slice); and for the
* review of the first cut, C3: the shunt feedback's low-frequency loop gain at
* k = 0, loop_gain = RX (1 + A2)/RF with A2 = (OP-ON)/(X-XB) at 1 MHz, and
* zx_kohm = RX/(1 + loop_gain), the impedance of X against RX alone (rx_kohm).
* Writes preamp_ac.dat (frequency, gain0_db, gain3_db) for the datasheet's plot.
* RX and RF are read at the corner from replicas of spice/preamp.spice's
* resistors (same w and l, keep them equal) carrying a small bench current.
vdd VDD 0 {vdd}
* References through the bench's 50 ohm.
vrp VRPS 0 {vrefp}
vrn VRNS 0 {vrefn}
rrp VRPS VREFP {rsrc}
rrn VRNS VREFN {rsrc}
vpd PD 0 0
xlad VDD 0 VREFP VREFN PD T1 T2 T3 T4 T5 T6 T7 ladder
* Bench current source: a pfet mirror on its own supply copy, 20 uA into IBIAS.
vddr VDDR 0 {vdd}
iref VBP 0 20u
xmpr VBP VBP VDDR VDDR sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib IBIAS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias VDD 0 IBIAS PD VBN bias
* Clock held low through 50 ohm.
vck CKS 0 0
rck CKS CLKI {rsrc}
* k = 0: inputs at the threshold, 0 V differential about vcm.
vp0 P0S 0 dc {vcm} ac 0.5
vn0 N0S 0 dc {vcm} ac 0.5 180
rp0 P0S INP0 {rsrc}
rn0 N0S INN0 {rsrc}
xs0 VDD 0 INP0 INN0 T4 T4 VBN CLKI Q0 QB0 slice
* k = +3: inputs at the threshold, +300 mV differential about vcm.
vp3 P3S 0 dc {vcm+0.15} ac 0.5
vn3 N3S 0 dc {vcm-0.15} ac 0.5 180
rp3 P3S INP3 {rsrc}
rn3 N3S INN3 {rsrc}
xs3 VDD 0 INP3 INN3 T7 T1 VBN CLKI Q3 QB3 slice
* Replicas of RX (w=1.41 l=13.75) and RF (w=0.35 l=118.85), 1 uA each.
irx 0 RXA 1u
xrxr RXA 0 0 sky130_fd_pr__res_high_po w=1.41 l=13.75
irf 0 RFA 1u
xrfr RFA 0 0 sky130_fd_pr__res_high_po w=0.35 l=118.85
.control
save v(rxa) v(rfa) xs0.op xs0.on xs3.op xs3.on xs0.xpre.x xs0.xpre.xb xs3.xpre.x xs3.xpre.xb
op
* lowest of two values: (a+b-|a-b|)/2; highest: (a+b+|a-b|)/2
let xa = (v(xs0.xpre.x)+v(xs0.xpre.xb)-abs(v(xs0.xpre.x)-v(xs0.xpre.xb)))/2
let xb = (v(xs3.xpre.x)+v(xs3.xpre.xb)-abs(v(xs3.xpre.x)-v(xs3.xpre.xb)))/2
let vx_v = (xa+xb-abs(xa-xb))/2
let vop_v = (v(xs0.op)+v(xs0.on))/2
let oa = (v(xs0.op)+v(xs0.on)-abs(v(xs0.op)-v(xs0.on)))/2
let ob = (v(xs3.op)+v(xs3.on)-abs(v(xs3.op)-v(xs3.on)))/2
let vop_lo_v = (oa+ob-abs(oa-ob))/2
let pa = (v(xs0.op)+v(xs0.on)+abs(v(xs0.op)-v(xs0.on)))/2
let pb = (v(xs3.op)+v(xs3.on)+abs(v(xs3.op)-v(xs3.on)))/2
let vop_hi_v = (pa+pb+abs(pa-pb))/2
echo "vx_v = $&vx_v"
echo "vop_v = $&vop_v"
echo "vop_lo_v = $&vop_lo_v"
echo "vop_hi_v = $&vop_hi_v"
let rxv = v(rxa)/1u
let rfv = v(rfa)/1u
ac dec 50 1e6 2e10
let g0 = vm(xs0.op, xs0.on)
let g3 = vm(xs3.op, xs3.on)
* The curves for the datasheet (scripts/datasheet.py), data only: frequency
* and each slice's differential gain in dB, one row a point of the sweep.
let gain0_db = db(g0)
let gain3_db = db(g3)
set wr_singlescale
set wr_vecnames
wrdata preamp_ac.dat gain0_db gain3_db
meas ac a0 find g0 at=1e6
meas ac a3 find g3 at=1e6
meas ac m0 max g0
meas ac m3 max g3
let h0 = a0/sqrt(2)
let h3 = a3/sqrt(2)
meas ac f0 when g0=h0 fall=1
meas ac f3 when g3=h3 fall=1
let gain_vv = (a0+a3-abs(a0-a3))/2
let bw_mhz = (f0+f3-abs(f0-f3))/2/1e6
let p0 = 20*log10(m0/a0)
let p3 = 20*log10(m3/a3)
let peak_db = (p0+p3+abs(p0-p3))/2
echo "bw_mhz = $&bw_mhz"
echo "gain_vv = $&gain_vv"
echo "peak_db = $&peak_db"
echo "gain0_vv = $&a0"
let a2 = vm(xs0.op, xs0.on)/vm(xs0.xpre.x, xs0.xpre.xb)
meas ac a2lf find a2 at=1e6
let loop_gain = op1.rxv*(1+a2lf)/op1.rfv
let zx_kohm = op1.rxv/(1+loop_gain)/1e3
let rx_kohm = op1.rxv/1e3
echo "stage2_gain_vv = $&a2lf"
echo "loop_gain = $&loop_gain"
echo "zx_kohm = $&zx_kohm"
echo "rx_kohm = $&rx_kohm"
echo "gain3_vv = $&a3"
.endc
.end

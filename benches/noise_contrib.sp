* noise_contrib: the comparator noise of each slice variant broken down by
* device, a .noise ESTIMATE (as comp_noise; ngspice has no periodic noise
* analysis). The same four slices, ladder, bias and antiphase drive as
* benches/comp_noise.sp; for each slice the integrated output noise of every
* device (ngspice's noise summary) is written to noise_kK.txt and the
* differential gain at 1 MHz is printed as ncgainK_vv. The post
* (measure/noise_contrib.py) groups the devices of the extracted slices by
* the nets they connect (input pair, reference pair, R_S, RX, stage 2, RF,
* RL, tails, latch, ladder, the bench's own sources, bias), refers them to
* the input and prints the worst slice's contributors. Not a row: `make
* noise-contrib` runs it at the worst corner for the record (docs/review.md).
* The latch's own term (comp_noise's sa_vn_mv over the gain) is not here.
.options sparse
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

.control
echo "note: noise_contrib is a .noise estimate (no periodic noise analysis in ngspice)"
ac lin 1 1e6 1e6
let g0 = vm(op0, on0)
let g1 = vm(op1, on1)
let g2 = vm(op2, on2)
let g3 = vm(op3, on3)
echo "ncgain0_vv = $&g0"
echo "ncgain1_vv = $&g1"
echo "ncgain2_vv = $&g2"
echo "ncgain3_vv = $&g3"
* One summary point: the integrated noise of each device.
noise v(op0, on0) vp0 dec 20 1e6 1e10 1
print all > noise_k0.txt
noise v(op1, on1) vp1 dec 20 1e6 1e10 1
print all > noise_k1.txt
noise v(op2, on2) vp2 dec 20 1e6 1e10 1
print all > noise_k2.txt
noise v(op3, on3) vp3 dec 20 1e6 1e10 1
print all > noise_k3.txt
.endc
.end

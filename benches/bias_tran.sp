* bias_tran: the bias block fed by the bench's always-on pfet current source
* (20 uA), loaded by the seven slices' tails on VBN, held in power-down, then
* released at 20 ns (design review R2). Prints VBN settled (mean of 90-100 ns),
* VBN in power-down, the time from the release until VBN last crosses 98% of
* its settled value (vbn_t98_ns: the budget is 3 cycles, 12 ns) and VBN's
* peak after the release over its settled value (vbn_peak_pct), and for the
* datasheet's power breakdown idd_rest_ma: the VDD current at rest (90-100 ns,
* clock low) of the bias block, the seven slices' preamps (the StrongARM and
* SR latch draw none at rest) and the bench's IBIAS source, which is on VDD
* here.
vdd VDD 0 {vdd}
vddr VDDR 0 {vdd}
iref VBP 0 20u
xmpr VBP VBP VDDR VDDR sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib IBIAS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpd PDS 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd PDS PD {rsrc}
xbias VDD 0 IBIAS PD VBN bias
* Loads: seven slices, inputs and references at rest, clock low.
vin IN 0 {vcm}
xs1 VDD 0 IN IN IN IN VBN 0 Q1 QB1 slice
xs2 VDD 0 IN IN IN IN VBN 0 Q2 QB2 slice_k2
xs3 VDD 0 IN IN IN IN VBN 0 Q3 QB3 slice_k1
xs4 VDD 0 IN IN IN IN VBN 0 Q4 QB4 slice_k1
xs5 VDD 0 IN IN IN IN VBN 0 Q5 QB5 slice_k1
xs6 VDD 0 IN IN IN IN VBN 0 Q6 QB6 slice_k2
xs7 VDD 0 IN IN IN IN VBN 0 Q7 QB7 slice
.save v(vbn) i(vdd)
.control
tran 20p 100n
meas tran vbn_pd avg v(vbn) from=15n to=19n
meas tran vbn_v avg v(vbn) from=90n to=100n
meas tran vbn_max max v(vbn) from=20n to=100n
let vlo = 0.98*vbn_v
meas tran tlo when v(vbn)=$&vlo cross=LAST
let vbn_t98_ns = (tlo - 20.1n)*1e9
let vbn_peak_pct = (vbn_max/vbn_v - 1)*100
meas tran idd_rest avg i(vdd) from=90n to=100n
let idd_rest_ma = -idd_rest*1e3
echo "vbn_v = $&vbn_v"
echo "vbn_pd_v = $&vbn_pd"
echo "vbn_t98_ns = $&vbn_t98_ns"
echo "vbn_peak_pct = $&vbn_peak_pct"
echo "idd_rest_ma = $&idd_rest_ma"
.endc
.end

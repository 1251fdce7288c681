* bias_tran: the bias block fed by the bench's always-on pfet current source
* (20 uA), loaded by the seven slices' tails on VBN, held in power-down, then
* released at 20 ns (design review R2), with the clock low; from 140 ns the
* slices' latches are clocked at fclk, so the tails' clock kickback reaches
* VBN. The bias block's wake boost ends about 40 ns after the release, so
* the settled values are taken at 130-140 ns, at rest. Prints:
*   vbn_v         VBN settled, mean of 130-140 ns (clock low)
*   vbn_pd_v      VBN in power-down (15-19 ns)
*   vbn_t98_ns    from the release until VBN last crosses 98% of its settled
*                 value (the budget is 3 cycles, 12 ns)
*   vbn_peak_pct  VBN's peak after the release (20-140 ns) over its settled
*                 value, in percent
*   vbn_over_mv   the same peak in mV (limit 5 mV, about 5% of tail current)
*   vbn_ripple_mv VBN's peak-to-peak with the clock running, over its last
*                 five cycles (170-190 ns, after 30 ns of clocking; limit
*                 under 1 mV). In 20 ns windows from 150 to 240 ns of a
*                 longer run (tt, extracted slices) it read 0.337 falling to
*                 0.326 mV; 170-190 ns read 0.330 (vbn_clk_mv 0.018 against
*                 0.015 at 220-240 ns).
*   vbn_clk_mv    VBN's mean over those five cycles less its settled value
*                 with the clock low: the kickback's rectified shift
*   idd_rest_ma   for the datasheet's power breakdown: the VDD current at
*                 rest (130-140 ns, clock low) of the bias block, the seven
*                 slices' preamps (the StrongARM and SR latch draw none at
*                 rest) and the bench's IBIAS source, which is on VDD here.
vdd VDD 0 {vdd}
vddr VDDR 0 {vdd}
iref VBP 0 20u
xmpr VBP VBP VDDR VDDR sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib IBIAS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpd PDS 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd PDS PD {rsrc}
xbias VDD 0 IBIAS PD VBN bias
* Clock: low until 140 ns, then fclk from a 50 ohm source with 60 ps edges,
* inverted by a bench inverter on a supply of its own (10/20 um, the size of
* the clock driver's output stage) whose output is the slices' CLKI, so the
* latches see a real edge and the clock's own current stays out of VDD.
vddc VDDC 0 {vdd}
vck CKS 0 pulse({vdd} 0 140n 60p 60p {0.5/fclk-60p} {1/fclk})
rck CKS CKG {rsrc}
xmcn CLKI CKG 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcp CLKI CKG VDDC VDDC sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Loads: seven slices, references at the common mode. The inputs are at the
* common mode while the clock is low; from 139 ns they step to +-25 mV, slices
* 1-4 positive and 5-7 negative, so every latch decides at once and both
* ways, as in use (a zero input leaves a simulated latch undecided).
vin IN 0 {vcm}
vina INA 0 pwl(0 {vcm} 139n {vcm} 139.1n {vcm+0.025})
vinb INB 0 pwl(0 {vcm} 139n {vcm} 139.1n {vcm-0.025})
xs1 VDD 0 INA INB IN IN VBN CLKI Q1 QB1 OP1 ON1 slice
xs2 VDD 0 INA INB IN IN VBN CLKI Q2 QB2 OP2 ON2 slice_k2
xs3 VDD 0 INA INB IN IN VBN CLKI Q3 QB3 OP3 ON3 slice_k1
xs4 VDD 0 INA INB IN IN VBN CLKI Q4 QB4 OP4 ON4 slice_k0
xs5 VDD 0 INB INA IN IN VBN CLKI Q5 QB5 OP5 ON5 slice_k1
xs6 VDD 0 INB INA IN IN VBN CLKI Q6 QB6 OP6 ON6 slice_k2
xs7 VDD 0 INB INA IN IN VBN CLKI Q7 QB7 OP7 ON7 slice
.save v(vbn) i(vdd) v(clki)
.control
tran 20p 190n
meas tran vbn_pd avg v(vbn) from=15n to=19n
meas tran vbn_v avg v(vbn) from=130n to=140n
meas tran vbn_max max v(vbn) from=20n to=140n
let vlo = 0.98*vbn_v
meas tran tlo when v(vbn)=$&vlo cross=LAST from=20n to=140n
let vbn_t98_ns = (tlo - 20.1n)*1e9
let vbn_peak_pct = (vbn_max/vbn_v - 1)*100
let vbn_over_mv = (vbn_max - vbn_v)*1e3
meas tran vck_max max v(vbn) from=170n to=190n
meas tran vck_min min v(vbn) from=170n to=190n
meas tran vck_avg avg v(vbn) from=170n to=190n
let vbn_ripple_mv = (vck_max - vck_min)*1e3
let vbn_clk_mv = (vck_avg - vbn_v)*1e3
meas tran idd_rest avg i(vdd) from=130n to=140n
let idd_rest_ma = -idd_rest*1e3
echo "vbn_v = $&vbn_v"
echo "vbn_pd_v = $&vbn_pd"
echo "vbn_t98_ns = $&vbn_t98_ns"
echo "vbn_peak_pct = $&vbn_peak_pct"
echo "vbn_over_mv = $&vbn_over_mv"
echo "vbn_ripple_mv = $&vbn_ripple_mv"
echo "vbn_clk_mv = $&vbn_clk_mv"
echo "idd_rest_ma = $&idd_rest_ma"
.endc
.end

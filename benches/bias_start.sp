* bias_start: start-up of the bias block with PD held low from power-up. The
* block holds a loop (its wake generator's gate switch and clamp, set by a
* timer that the rest chain's own current charges), so its start-up is shown
* (the specification: each self-biased block's start-up). A DC operating
* point with the timer node half way once held VBN at 3 mV with PD low
* (comp_offset, ff_hot, mismatch samples; docs/failures.md); the keeper on
* that node (spice/bias.spice, XMTK) removed it. That state is not reached
* from a supply ramp, with or without the keeper (this bench on a scratch
* copy without it, ff_hot and tt, and 30 mismatch samples at ff_hot: VBN
* 0.710-0.729 V), so this bench shows the start-up and comp_offset's
* mismatch runs, which start from a DC operating point, guard the keeper.
* Here VDD and the bench's current
* source ramp up together from zero in 500 ns with PD tied to VSS (a macro
* that never sees PD), the seven slices' tails on VBN as in bias_tran (inputs
* and references at the common mode, CLKI low); uic starts every node at 0 V.
* Prints vbn_start_v, VBN at 800 ns, and vbn_start_t_ns, the time from the
* end of the ramp until VBN last crosses 98% of that value. The row wants
* VBN above 0.6 V (it rests at 0.71-0.80 V over the corners, bias_tran).
vdd VDD 0 pwl(0 0 500n {vdd})
vddr VDDR 0 pwl(0 0 500n {vdd})
iref VBP 0 pwl(0 0 500n 20u)
xmpr VBP VBP VDDR VDDR sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib IBIAS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpd PD 0 0
xbias VDD 0 IBIAS PD VBN bias
vck CLKI 0 0
* Common mode: 1.1 V once VDD is up, tracking it below.
bcm IN 0 v = min(v(vdd), {vcm})
xs1 VDD 0 IN IN IN IN VBN CLKI Q1 QB1 OP1 ON1 slice
xs2 VDD 0 IN IN IN IN VBN CLKI Q2 QB2 OP2 ON2 slice_k2
xs3 VDD 0 IN IN IN IN VBN CLKI Q3 QB3 OP3 ON3 slice_k1
xs4 VDD 0 IN IN IN IN VBN CLKI Q4 QB4 OP4 ON4 slice_k0
xs5 VDD 0 IN IN IN IN VBN CLKI Q5 QB5 OP5 ON5 slice_k1
xs6 VDD 0 IN IN IN IN VBN CLKI Q6 QB6 OP6 ON6 slice_k2
xs7 VDD 0 IN IN IN IN VBN CLKI Q7 QB7 OP7 ON7 slice
.save v(vbn) v(vdd)
.control
tran 1n 800n uic
meas tran vbn_start_v find v(vbn) at=800n
let v98 = 0.98*vbn_start_v
meas tran t98 when v(vbn)=$&v98 cross=LAST
let vbn_start_t_ns = (t98 - 500n)*1e9
echo "vbn_start_t_ns = $&vbn_start_t_ns"
.endc
.end

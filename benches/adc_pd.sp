* adc_pd: the whole ADC on transistors in power-down for 400 ns, clock running
* at the pin, a mid-scale input, the bench's IBIAS source on. i_ua is the
* average over the last 200 ns of the macro's supply current, plus the IBIAS
* source's current (it stays on, and flows only as leakage once the macro
* opens its path: design review R8), plus the magnitude of the VREFP
* current, so that a ladder left on in power-down is counted (second review,
* case 1). VREFP and VREFN are not netted against each other: they would
* cancel. Currents from a transient: a failed operating point would silently
* become a transient one.
.include benches/adc_fixture.inc
vinps VINPS 0 {vcm+0.025}
vinns VINNS 0 {vcm-0.025}
* MODE4 low: 3-bit mode, the code on the bench's D0..D2 (the macro's D[3:1]).
vm4 M4S 0 0
vpd PDS 0 {vdd}
.save i(vdd) i(vddib) i(vrefp)
.control
* The supply current has settled 100 ns into power-down: over a 1 us run
* (ff_hot, extracted slices) its 100 ns averages from 100 ns to 1 us lay
* within 2.3263-2.3286 uA, and 800 ns-1 us read 2.3287 uA.
tran 100p 400n
meas tran idd avg i(vdd) from=200n to=400n
meas tran iib avg i(vddib) from=200n to=400n
meas tran irp avg i(vrefp) from=200n to=400n
let idd_pd_ua = -idd*1e6
let iib_pd_ua = -iib*1e6
let irefp_pd_ua = abs(irp)*1e6
let i_ua = idd_pd_ua + iib_pd_ua + irefp_pd_ua
echo "i_ua = $&i_ua"
echo "idd_pd_ua = $&idd_pd_ua"
echo "iib_pd_ua = $&iib_pd_ua"
echo "irefp_pd_ua = $&irefp_pd_ua"
.endc
.end

* adc_sine: the whole ADC on transistors with a full-scale (0.8 Vppd) coherent
* sine near Nyquist: 64 samples, 31 cycles, fin = 31/64 x 250 MHz = 121.09 MHz,
* behind 50 ohm sources. 16 cycles of settling, 64 samples, 3 more for the
* latency. measure/sine_post.py prints big_errors (codes more than 1 LSB from
* the ideal code of their input). The deck prints p_mw: the active power from
* the macro's supply, the bench's IBIAS source (at VDD) and the references
* (each source's delivered power, VREFN's counted by magnitude), averaged over
* the 64 sample cycles, and its parts for the datasheet's breakdown: p_vdd_mw
* (the macro's VDD: preamps, bias, clock driver, latches, encoder), p_ib_mw
* (the IBIAS source at VDD) and p_ref_mw (the two references, the ladder).
.include benches/adc_fixture.inc
.param nset=16 nsmp=64 mcyc=31
.param fin={mcyc/nsmp*fclk} va={0.2}
* At 250 MHz: samples from 64.5 ns to 320.5 ns, stop at 332.5 ns.
vinps VINPS 0 sin({vcm} {va} {fin} 0 0 0)
vinns VINNS 0 sin({vcm} {-va} {fin} 0 0 0)
* MODE4 low: 3-bit mode, the code on the bench's D0..D2 (the macro's D[3:1]).
vm4 M4S 0 0
vpd PDS 0 0
.option interp
.save v(vinps) v(vinns) v(clk) v(d0) v(d1) v(d2) i(vdd) i(vddib) i(vrefp) i(vrefn) v(vdd) v(vddib) v(vrps) v(vrns)
.control
tran 100p 332.5n
let pt = -i(vdd)*v(vdd) - i(vddib)*v(vddib) - i(vrefp)*v(vrps) + abs(i(vrefn)*v(vrns))
meas tran pavg avg pt from=64.5n to=320.5n
meas tran idd avg i(vdd) from=64.5n to=320.5n
let pvdd = -i(vdd)*v(vdd)
let pib = -i(vddib)*v(vddib)
let pref = -i(vrefp)*v(vrps) + abs(i(vrefn)*v(vrns))
meas tran pvdd_avg avg pvdd from=64.5n to=320.5n
meas tran pib_avg avg pib from=64.5n to=320.5n
meas tran pref_avg avg pref from=64.5n to=320.5n
let p_mw = pavg*1e3
let p_vdd_mw = pvdd_avg*1e3
let p_ib_mw = pib_avg*1e3
let p_ref_mw = pref_avg*1e3
let idd_ma = -idd*1e3
echo "p_mw = $&p_mw"
echo "idd_ma = $&idd_ma"
echo "p_vdd_mw = $&p_vdd_mw"
echo "p_ib_mw = $&p_ib_mw"
echo "p_ref_mw = $&p_ref_mw"
set wr_singlescale
set wr_vecnames
wrdata sine.dat v(vinps) v(vinns) v(clk) v(d0) v(d1) v(d2)
.endc
.end

* adc_recover: recovery from full-scale overdrive, whole ADC on transistors
* (slices, ladder, bias, clock driver, the encoder's kit-cell netlist) at
* 250 MS/s behind 50 ohm sources. The differential input alternates each
* sample between beyond full scale (-+450 mV, over the 0.8 Vppd full scale)
* and a level 15 mV past a threshold on the other side, for every threshold
* k = -3..+3 and both directions: from -450 mV to k x 100 mV + 15 mV (slice k
* must turn to 1 out of the opposite saturation, code k + 4), and from
* +450 mV to k x 100 mV - 15 mV (code k + 3). Every slice, whichever variant
* it is, meets its own threshold out of saturation on the other side.
* Each level is held for one sample; the edges (100 ps, linear) lie half way
* between sampling instants (the clock pin's 50% points, 0.535 ns + n/fclk),
* so the preamps have half a period to recover. 2 cycles at -450 mV (the
* run starts settled, from its operating point there), 28 samples (14
* overdrive, 14 just past a threshold), 3 more for the two-cycle latency:
* 33 cycles. measure/recover_post.py prints
* wrong_codes (codes that differ from the ideal code of the sampled level)
* and samples (how many were checked).
.include benches/adc_fixture.inc
.param tp={1/fclk} tm={0.5n+35p} tr=100p
* Differential level, one sample a step: vd = (-0.45, k + 15 mV, +0.45,
* k - 15 mV) for k = -3..+3, in volts; each leg is vcm -+ vd/2 (E sources
* of gain +-0.5 about vcm, each behind the fixture's 50 ohm).
vdif VDIF 0 pwl(
+ 0 -0.45
+ {tm+2.5*tp-tr/2} -0.45 {tm+2.5*tp+tr/2} -0.285
+ {tm+3.5*tp-tr/2} -0.285 {tm+3.5*tp+tr/2} 0.45
+ {tm+4.5*tp-tr/2} 0.45 {tm+4.5*tp+tr/2} -0.315
+ {tm+5.5*tp-tr/2} -0.315 {tm+5.5*tp+tr/2} -0.45
+ {tm+6.5*tp-tr/2} -0.45 {tm+6.5*tp+tr/2} -0.185
+ {tm+7.5*tp-tr/2} -0.185 {tm+7.5*tp+tr/2} 0.45
+ {tm+8.5*tp-tr/2} 0.45 {tm+8.5*tp+tr/2} -0.215
+ {tm+9.5*tp-tr/2} -0.215 {tm+9.5*tp+tr/2} -0.45
+ {tm+10.5*tp-tr/2} -0.45 {tm+10.5*tp+tr/2} -0.085
+ {tm+11.5*tp-tr/2} -0.085 {tm+11.5*tp+tr/2} 0.45
+ {tm+12.5*tp-tr/2} 0.45 {tm+12.5*tp+tr/2} -0.115
+ {tm+13.5*tp-tr/2} -0.115 {tm+13.5*tp+tr/2} -0.45
+ {tm+14.5*tp-tr/2} -0.45 {tm+14.5*tp+tr/2} 0.015
+ {tm+15.5*tp-tr/2} 0.015 {tm+15.5*tp+tr/2} 0.45
+ {tm+16.5*tp-tr/2} 0.45 {tm+16.5*tp+tr/2} -0.015
+ {tm+17.5*tp-tr/2} -0.015 {tm+17.5*tp+tr/2} -0.45
+ {tm+18.5*tp-tr/2} -0.45 {tm+18.5*tp+tr/2} 0.115
+ {tm+19.5*tp-tr/2} 0.115 {tm+19.5*tp+tr/2} 0.45
+ {tm+20.5*tp-tr/2} 0.45 {tm+20.5*tp+tr/2} 0.085
+ {tm+21.5*tp-tr/2} 0.085 {tm+21.5*tp+tr/2} -0.45
+ {tm+22.5*tp-tr/2} -0.45 {tm+22.5*tp+tr/2} 0.215
+ {tm+23.5*tp-tr/2} 0.215 {tm+23.5*tp+tr/2} 0.45
+ {tm+24.5*tp-tr/2} 0.45 {tm+24.5*tp+tr/2} 0.185
+ {tm+25.5*tp-tr/2} 0.185 {tm+25.5*tp+tr/2} -0.45
+ {tm+26.5*tp-tr/2} -0.45 {tm+26.5*tp+tr/2} 0.315
+ {tm+27.5*tp-tr/2} 0.315 {tm+27.5*tp+tr/2} 0.45
+ {tm+28.5*tp-tr/2} 0.45 {tm+28.5*tp+tr/2} 0.285
+ )
vcmx VCMX 0 {vcm}
einp VINPS VCMX VDIF 0 0.5
einn VINNS VCMX VDIF 0 -0.5
* MODE4 low: 3-bit mode, the code on the bench's D0..D2 (the macro's D[3:1]).
vm4 M4S 0 0
vpd PDS 0 0
.option interp
.save v(vinps) v(vinns) v(clk) v(d0) v(d1) v(d2)
.control
* At 250 MHz: samples at 8.5-116.5 ns, edge 32 at 128.5 ns, stop at 130.5 ns.
tran 100p 130.5n
set wr_singlescale
set wr_vecnames
wrdata recover.dat v(vinps) v(vinns) v(clk) v(d0) v(d1) v(d2)
.endc
.end

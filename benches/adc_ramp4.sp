* adc_ramp4: the whole ADC on transistors in 4-bit mode (MODE4 high from the
* start) on adc_ramp's slow ramp: -440 .. +440 mV differential at 250 MS/s
* behind 50 ohm sources, 4 cycles at the bottom (the run starts from its
* operating point), 200 cycles of ramp (4.4 mV a cycle, 0.088 LSB4), 4 at
* the top for the two-cycle latency: 208 cycles. The 15 thresholds lie at
* j x 50 mV, j = -7..+7; the outer one at +-350 mV, 20 cycles in from either
* end. measure/ramp4_post.py reads D[3:0] (the bench's DL, D0..D2) at the
* clock edges and prints tr4_err_lsb4, the worst transition error in LSB4.
.include benches/adc_fixture.inc
.param nset=4 nramp=200 ntail=4
.param t0={0.5n + nset/fclk} t1={0.5n + (nset+nramp)/fclk}
.param vd0=-0.44 vd1=0.44
vinps VINPS 0 pwl(0 {vcm+vd0/2} {t0} {vcm+vd0/2} {t1} {vcm+vd1/2})
vinns VINNS 0 pwl(0 {vcm-vd0/2} {t0} {vcm-vd0/2} {t1} {vcm-vd1/2})
* MODE4 high: 4-bit mode.
vm4 M4S 0 {vdd}
vpd PDS 0 0
.option interp
.save v(vinps) v(vinns) v(clk) v(dl) v(d0) v(d1) v(d2)
.control
tran 100p 832.5n
set wr_singlescale
set wr_vecnames
wrdata ramp4.dat v(vinps) v(vinns) v(clk) v(dl) v(d0) v(d1) v(d2)
echo "ramp_cycles = 208"
.endc
.end

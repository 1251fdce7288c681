* adc_ramp: the whole ADC on transistors (slices, ladder, bias, clock driver,
* the encoder's kit-cell netlist) converting a slow ramp over full scale
* +-10% (-440 .. +440 mV differential) at 250 MS/s behind 50 ohm sources.
* 4 cycles at the bottom (the run starts settled, from its operating point
* with PD low), then 200 cycles of ramp (4.4 mV a cycle, 0.044 LSB; the
* first transition is 20 cycles in), then 4 cycles at the top for the
* two-cycle latency: 208 cycles in all (limit 500; the run time, about
* 0.6 s of one core per ns of whole ADC at tt, sets the count: 280 cycles of
* ramp, 0.031 LSB, took 17 min a corner in CI's run with the four slice
* variants, which put CI over its time). measure/ramp_post.py reads the
* codes at the clock edges and prints tr_err_lsb, the worst transition
* error in LSB.
.include benches/adc_fixture.inc
.param nset=4 nramp=200 ntail=4
.param t0={0.5n + nset/fclk} t1={0.5n + (nset+nramp)/fclk}
* At 250 MHz the run stops at 0.5 ns + 208 cycles = 832.5 ns. The 100 ps
* step caps the simulator's step; edges get finer steps from its error control.
.param vd0=-0.44 vd1=0.44
vinps VINPS 0 pwl(0 {vcm+vd0/2} {t0} {vcm+vd0/2} {t1} {vcm+vd1/2})
vinns VINNS 0 pwl(0 {vcm-vd0/2} {t0} {vcm-vd0/2} {t1} {vcm-vd1/2})
* MODE4 low: 3-bit mode, the code on the bench's D0..D2 (the macro's D[3:1]).
vm4 M4S 0 0
vpd PDS 0 0
.option interp
.save v(vinps) v(vinns) v(clk) v(d0) v(d1) v(d2)
.control
tran 100p 832.5n
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(vinps) v(vinns) v(clk) v(d0) v(d1) v(d2)
echo "ramp_cycles = 208"
.endc
.end

* adc_wake: the whole ADC on transistors held in power-down, then released
* with a constant +50 mV differential input (code 4) and the clock running.
* PD falls at 41 ns (mid-cycle) with a 100 ps edge through 50 ohm; VBN starts
* from its power-down level (VSS). measure/wake_post.py prints cycles: the
* count of rising clock edges after the release up to the one after which D
* first reads 4 and keeps reading 4 to the end of the run (16 cycles); and
* vbn_settle_ns, the time from release until VBN stays within 2% of its final
* value (design review R2).
.include benches/adc_fixture.inc
vinps VINPS 0 {vcm+0.025}
vinns VINNS 0 {vcm-0.025}
vpd PDS 0 pwl(0 {vdd} 41n {vdd} 41.1n 0)
.option interp
.save v(clk) v(pd) v(d0) v(d1) v(d2) v(xadc.vbn)
.control
tran 100p 110n
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(clk) v(pd) v(d0) v(d1) v(d2) v(xadc.vbn)
.endc
.end

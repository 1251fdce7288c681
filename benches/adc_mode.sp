* adc_mode: the whole ADC on transistors with MODE4 toggled six times in one
* transient, each edge at another phase of the clock, a constant +75 mV
* differential input (4-bit code 9 = 1001, 3-bit code 4, MSB-aligned 1000:
* the two modes differ in D0 alone) and the clock running throughout. MODE4
* moves with a 100 ps edge through 50 ohm; times are its 50% crossing
* (CLK's rising edges cross 50% at 0.535 + 4n ns):
*   to 4-bit    8.485 ns  50 ps before rising edge 2
*   to 3-bit   36.485 ns  50 ps before rising edge 9
*   to 4-bit   64.585 ns  50 ps after rising edge 16
*   to 3-bit   92.585 ns  50 ps after rising edge 23
*   to 4-bit  123.535 ns  CLK low, 1 ns before rising edge 31
*   to 3-bit  151.535 ns  CLK low, 1 ns before rising edge 38
* Each mode runs 7 clock cycles before the next change (the row's limit is
* 4). measure/mode_post.py prints, for each change i: mode_cycles_i, the
* count of rising clock edges after the change up to the one after which D
* first reads the new mode's code and keeps it to the next change;
* mode_phase_i_ns, the change's time after the last rising clock edge; and
* mode_cycles, the worst.
.include benches/adc_fixture.inc
vinps VINPS 0 {vcm+0.0375}
vinns VINNS 0 {vcm-0.0375}
vm4 M4S 0 pwl(0 0 8.435n 0 8.535n {vdd}
+ 36.435n {vdd} 36.535n 0 64.535n 0 64.635n {vdd}
+ 92.535n {vdd} 92.635n 0 123.485n 0 123.585n {vdd}
+ 151.485n {vdd} 151.585n 0)
vpd PDS 0 0
* Written at the simulator's own time points (no interp), as adc_wake.
.save v(clk) v(mode4) v(dl) v(d0) v(d1) v(d2)
.control
tran 100p 180n
set wr_singlescale
set wr_vecnames
wrdata mode.dat v(clk) v(mode4) v(dl) v(d0) v(d1) v(d2)
.endc
.end

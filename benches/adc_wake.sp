* adc_wake: the whole ADC on transistors, released from power-down four times
* in one transient, each time at another phase of the clock, with a constant
* +50 mV differential input (code 4) and the clock running throughout. PD
* falls with a 100 ps edge through 50 ohm; times below are its 50% crossing
* (CLK's rising edges cross 50% at 0.535 + 4n ns):
*   release 1    9.535 ns  CLK high, 1 ns after rising edge 2
*   release 2   67.535 ns  CLK low, 1 ns before rising edge 17
*   release 3  124.485 ns  50 ps before rising edge 31
*   release 4  180.585 ns  50 ps after rising edge 45
* Each release runs 11 clock cycles (the limit is 8); PD is then asserted
* again (55.535, 111.535 and 167.535 ns, CLK low) for 12-13 ns, long enough
* for VBN to fall back to its power-down level (the bias block clamps it to
* VSS) and for the ladder and preamplifiers to collapse, before the next
* release. At tt (extracted slices) this run and one of 14-cycle releases
* (274 ns in all) gave the same count for each release (5, 4, 6, 5) and the
* same VBN settling (11.98 ns). The SR latches hold their last decision
* through power-down, as they do in use; the StrongARMs overwrite them at
* the first CLKI edges after a release.
* measure/wake_post.py prints, for each release i: cycles_i, the count of
* rising clock edges after the release up to the one after which D first
* reads 4 and keeps reading 4 to the end of the release; phase_i_ns, the
* release's time after the last rising clock edge; and cycles (the worst
* release's count), vbn_settle_ns (the worst, from release until VBN stays
* within 2% of its settled value, design review R2) and vbn_pd_mv (the
* highest VBN at a release: its power-down level).
.include benches/adc_fixture.inc
vinps VINPS 0 {vcm+0.025}
vinns VINNS 0 {vcm-0.025}
* MODE4 low: 3-bit mode, the code on the bench's D0..D2 (the macro's D[3:1]).
vm4 M4S 0 0
vpd PDS 0 pwl(0 {vdd} 9.485n {vdd} 9.585n 0
+ 55.485n 0 55.585n {vdd} 67.485n {vdd} 67.585n 0
+ 111.485n 0 111.585n {vdd} 124.435n {vdd} 124.535n 0
+ 167.485n 0 167.585n {vdd} 180.535n {vdd} 180.635n 0)
* Step 100 ps (the whole-ADC decks' step). The waveforms are written at the
* simulator's own time points (no interp), so that a release 50 ps from an
* edge is placed right: with .option interp and a 20 ps grid under a 100 ps
* step, ngspice wrote a wrong waveform (tens of volts) that stopped at 88 ns.
.save v(clk) v(pd) v(d0) v(d1) v(d2) v(xadc.vbn)
.control
tran 100p 226n
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(clk) v(pd) v(d0) v(d1) v(d2) v(xadc.vbn)
.endc
.end

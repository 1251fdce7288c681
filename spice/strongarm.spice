* bukflash StrongARM latch: NMOS input pair on the preamplifier outputs
* (common mode 1.1-1.5 V over the corners), a clocked NMOS tail, a
* cross-coupled inverter pair and four PMOS reset devices. CLKI high
* evaluates; CLKI low resets OUTP, OUTN and both input-pair drains (XP, XN)
* to VDD, so no static current flows and no charge is left over from the
* last decision (low hysteresis). OUTP falls when INP > INN (active-low
* outputs, read by the NAND SR latch). Hand-written.
*
* The main latch of each slice, one subcircuit a pair width that a slice
* uses (the width is the key WSA of the variant's size file,
* layout/variants/; LVS holds the two equal):
*   strongarm_w3  pair w=3  slice (k = +-3, the outer variant)
*   strongarm_w2  pair w=2  slice_k2, slice_k1, slice_k0
* Why the pair is split (design review D3, 4-bit mode): each preamplifier
* output carried one w=4 l=0.2 input device; in 4-bit mode it also drives
* one half (w=1 l=0.2, spice/interp.spice) of each interpolating latch
* beside it, and the gate area on OP and ON stays at the w=4 of the 3-bit
* design that the preamps were sized on (review D3). An
* inner preamp (k = 0, +-1, +-2) feeds two interpolating latches: w=2 main +
* 1 + 1. The outer preamp (k = +-3) feeds one, the latch between k = +-2
* and +-3; the end thresholds (+-350 mV) are direct end preamps with their
* own latches, since an extrapolating latch's trip erred by -0.28 to -0.42
* LSB4, over 0.25 LSB4 at every corner and crossing (benches/end_trip.sp,
* extracted slices, 10 ps time step), so it feeds nothing else: w=3 main
* + 1.
* What the split costs the slice's own decision, at tt: the latch's offset
* at its input reads 13.4 mV sigma at w=2 and 9.0 at w=3 against 9.9 at
* w=4 (the latch alone, schematic, inputs through 6.3 kohm at 1.25 V, 30
* mismatch samples; the w=3 figure within the samples' spread), about 2.1
* against 1.6 mV at the ADC input over the preamp gain of 6.1-6.4. Its noise
* at its input reads 0.80 mV at w=2 and 0.67 at w=3 against 0.58 at w=4
* (comp_noise's latch part, which runs each width that a slice uses); the
* comparator's total at tt goes from 0.599 to 0.611 mV (comp_noise,
* extracted slices). The decision slows from 0.77 to 0.89 ns at ss_cold
* (slice_tdec, extracted: 0.88-0.89 ns the w=2 slices, 0.80 the w=3 one;
* the row is 1.05 ns).
*
* Junction areas: nf=1 devices use ad=as=0.29*W, pd=ps=2*(W+0.29). Devices
* with nf>1 use the shared-diffusion formula with finger width Wf = W/nf:
* ad = int((nf+1)/2)*Wf*0.29, as = int((nf+2)/2)*Wf*0.29,
* pd = 2*int((nf+1)/2)*(Wf+0.29), ps = 2*int((nf+2)/2)*(Wf+0.29).
*
* Load on CLKI (tail gate plus four reset gates, with overlaps): about 10 fF
* (9.2-10.4 fF over tt, ss_cold, ss_hot, ff_hot with the w=4 pair; 9.9 fF
* at tt with the split pairs), measured by benches/sa_range.sp as the
* charge drawn on a rising CLKI edge over VDD.

* Input pair with its clocked tail: the devices that set the latch's noise
* and offset at the sampling instant. A subcircuit of its own for each
* width, so that benches/comp_noise.sp can bias exactly these devices for
* the latch part of its .noise estimate.
* Clocked tail, both widths: w=4 l=0.15, minimum length for speed: with
* the w=4 pair the outputs integrated down by |Vtp| in 40-122 ps over the
* corners and crossings (comp_noise, sa_tint_ps, extracted slice); with the
* split pairs in 58.7 ps (w=2) and 56.4 ps (w=3) at tt (comp_noise,
* sa_tint2_ps, sa_tint3_ps). Kept at w=4 when the pair is narrowed: its
* current, not the pair's width, sets how fast XP and XN fall, and the
* drains lose part of their junction with the pair, so the decision stays
* inside slice_tdec's latch_decision row (1.05 ns at ss_cold; 0.89 ns with
* the w=2 pair). A tail scaled with the pair would keep the pair's gm/I,
* and so the latch's offset and noise at its input, but halve the current
* and slow the decision that the encoder's SDC budgets. Kept small so the
* clock driver sees a small gate.
* Input pair: two fingers each (the drawn latch places each device's
* fingers side by side on its own side of the axis, one drain facing each
* way), l=0.2 as the interpolating halves, so the gate area on a preamp
* output adds up to the 3-bit design's w=4 l=0.2.
.subckt strongarm_pair_w3 XP XN INP INN CLKI VSS
XMT TAIL CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* w=3: the outer preamp's w=4 less one interpolating half (w=1).
XM1 XP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.2 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM2 XN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.2 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
.ends strongarm_pair_w3

.subckt strongarm_pair_w2 XP XN INP INN CLKI VSS
XMT TAIL CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* w=2: an inner preamp's w=4 less two interpolating halves (w=1 each).
XM1 XP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM2 XN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ends strongarm_pair_w2

* The latch behind the pair, the same for every width: it sees OUTP, OUTN
* and the pair's drains, none of which the split changes but for the
* drains' junction (smaller), so its devices are kept.
.subckt strongarm_latch VDD VSS XP XN CLKI OUTP OUTN
* Cross-coupled NMOS: w=2 l=0.15; they cascode the pair until the outputs
* fall a Vtn, then give the regeneration its gm. Kept with the narrower
* pair: the regeneration's time constant is theirs and the outputs' load.
XM3 OUTP OUTN XP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 OUTN OUTP XN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cross-coupled PMOS: w=2 l=0.15, as the NMOS; they only restore the losing
* side to VDD and hold it while CLKI is high, so no wider device is needed.
XM5 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Output reset: w=1 l=0.15; restores OUTP/OUTN (about 10 fF each) to VDD
* within about 0.3 ns of the 2 ns reset phase at tt while loading CLKI lightly.
XMR1 OUTP CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 OUTN CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Drain reset: w=1 l=0.15; restores XP/XN to VDD too, so the pair starts
* every evaluation from the same state (no memory of the last decision);
* the narrower pair leaves less junction on XP/XN to restore.
XMR3 XP CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 XN CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends strongarm_latch

* The main latches: the pair of the width and the latch.
.subckt strongarm_w3 VDD VSS INP INN CLKI OUTP OUTN
XPAIR XP XN INP INN CLKI VSS strongarm_pair_w3
XLAT VDD VSS XP XN CLKI OUTP OUTN strongarm_latch
.ends strongarm_w3

.subckt strongarm_w2 VDD VSS INP INN CLKI OUTP OUTN
XPAIR XP XN INP INN CLKI VSS strongarm_pair_w2
XLAT VDD VSS XP XN CLKI OUTP OUTN strongarm_latch
.ends strongarm_w2

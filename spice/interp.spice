* bukflash interpolating latch (4-bit mode): a StrongARM whose input pair is
* split between two adjacent preamplifiers' outputs, with the project's NAND
* SR latch (spice/srlatch.spice) behind it, joined as spice/slice.spice joins
* spice/strongarm.spice and srlatch. Hand-written.
*
*   interp      A and B halves 1:1; trips where (AP - AN) + (BP - BN) = 0,
*               half way between the two preamps' thresholds (odd j inside
*               +-300 mV).
*   interp_end  A three units, B one unit crossed; trips where
*               3 (AP - AN) - (BP - BN) = 0, the extrapolated end threshold
*               (+-350 mV, A on the k = +-3 preamp, B on the k = +-2 one).
*
* Q = 1 when the weighted input is positive. Clocked by CLKI4, which the
* clock driver holds low in 3-bit mode: both latches then sit in reset,
* draw no current and are a fixed gate load on the preamp outputs.
*
* Sizes: spice/strongarm.spice at half width, device for device. The gate
* area on each preamp output stays at today's one StrongARM input device
* (w=4 l=0.2 a side): in 4-bit mode an inner preamp feeds its own main pair
* (w=2) and one w=1 half of each of the two interpolating latches beside it.
* The pair here is then w=2 a side in all (two halves of w=1), half of the
* main latch's; every other device is halved with it, so the current
* density, the node voltages and the integration and regeneration times
* per unit of node capacitance stay those of the main latch. The SR
* latch's input buffers (about 2 fF an output) do not scale, so the outputs
* carry a larger share of fixed load than in the main latch (a slower
* decision, not measured here).
*
* Offset at the latch input (Pelgrom estimate from strongarm.spice's
* 6 mV for w=4 l=0.2, A_VT near 5.4 mV um; not a mismatch run): a w=1 l=0.2
* half has a Vt sigma near 12 mV. The latch compares the weighted mean of
* its inputs, so a side's sigma is 12 x sqrt(2)/2 = 8.5 mV and the
* differential 12 mV, against 8.5 mV for the main latch at w=4. Referred to
* the ADC input through the slope of the weighted mean, G for interp (about
* 6 V/V) and G/2 for interp_end ((3G - G)/4): about 2 mV and 4 mV, against
* 1.4 mV for today's main latch, inside the preamps' 5-7 mV.
* Measured (benches/end_trip.sp, tt, extracted slices, schematic latches,
* 12 fixed-seed mismatch samples in two draws of 6; the trip with its two
* preamps): interp between k = +2 and +3 5.4 mV sigma (0.108 LSB4),
* between k = 0 and +1 2.5 mV (0.050 LSB4); interp_end 10.4 mV (0.208
* LSB4). The weighted mean of the latch's inputs at its trip spreads by
* 29 mV (interp, k = +2/+3), 19 mV (k = 0/+1) and 31 mV (interp_end) at
* the latch, above the Pelgrom estimate; referred to the input it comes
* out as large as the whole trip's spread, so in so few samples it is not
* the latch's part alone (it and the rest come out anti-correlated).
* Nominal trips (the same bench, 10 ps step, four corners and twelve
* crossings): interp -0.004 to -0.040 LSB4 from 250 mV, -0.027 to -0.043
* from 50 mV; interp_end -0.284 to -0.423 LSB4 from 350 mV, which rules it
* out (review D5, spice/slice_end.spice).
*
* Junction areas: nf=1 devices ad=as=0.29*W, pd=ps=2*(W+0.29).

.subckt interp VDD VSS AP AN BP BN CLKI4 Q QB
* Clocked tail: w=2 l=0.15, half of the main latch's w=4 for a pair of half
* its width (the same current density); minimum length for speed.
XMT TAIL CLKI4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Input halves: w=1 l=0.2 each, one a side on each preamp (the main
* latch's w=4 l=0.2 shared, see above); A on AP/AN, B on BP/BN, XP the
* positive side of both.
XMA1 XP AP TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1 XP BP TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2 XN AN TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 XN BN TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cross-coupled NMOS and PMOS: w=1 l=0.15, half the pair's width a side,
* as in the main latch.
XM3 OUTP OUTN XP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 OUTN OUTP XN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Output and drain reset: w=0.5 l=0.15, half of the main latch's w=1 for
* about half the node capacitance (plus the SR latch's fixed 2 fF): the
* outputs and XP/XN back at VDD well inside the 2 ns reset phase; CLKI4
* sees the tail and four resets, about half the main latch's 10 fF.
XMR1 OUTP CLKI4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2 OUTN CLKI4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3 XP CLKI4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR4 XN CLKI4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* OUTP falls when the weighted input is positive: it sets the SR latch.
XSR VDD VSS OUTP OUTN Q QB srlatch
.ends interp

.subckt interp_end VDD VSS AP AN BP BN CLKI4 Q QB
* Clocked tail, cross-coupled pair, resets and SR latch as in interp.
XMT TAIL CLKI4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Input units: w=0.5 l=0.2, four a side (w=2 a side, as interp), repeated
* instances of one device so that the 3:1 weight holds across corners
* (a w=1.5 and a w=0.5 device would differ by their narrow-width Vt shift).
* A: three units on AP to XP and three on AN to XN (the outer preamp).
XMA1_1 XP AP TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA1_2 XP AP TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA1_3 XP AP TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA2_1 XN AN TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA2_2 XN AN TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA2_3 XN AN TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* B crossed: one unit on BN to XP and one on BP to XN (the next preamp in).
XMB1 XP BN TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB2 XN BP TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM3 OUTP OUTN XP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 OUTN OUTP XN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1 OUTP CLKI4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2 OUTN CLKI4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3 XP CLKI4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR4 XN CLKI4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSR VDD VSS OUTP OUTN Q QB srlatch
.ends interp_end

* bukflash preamplifier: differential Cherry-Hooper. Hand-written.
*
* Stage 1 (transadmittance): two degenerated NMOS pairs whose drains are
* summed on X/XB. The input pair (INP -> X, INN -> XB) and the reference
* pair (RP -> XB, RN -> X) are crossed, so the differential current into X/XB
* is Gm1 x ((INP-INN) - (RP-RN)): OP - ON > 0 when INP-INN > RP-RN.
* Res_high_po loads RX on X/XB carry the stage-1 DC current, so RF carries
* almost none (design review R1).
* Stage 2 (transimpedance): an NMOS pair on X/XB with res_high_po loads RL
* and shunt feedback RF from each output back to the stage-1 node that
* drives it (XM5 inverts X onto OP, RF returns OP to X: negative feedback).
* Gain = Gm1 x Z, Z = (gm2 - GF) / (GL GX + GF (GL + GX + gm2)).
*
* Re-centred after the review of the first cut (C1-C4, C6). Figures are from
* preamp_ac, comp_noise and comp_offset at the corner named, on the
* extracted slice unless marked schematic; crossings are the corners of
* signoff/crossings.toml (same benches, extracted slice).
*
* Linearity at the outer thresholds (C1). At k = +-3 each stage-1 pair
* carries 300 mV, and its Gm falls as one side starves. With one tail per
* pair and a leg R_S/2 from each source to it, a side starves at about
* I x R_S/2 + a few nVt: the first cut's 160 uA x 1.35 kohm = 0.22 V left
* the ss, -40 C, 1.71 V, res-low crossing at k = +3 with 51 % of its k = 0
* gain (3.1 V/V, schematic). Here about 190 uA (22 units, tt) through legs of
* 1.5 kohm gives I x R_S/2 = 0.28 V: the gain at k = +3 is 0.77 of that at
* k = 0 at that crossing (4.14 V/V) and 0.88-0.94 at the four corners.
* Headroom sets the limit: the tail node sits about 1.1 V - Vgs - I R_S/4
* above VSS, 0.13 V at ss_cold (unit Vdsat 0.10 V); more I x R_S starves it.
* Why one tail per pair and not split tails: in .noise the unit tail device
* shows about 2 x 4kT gm, and split tails turn it into input noise through
* R_S/2 (about 12 nV/rtHz a pair at these currents, near the whole noise
* budget); a common tail makes it common mode at k = 0 and mostly so at
* k = 3. Tail mismatch x R_S/2, the largest offset term of split tails,
* becomes common mode too.
*
* Why the feedback does not set Z_X (C3). RX must carry the stage-1 DC
* current from the 0.6 V left above X (V(X) about 1.0-1.3 V over the
* corners, stage 2's Vgs plus its tail below it), so GX is about I/0.6 V; and
* linearity fixes Gm1 at about I/(I x R_S) = I/0.56 V. Then GX/Gm1 is about
* 1 whatever the current, and RF/(1 + A2) would have to fall well below RX
* for the feedback to set Z_X: with A2 (stage2_gain_vv in preamp_ac) of
* 5-6, RF under about 10 kohm, and a gain Gm1 x RF under 3 V/V.
* A pfet current source carrying part of the stage-1 current would free RX,
* but at the same 0.6 V of headroom its noise current 4kT gamma 2I/Vov
* (Vov <= 0.4 V) is 2.5-3.5 times that of the resistor it replaces
* (4kT I/0.6 V), and RX is already the fifth largest noise term. So RF is
* set for the gain and the pole pair, and X keeps RX as its main load:
* preamp_ac prints the low-frequency loop gain T = RX (1 + A2)/RF and
* Z_X = RX/(1 + T) (T 0.19-0.23 over the four corners, Z_X about 0.83 RX).
*
* Bandwidth for extraction (C4) against offset (C6). Narrow loads carry less
* parasitic capacitance per ohm (area = R w^2 / rho): RL and RF are 0.35 um
* wide, and the stage-1 devices W = 15 um. A first re-centring with RX at
* 0.69 um and stage 2 at L = 0.15 um read 643 MHz at ss_hot (schematic with
* the estimated wire loads) but a 13-15 mV offset sigma (limit 10): stage 2's
* Vt mismatch reaches the input about one to one (GX/Gm1 above), and RX's
* mismatch as (dRX/RX) x 0.6 V. So stage 2 is w=8 l=0.25 and RX 1.41 um wide
* again: 653 MHz at tt, 596 ss_cold, 552 ss_hot, 732 ff_hot (extracted, with
* the R_S legs at 2.85 um), 540 MHz at the worst crossing (ff, 85 C, 1.71 V,
* res high).
*
* Noise (C2, C3): comp_noise 0.71 mV tt, 0.62 ss_cold, 0.76 ss_hot and
* 0.82 mV ff_hot, extracted (limit 0.8; the ff_hot miss and its analysis are
* in docs/failures.md). Largest contributors at ff_hot, k = +3: stage 2 0.39,
* R_S 0.36, reference pair 0.32, input pair 0.30, RX 0.29 mV.
* Currents: stage 1 2 x 22 units, stage 2 14 units, 58 units of about
* 8.6 uA (tt, at the tails' low drain voltage): about 0.50 mA a preamp at tt,
* about 6.2 mW for seven (bias_tran, tt: 3.47 mA at rest for the seven
* preamps, the bias block's 40 uA and the bench's 20 uA).
*
* Resistors: res_high_po at the widths the kit's generator draws (0.35,
* 0.69, 1.41, 2.85 um); R = 325 ohm/sq x (l+0.247)/weff + 345.8/(weff+0.156)
* head (weff = w for 0.69, 1.41 and 2.85 um, about 0.325 um for 0.35 um).
* Junction areas: nf=2 devices share the drain strip in the middle:
* ad = Wf x 0.29, as = 2 Wf x 0.29, pd = 2 (Wf+0.29), ps = 4 (Wf+0.29),
* Wf = W/2; nf=1 devices ad=as=0.29 W, pd=ps=2 (W+0.29).
.subckt preamp VDD VSS INP INN RP RN VBN OP ON

* ---- Stage 1: input pair (INP, INN) ----
* Each device is two repeated instances (w=7.5 l=0.35 nf=2, W=15 in all)
* for a common-centroid layout. Near weak inversion at about 95 uA a side
* (gm about 1.4 mS at tt), so its Vgs stays low for the tail's headroom;
* W=15 against the first cut's 20 takes about 5 fF of drain and overlap
* off X. L=0.35 keeps 5.3 um2 a device for the kit's Vt mismatch.
XM1A X INP S1 VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.35 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16
XM1B X INP S1 VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.35 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16
XM2A XB INN S2 VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.35 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16
XM2B XB INN S2 VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.35 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16
* Degeneration legs R_S/2 = 1.5 kohm (w=2.85 l=11.9): I x R_S/2 = 0.28 V at
* tt (see linearity above). The legs' mismatch moves the trip point by
* (dR/R) x I R_S/4 each, and res_high_po matches poorly: at w=1.41 they were
* one of the two largest offset terms with RX (a DC mismatch run of the
* preamp, 200 samples, schematic: 7.7 mV sigma, 6.8 with the legs at 2.85).
* Their capacitance sits on the sources, not on X: the bandwidth is unchanged.
XRS1 S1 TA VSS sky130_fd_pr__res_high_po w=2.85 l=11.9
XRS2 S2 TA VSS sky130_fd_pr__res_high_po w=2.85 l=11.9
* Input pair tail: 22 units (about 190 uA at tt, 160 uA at ss_cold, where the
* low drain voltage costs the unit 15-28 % against the bias diode's 10 uA).
XMTA_1 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_2 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_3 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_4 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_5 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_6 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_7 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_8 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_9 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_10 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_11 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_12 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_13 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_14 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_15 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_16 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_17 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_18 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_19 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_20 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_21 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_22 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Stage 1: reference pair (RP, RN), a copy of the input pair ----
* Same devices, legs and tail as the input pair, so both transfers are equal
* and the slice trips where INP-INN = RP-RN.
XM3A XB RP S3 VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.35 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16
XM3B XB RP S3 VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.35 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16
XM4A X RN S4 VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.35 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16
XM4B X RN S4 VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.35 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16
XRS3 S3 TB VSS sky130_fd_pr__res_high_po w=2.85 l=11.9
XRS4 S4 TB VSS sky130_fd_pr__res_high_po w=2.85 l=11.9
XMTB_1 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_2 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_3 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_4 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_5 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_6 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_7 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_8 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_9 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_10 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_11 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_12 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_13 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_14 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_15 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_16 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_17 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_18 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_19 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_20 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_21 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_22 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Stage-1 loads ----
* RX = 3.45 kohm (w=1.41 l=13.75) carries about 190 uA: V(X) 1.17 V at tt,
* 1.02 V at ss_hot and about 0.95 V at the ff, 85 C, 1.71 V, res-high
* crossing (the lowest), enough for stage 2's Vgs plus its tail. w=1.41 for
* matching: the RX mismatch is an input offset of about (dRX/RX) x 0.6 V
* (at w=0.69 the offset sigma was 13-15 mV, see above).
XRX1 VDD X VSS sky130_fd_pr__res_high_po w=1.41 l=13.75
XRX2 VDD XB VSS sky130_fd_pr__res_high_po w=1.41 l=13.75

* ---- Stage 2: shunt-feedback transimpedance stage ----
* w=8 l=0.25 nf=2 at about 60 uA a side: near weak inversion, so gm2 (about
* I/(n kT/q)) is set by the current; 2 um2 of gate a device keeps its Vt
* mismatch (near 3 mV by a Pelgrom estimate, not a run), which reaches the
* input about one to one, small; and
* L=0.25 gives A2 of 5-6 against about 4.5 at L=0.15. Its tail node is
* about 0.2 V at ff_hot_lo_rhi, the lowest.
XM5 OP X S2T VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM6 ON XB S2T VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* Stage-2 tail: 14 units. More stage-2 current lowers stage 2's own noise
* (the largest contributor in the first cut) and moves the OP pole up.
XMT2_1 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_2 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_3 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_4 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_5 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_6 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_7 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_8 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_9 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_10 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_11 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_12 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_13 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_14 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RL = 8.5 kohm (w=0.35 l=7.52) with about 60 uA: output common mode 1.26 V
* at tt, 1.14 V at ss_hot, 1.35 V at ff_hot, and 1.07-1.47 V over the
* crossings, inside the StrongARM's 1.05-1.5 V tested range (sa_range). A
* fixed current into res_high_po moves it with the resistor corner and the
* supply.
XRL1 VDD OP VSS sky130_fd_pr__res_high_po w=0.35 l=7.52
XRL2 VDD ON VSS sky130_fd_pr__res_high_po w=0.35 l=7.52
* RF = 120 kohm (w=0.35 l=118.85): sets the gain (6.0 at k = 3, tt) and
* the pole pair, which stays overdamped (no peaking at any corner or
* crossing). Minimum width for the least capacitance per ohm; the kit's model
* puts about 0.14 fF/um on it, some 17 fF, split between X and OP (the first
* cut's comment gave 3.8 fF for its 110 um: that was the area term alone).
XRF1 OP X VSS sky130_fd_pr__res_high_po w=0.35 l=118.85
XRF2 ON XB VSS sky130_fd_pr__res_high_po w=0.35 l=118.85

* Wire loads: none estimated here since the slice is drawn (layout/preamp.tcl);
* the extracted X/XB carry about 17.3-17.7 fF of wiring each, against the
* 15 fF estimated before drawing (C4).
.ends preamp

* bukflash preamplifier, outer variant (slices k = +-3): differential
* Cherry-Hooper. Hand-written. The cell `slice` (spice/slice.spice) uses it.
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
* Slices sized by threshold. Slice k carries k x 100 mV across both stage-1
* pairs at its trip, so the degeneration that linearity needs falls with |k|.
* Four variants share one floorplan and one set of device kinds:
*   preamp      k = +-3  1.5 x the first sizing's current, full degeneration
*   preamp_k2   k = +-2  1.0 x, I x R_S/2 at 0.65 of the outer's
*   preamp_k1   k = +-1  0.65 x, I x R_S/2 at 0.35 of the outer's
*   preamp_k0   k = 0    preamp_k1's sizes with a larger band cap
* Each inner variant has RF lowered to hold the outer's gain (its Gm1 is
* larger for its current) and a MIM capacitor on OP and ON that holds its band
* and its delay at 120 MHz on the outer's (review F2, F4); RL is re-centred
* for V(OP). A negative slice uses its positive variant with RP and RN
* exchanged (spice/bukflash.spice).
*
* This, the outer variant, is the first sizing (C1-C6 of the review of the
* first cut) scaled by 1.5 in current: 33 + 33 + 22 tail units against
* 22 + 22 + 14, every device width x 1.5 and every resistor / 1.5, so gain,
* linear range (I x R_S/2 = 0.28 V) and node voltages stay; every noise term
* that scales with current falls by 1.5 in power. The band, which would widen
* with the current (the latch and wiring loads do not scale), is held near
* the first sizing's by the 2 x 2 um MIM capacitors on OP and ON (review F1):
* the noise then falls as the band is held.
*
* Figures of the four variants, extracted, each slice at its threshold
* (preamp_ac and comp_noise at tt / ss_cold / ss_hot / ff_hot; comp_noise a
* .noise estimate with the latch term):
*   variant     gain (V/V)            -3 dB (MHz)        120 MHz delay (ps)  noise (mV)
*   slice       6.13 6.47 6.02 5.34   632 565 527 725    339 376 403 301     0.57 0.49 0.60 0.67
*   slice_k2    6.10 6.44 5.99 5.32   646 580 533 733    337 373 405 300     0.60 0.51 0.64 0.71
*   slice_k1    6.07 6.46 5.94 5.33   676 612 551 755    341 375 415 307     0.59 0.50 0.63 0.70
*   slice_k0    6.39 6.91 6.18 5.61   683 616 554 765    341 377 416 307     0.54 0.45 0.58 0.64
* Loop gain RX (1 + A2)/RF at tt: 0.21 (slice), 0.36 (slice_k2), 0.71
* (slice_k1). Worst of the whole ranges (make ranges): noise 0.757 mV
* (slice_k2 at ss, 85 C, 1.71 V, res low), band 512 MHz (slice at ff, 85 C,
* 1.71 V, res high). Preamp current at rest (bias_tran, tt, the seven with
* the bias block and the bench's source): 3.53 mA.
*
* Linearity at the outer thresholds (C1). At k = +-3 each stage-1 pair
* carries 300 mV; with one tail per pair and a leg R_S/2 from each source to
* it, a side starves at about I x R_S/2 + a few nVt. Headroom sets the
* limit: the tail node sits about 1.1 V - Vgs - I R_S/4 above VSS.
* Why one tail per pair and not split tails: in .noise the unit tail device
* shows about 2 x 4kT gm, and split tails turn it into input noise through
* R_S/2; a common tail makes it common mode at k = 0 and mostly so at k = 3.
*
* Why the feedback does not set Z_X (C3). RX must carry the stage-1 DC
* current from the 0.6 V left above X, so GX is about I/0.6 V; linearity fixes
* Gm1 at about I/0.56 V. Then GX/Gm1 is about 1 whatever the current, and RF
* would have to fall well below RX for the feedback to set Z_X (gain under
* 3 V/V); a pfet source in place of part of RX is 2.5-3.5 times noisier than
* the resistor. So RF is set for the gain and the pole pair, and X keeps RX as
* its main load (preamp_ac prints loop_gain and zx_kohm). The inner variants,
* with less degeneration, do let the feedback set more of Z_X.
*
* Resistors: res_high_po at the widths the kit's generator draws (0.35,
* 0.69, 1.41, 2.85 um); R = 325 ohm/sq x (l+0.247)/weff + 345.8/(weff+0.156)
* head (weff = w for 0.69, 1.41 and 2.85 um, about 0.325 um for 0.35 um).
* Junction areas: nf=2 devices share the drain strip in the middle:
* ad = Wf x 0.29, as = 2 Wf x 0.29, pd = 2 (Wf+0.29), ps = 4 (Wf+0.29),
* Wf = W/2; nf=1 devices ad=as=0.29 W, pd=ps=2 (W+0.29).
.subckt preamp VDD VSS INP INN RP RN VBN OP ON

* ---- Stage 1: input pair (INP, INN) ----
* Each device is two repeated instances (w=11.2 l=0.35 nf=2, 22.4 um in all)
* for a common-centroid layout: 1.5 x the first sizing's 7.5, so the current
* density and Vgs stay (near weak inversion, low Vgs for the tail's
* headroom). L=0.35 and 3.9 um2 a half for the kit's Vt mismatch.
XM1A X INP S1 VSS sky130_fd_pr__nfet_01v8 w=11.2 l=0.35 nf=2 ad=1.624 as=3.248 pd=11.78 ps=23.56
XM1B X INP S1 VSS sky130_fd_pr__nfet_01v8 w=11.2 l=0.35 nf=2 ad=1.624 as=3.248 pd=11.78 ps=23.56
XM2A XB INN S2 VSS sky130_fd_pr__nfet_01v8 w=11.2 l=0.35 nf=2 ad=1.624 as=3.248 pd=11.78 ps=23.56
XM2B XB INN S2 VSS sky130_fd_pr__nfet_01v8 w=11.2 l=0.35 nf=2 ad=1.624 as=3.248 pd=11.78 ps=23.56
* Degeneration legs R_S/2 = 1.0 kohm (w=2.85 l=7.51): 1.5 kohm / 1.5, so
* I x R_S/2 stays 0.28 V. w=2.85 for matching: the legs' mismatch moves the
* trip by (dR/R) x I R_S/4 each, and narrow res_high_po matches poorly.
XRS1 S1 TA VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
XRS2 S2 TA VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
* Input pair tail: 33 units (10 uA a unit at the bias diode's density).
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
XMTA_23 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_24 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_25 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_26 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_27 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_28 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_29 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_30 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_31 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_32 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA_33 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Stage 1: reference pair (RP, RN), a copy of the input pair ----
* Same devices, legs and tail as the input pair, so both transfers are equal
* and the slice trips where INP-INN = RP-RN.
XM3A XB RP S3 VSS sky130_fd_pr__nfet_01v8 w=11.2 l=0.35 nf=2 ad=1.624 as=3.248 pd=11.78 ps=23.56
XM3B XB RP S3 VSS sky130_fd_pr__nfet_01v8 w=11.2 l=0.35 nf=2 ad=1.624 as=3.248 pd=11.78 ps=23.56
XM4A X RN S4 VSS sky130_fd_pr__nfet_01v8 w=11.2 l=0.35 nf=2 ad=1.624 as=3.248 pd=11.78 ps=23.56
XM4B X RN S4 VSS sky130_fd_pr__nfet_01v8 w=11.2 l=0.35 nf=2 ad=1.624 as=3.248 pd=11.78 ps=23.56
XRS3 S3 TB VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
XRS4 S4 TB VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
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
XMTB_23 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_24 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_25 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_26 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_27 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_28 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_29 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_30 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_31 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_32 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB_33 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Stage-1 loads ----
* RX = 2.3 kohm (w=2.85 l=18.91), 3.45 kohm / 1.5: V(X) stays about
* 0.6 V under VDD, enough for stage 2's Vgs plus its tail at ss_cold.
* w=2.85 for matching: RX mismatch is an input offset of about
* (dRX/RX) x 0.6 V, and the shorter RX of the larger current matches worse
* (comp_offset's k = +3 sigma, schematic, tt: 9.5 mV with RX at w=1.41
* l=9.42, 30 samples, at 1.4 x the current; at w=0.69 the first sizing read
* 13-15 mV). The wider
* resistor adds a few fF on X, about 2 % of the band.
XRX1 VDD X VSS sky130_fd_pr__res_high_po w=2.85 l=18.91
XRX2 VDD XB VSS sky130_fd_pr__res_high_po w=2.85 l=18.91

* ---- Stage 2: shunt-feedback transimpedance stage ----
* w=12.6 l=0.25 nf=2 (22/14 x 8): near weak inversion, so gm2 is set by the
* current; its Vt mismatch reaches the input about one to one (GX/Gm1
* above); L=0.25 gives A2 of 5-6 against about 4.5 at L=0.15.
XM5 OP X S2T VSS sky130_fd_pr__nfet_01v8 w=12.6 l=0.25 nf=2 ad=1.827 as=3.654 pd=13.18 ps=26.36
XM6 ON XB S2T VSS sky130_fd_pr__nfet_01v8 w=12.6 l=0.25 nf=2 ad=1.827 as=3.654 pd=13.18 ps=26.36
* Stage-2 tail: 22 units. More stage-2 current lowers stage 2's own noise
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
XMT2_15 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_16 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_17 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_18 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_19 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_20 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_21 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_22 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RL = 5.4 kohm (w=0.35 l=4.44), 8.5 kohm x 14/22: the output common mode
* stays inside the StrongARM's 1.05-1.5 V tested range (sa_range) at every
* corner and crossing; a fixed current into res_high_po moves it with the
* resistor corner and the supply.
XRL1 VDD OP VSS sky130_fd_pr__res_high_po w=0.35 l=4.44
XRL2 VDD ON VSS sky130_fd_pr__res_high_po w=0.35 l=4.44
* RF = 80 kohm (w=0.35 l=79.03), 120 kohm / 1.5: sets the gain and the pole
* pair, which stays overdamped. Minimum width for the least capacitance per
* ohm (the kit's model puts about 0.14 fF/um on it).
XRF1 OP X VSS sky130_fd_pr__res_high_po w=0.35 l=79.03
XRF2 ON XB VSS sky130_fd_pr__res_high_po w=0.35 l=79.03

* ---- Band hold ----
* MIM 2 x 2 um (about 8 fF, the kit's smallest) from OP and from ON to VSS:
* holds the band that 1.5 x the current would widen (review F1), which
* lowers the integrated noise, and sets the delay the inner variants match.
XCOP OP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCON ON VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends preamp


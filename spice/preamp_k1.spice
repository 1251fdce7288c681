* bukflash preamplifier, variant preamp_k1 (slices k = +-1): the outer
* variant's Cherry-Hooper (spice/preamp.spice, whose header gives the
* topology, the variants and the reasons they share) sized for a threshold
* nearer the middle. Hand-written. The cell `slice_k1` uses it.
*
* At its trip this slice carries 100 mV across each stage-1 pair, so its
* linear range I x R_S/2 is 0.35 of the outer's 0.28 V, at 0.65 x the
* first sizing's current. Less degeneration gives a larger Gm1 for the
* current; RF is lowered to hold the outer variant's gain, which widens the
* band (review F2), and the MIM capacitors on OP and ON bring the band and
* the delay at 120 MHz back to the outer variant's at every corner (F4).
* RL is re-centred (0.96 of the scaled value) because the lower RF pulls
* V(OP) towards V(X), lowest at the ff, 85 C, 1.71 V, res-high crossing.
* The k = 0 slice takes the same sizes with a larger band cap
* (spice/preamp_k0.spice): on one cell with one cap, k = 0 ran about 10 ps
* ahead of k = +1 and its band reached 1.16 times the outer variant's at
* the ff, -40 C, 1.89 V, res-high corner of the ranges (docs/failures.md).
* Resistor lengths and junction areas as in spice/preamp.spice.
.subckt preamp_k1 VDD VSS INP INN RP RN VBN OP ON

* ---- Stage 1: input pair (INP, INN) ----
* Each device two repeated instances (w=6.0 l=0.35 nf=2) for the
* common-centroid layout: 0.8 x the first sizing's 7.5 at 0.65 x its current
* (the drawn finger must span the row's six tracks, 2.6 um at least), a
* little deeper in weak inversion than the outer variant.
XM1A X INP S1 VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM1B X INP S1 VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2A XB INN S2 VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2B XB INN S2 VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* Degeneration legs R_S/2 = 0.83 kohm (w=2.85 l=5.98): I x R_S/2 = 0.35 x 0.28 V.
XRS1 S1 TA VSS sky130_fd_pr__res_high_po w=2.85 l=5.98
XRS2 S2 TA VSS sky130_fd_pr__res_high_po w=2.85 l=5.98
* Input pair tail: 14 units.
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

* ---- Stage 1: reference pair (RP, RN), a copy of the input pair ----
* Same devices, legs and tail as the input pair, so both transfers are equal
* and the slice trips where INP-INN = RP-RN.
XM3A XB RP S3 VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM3B XB RP S3 VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM4A X RN S4 VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM4B X RN S4 VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XRS3 S3 TB VSS sky130_fd_pr__res_high_po w=2.85 l=5.98
XRS4 S4 TB VSS sky130_fd_pr__res_high_po w=2.85 l=5.98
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

* ---- Stage-1 loads ----
* RX = 5.04 kohm (w=1.41 l=20.67): 0.93 of the current-scaled value, so V(X)
* stays about 1.0 V at ss_hot with the larger share of current in RF; w=1.41
* is enough here, where the larger Gm1 for the current shrinks RX's share of
* the offset (the outer variant takes w=2.85).
XRX1 VDD X VSS sky130_fd_pr__res_high_po w=1.41 l=20.67
XRX2 VDD XB VSS sky130_fd_pr__res_high_po w=1.41 l=20.67

* ---- Stage 2: shunt-feedback transimpedance stage ----
* w=5.1 l=0.25 nf=2, the same density as the outer variant's stage 2.
XM5 OP X S2T VSS sky130_fd_pr__nfet_01v8 w=5.1 l=0.25 nf=2 ad=0.7395 as=1.479 pd=5.68 ps=11.36
XM6 ON XB S2T VSS sky130_fd_pr__nfet_01v8 w=5.1 l=0.25 nf=2 ad=0.7395 as=1.479 pd=5.68 ps=11.36
* Stage-2 tail: 9 units.
XMT2_1 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_2 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_3 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_4 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_5 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_6 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_7 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_8 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_9 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RL = 12.7 kohm (w=0.35 l=11.73).
XRL1 VDD OP VSS sky130_fd_pr__res_high_po w=0.35 l=11.73
XRL2 VDD ON VSS sky130_fd_pr__res_high_po w=0.35 l=11.73
* RF = 41.1 kohm (w=0.35 l=40.1): holds the outer variant's gain.
XRF1 OP X VSS sky130_fd_pr__res_high_po w=0.35 l=40.1
XRF2 ON XB VSS sky130_fd_pr__res_high_po w=0.35 l=40.1

* ---- Band hold ----
* MIM 2 x 2 um (about 8 fF, the kit's smallest) from OP and from ON to VSS:
* the band and the 120 MHz delay of the outer variant (the variant without
* it is faster). 2.1 x 2.1 um um before the 4-bit mode: an inner
* preamp carries two interpolating halves to the outer's one, and with
* 2.1 x 2.1 um um its delay at 120 MHz read 22.6 ps behind the outer's
* at ss_hot (preamp_ac, extracted, the 4-bit loads); with 2 um, 14.2 ps.
XCOP OP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCON ON VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends preamp_k1


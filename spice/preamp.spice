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
* Degeneration: each pair has ONE tail of 18 unit devices (about 160 uA at
* tt) on a common node, reached from each source through a leg of
* R_S/2 = 1.35 kohm (R_S = 2.7 kohm between the two sources, as with split
* tails). This departs from the architecture's split tails (one tail a
* source, joined by R_S), which give the same differential transfer, for two
* reasons found in simulation:
*  - the kit's unit tail (w=2 l=0.5, about 8.6 uA at tt) shows a channel
*    noise of about 2 x 4kT gm in .noise (gamma near 2). Split tails turn it
*    into input noise through R_S/2; a common tail makes it common mode at
*    k = 0 and mostly so at k = 3. Same sizes, k = +3 (scratch .noise runs
*    of this preamp with the bench's loads): 0.98 mV rms split against
*    0.80 mV common at tt, 1.14 against 0.97 mV at ff_hot.
*  - tail mismatch x R_S/2, the largest offset term of split tails, becomes
*    common mode too; the legs' own mismatch (about 0.7 % a leg at w=1.41)
*    gives about 1 mV a pair.
* Its cost is headroom: at k = 0 the tail node sits about I x R_S/4 = 110 mV
* below the sources: 0.18 V at ss_cold (unit Vdsat 0.097 V), 0.21 V at
* ss_hot (Vdsat 0.153 V), 0.22 V at tt (scratch .op runs).
* With +-300 mV across a pair (k = +-3) the pair keeps about 77 % of its
* k = 0 Gm (gm of the two halves at k = 3, tt), and the slice's gain at k = 3
* is 0.74-0.86 of that at k = 0 over the four corners (preamp_ac).
*
* Currents: stage 1 2 x 18 units, stage 2 8 units, 44 units of about
* 8.6 uA: 0.38 mA at tt. The stage-1 share was raised from 100 to about
* 160 uA a pair and stage 2 cut from 200 to about 70 uA: input noise falls
* as the stage-1 current rises, and stage 2 needs only enough gm2 x RL for
* the loop.
*
* Resistors: res_high_po at the widths the kit's generator draws (0.35,
* 0.69, 1.41 um); R = 325 ohm/sq x (l+0.247)/weff + 345.8/(weff+0.156) head.
* Junction areas: nf=2 devices share the drain strip in the middle:
* ad = Wf x 0.29, as = 2 Wf x 0.29, pd = 2 (Wf+0.29), ps = 4 (Wf+0.29),
* Wf = W/2; nf=1 devices ad=as=0.29 W, pd=ps=2 (W+0.29).
.subckt preamp VDD VSS INP INN RP RN VBN OP ON

* ---- Stage 1: input pair (INP, INN) ----
* Each device is two repeated instances (w=10 l=0.35 nf=2, W=20 in all)
* for a common-centroid layout. W=20 at 78 uA runs near weak inversion (gm
* about 1.2 mS, so 2/gm = 1.6 kohm beside R_S), which keeps the sources and
* the tail node high (see above); L=0.35 and 7 um2 a device keep the kit's
* Vt mismatch near 1.3 mV a device. nf=2 puts one drain strip on X/XB.
XM1A X INP S1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM1B X INP S1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2A XB INN S2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2B XB INN S2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* Degeneration legs R_S/2 = 1.35 kohm (w=1.41 l=4.65): with 160 uA a pair
* the transfer stays linear past 300 mV; w=1.41 keeps the head's share of
* the leg mismatch small.
XRS1 S1 TA VSS sky130_fd_pr__res_high_po w=1.41 l=4.65
XRS2 S2 TA VSS sky130_fd_pr__res_high_po w=1.41 l=4.65
* Input pair tail: 18 units.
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

* ---- Stage 1: reference pair (RP, RN), a copy of the input pair ----
* Same devices, legs and tail as the input pair, so both transfers are equal
* and the slice trips where INP-INN = RP-RN.
XM3A XB RP S3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM3B XB RP S3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM4A X RN S4 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM4B X RN S4 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRS3 S3 TB VSS sky130_fd_pr__res_high_po w=1.41 l=4.65
XRS4 S4 TB VSS sky130_fd_pr__res_high_po w=1.41 l=4.65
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

* ---- Stage-1 loads ----
* RX = 3.9 kohm (w=1.41 l=15.7) carries about 155 uA: V(X) 1.19 V at tt,
* 1.14 V at ss_cold and 1.01 V at ss_hot (the lowest corner: high
* resistors, hot, 1.71 V), enough for stage 2's Vgs plus its tail.
* w=1.41 for matching (an RX mismatch is an input offset of
* I x dRX / (Gm1 RX)) without much capacitance on X.
XRX1 VDD X VSS sky130_fd_pr__res_high_po w=1.41 l=15.7
XRX2 VDD XB VSS sky130_fd_pr__res_high_po w=1.41 l=15.7

* ---- Stage 2: shunt-feedback transimpedance stage ----
* w=6 l=0.25 nf=2 at 35 uA: near weak inversion (gm2 about 0.55 mS) for a
* small gate on X; L=0.25 cuts gds (12 uS) against L=0.15, which raises
* gm2 x RL. Its tail node is 0.21 V at ss_hot (Vdsat 0.153 V).
XM5 OP X S2T VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM6 ON XB S2T VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* Stage-2 tail: 8 units.
XMT2_1 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_2 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_3 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_4 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_5 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_6 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_7 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_8 S2T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RL = 14.2 kohm (w=0.69 l=28.99) with 35 uA: output common mode about
* 1.28 V at tt, 1.13 V at ss_hot and 1.39 V at ff_hot, inside the
* StrongARM's 1.1-1.4 V input range (a fixed current into res_high_po moves
* it with the resistor corner and the supply).
XRL1 VDD OP VSS sky130_fd_pr__res_high_po w=0.69 l=28.99
XRL2 VDD ON VSS sky130_fd_pr__res_high_po w=0.69 l=28.99
* RF = 110 kohm (w=0.35 l=109.42): sets the gain (6.1 at k = 3, tt) and
* the pole pair; a smaller RF buys bandwidth for gain. Minimum width keeps
* its own capacitance (about 3.8 fF, split between X and OP) small (an
* earlier cut with RF at w=0.5 and RL at w=1 had about 15 % less
* bandwidth at equal gain). The pole pair is overdamped
* (no peaking at tt, ss_cold, ss_hot, ff_hot in preamp_ac).
XRF1 OP X VSS sky130_fd_pr__res_high_po w=0.35 l=109.42
XRF2 ON XB VSS sky130_fd_pr__res_high_po w=0.35 l=109.42

* Estimated wire loads: X/XB join four stage-1 drains, RX, RF and a stage-2
* gate over about 30 um of metal.
CwX X VSS 5f
CwXB XB VSS 5f
.ends preamp

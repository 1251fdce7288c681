* bukflash end preamplifier (4-bit mode, thresholds +-350 mV): the outer
* variant (spice/preamp.spice, whose header gives the topology and the
* reasons) at quarter scale, with its tails switched off in 3-bit mode.
* Hand-written. The cell `slice_end` uses it.
*
* Quarter scale: every device width and every tail current a quarter of the
* outer variant's, every resistor four times its value, so the node
* voltages, the gain and the linear range I x R_S/2 stay the outer's while
* the power falls to a quarter (the outer preamp draws 88 tail units). The
* input devices are quarter area, so their Vt mismatch and the offset at the
* input are about twice the outer's. Resistors at about a quarter of the
* width (0.69 for the outer's 2.85 um) and the same length, so their
* mismatch scales with the devices'; RL and RF are at the kit's least
* width (0.35 um) already and grow in length.
* Tails: half units (w=1 l=0.5, 5 uA at the bias diode's density): 16 a
* stage-1 pair (0.97 of a quarter of 33) and 11 for stage 2 (a quarter of
* 22).
* At the end threshold each stage-1 pair carries 350 mV against the outer's
* 300 mV, past I x R_S/2 = 0.27 V: the pairs steer further and the gain at
* the trip is lower than the outer's (the trip itself stays where the input
* pair's and the reference pair's currents are equal).
* MODE4 low (3-bit mode): the tail gates VBNE are clamped to VSS and cut
* from VBN, so no current flows; OP and ON rise to VDD through RL (the
* end latch sits in reset, CLKI4 low).
* No MIM band capacitor: at four times the resistances the node
* capacitances would have to be a quarter of the outer's for its band, and
* RF's own capacitance (0.14 fF/um, 319 um) is more than that.
* Figures (benches/end_trip.sp, slice_end schematic on the schematic ladder
* and bias, nominal): supply current with the latch in reset 166 uA at tt,
* 0.30 mW (130-190 uA over the four corners and twelve crossings), above
* the plan's 0.22 mW; with MODE4 low 11 nA at tt and under 0.21 uA
* anywhere. Gain at the trip (OP - ON against the input between the
* search's first two steps, 350 and 310 mV): 4.8 V/V at tt, 2.2 at
* ss_cold_lo_rlo, 7.4 at ff_cold_hi_rhi, against the outer variant's 6.1 at
* its own trip: at 350 mV the pairs steer further, most where res low
* shortens I x R_S/2.
* Not yet measured: the band (RF's 319 um carry about 45 fF), the noise,
* and the offset over enough samples (the quarter-area inputs make it about
* twice the outer's 6.6 mV).
* Junction areas: nf=2 devices ad = Wf x 0.29, as = 2 Wf x 0.29,
* pd = 2 (Wf+0.29), ps = 4 (Wf+0.29), Wf = W/2; nf=1 devices ad=as=0.29 W,
* pd=ps=2 (W+0.29).
* Resistors: R = 325 ohm/sq x (l+0.247)/weff + 345.8/(weff+0.156) head
* (weff = w for 0.69 um, about 0.325 um for 0.35 um).
.subckt preamp_end VDD VSS INP INN RP RN VBN OP ON MODE4

* ---- Mode gate ----
* MODE4B from a minimum inverter; the pass nfet (gate at VDD, VBN near
* 0.75 V) joins VBNE to VBN in 4-bit mode; the clamp nfet holds VBNE at
* VSS in 3-bit mode. VBNE carries no DC current, so the pass device drops
* nothing and VBNE is VBN.
XMIN MODE4B MODE4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIP MODE4B MODE4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMSW VBNE MODE4 VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCL VBNE MODE4B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Stage 1: input pair (INP, INN) ----
* Two repeated instances a device (w=2.8 l=0.35 nf=2): a quarter of 2 x 11.2.
XM1A X INP S1 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.35 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
XM1B X INP S1 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.35 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
XM2A XB INN S2 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.35 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
XM2B XB INN S2 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.35 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
* Degeneration legs R_S/2 = 4.0 kohm (w=0.69 l=7.37), four times 1.0 kohm.
XRS1 S1 TA VSS sky130_fd_pr__res_high_po w=0.69 l=7.37
XRS2 S2 TA VSS sky130_fd_pr__res_high_po w=0.69 l=7.37
* Input pair tail: 16 half units.
XMTA_1 TA VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA_2 TA VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA_3 TA VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA_4 TA VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA_5 TA VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA_6 TA VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA_7 TA VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA_8 TA VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA_9 TA VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA_10 TA VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA_11 TA VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA_12 TA VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA_13 TA VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA_14 TA VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA_15 TA VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA_16 TA VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Stage 1: reference pair (RP, RN), a copy of the input pair ----
XM3A XB RP S3 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.35 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
XM3B XB RP S3 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.35 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
XM4A X RN S4 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.35 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
XM4B X RN S4 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.35 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
XRS3 S3 TB VSS sky130_fd_pr__res_high_po w=0.69 l=7.37
XRS4 S4 TB VSS sky130_fd_pr__res_high_po w=0.69 l=7.37
XMTB_1 TB VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB_2 TB VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB_3 TB VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB_4 TB VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB_5 TB VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB_6 TB VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB_7 TB VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB_8 TB VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB_9 TB VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB_10 TB VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB_11 TB VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB_12 TB VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB_13 TB VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB_14 TB VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB_15 TB VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB_16 TB VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Stage-1 loads ----
* RX = 9.2 kohm (w=0.69 l=18.41), four times 2.3 kohm.
XRX1 VDD X VSS sky130_fd_pr__res_high_po w=0.69 l=18.41
XRX2 VDD XB VSS sky130_fd_pr__res_high_po w=0.69 l=18.41

* ---- Stage 2: shunt-feedback transimpedance stage ----
* w=3.15 l=0.25 nf=2, a quarter of 12.6.
XM5 OP X S2T VSS sky130_fd_pr__nfet_01v8 w=3.15 l=0.25 nf=2 ad=0.457 as=0.914 pd=3.73 ps=7.46
XM6 ON XB S2T VSS sky130_fd_pr__nfet_01v8 w=3.15 l=0.25 nf=2 ad=0.457 as=0.914 pd=3.73 ps=7.46
* Stage-2 tail: 11 half units.
XMT2_1 S2T VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2_2 S2T VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2_3 S2T VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2_4 S2T VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2_5 S2T VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2_6 S2T VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2_7 S2T VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2_8 S2T VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2_9 S2T VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2_10 S2T VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2_11 S2T VBNE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RL = 21.6 kohm (w=0.35 l=20.66), four times 5.4 kohm.
XRL1 VDD OP VSS sky130_fd_pr__res_high_po w=0.35 l=20.66
XRL2 VDD ON VSS sky130_fd_pr__res_high_po w=0.35 l=20.66
* RF = 320 kohm (w=0.35 l=319.02), four times 80 kohm.
XRF1 OP X VSS sky130_fd_pr__res_high_po w=0.35 l=319.02
XRF2 ON XB VSS sky130_fd_pr__res_high_po w=0.35 l=319.02
.ends preamp_end

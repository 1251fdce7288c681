* bukflash clock driver: CLKI = CKD and EN, where CKD is CLK delayed by D
* (eight gate delays) and EN is PD's complement held in a static latch that
* can change only while CLK and CKD are both low (a latch-based clock gate),
* then a tapered inverter chain (fan-out about 3 a stage) into seven
* StrongARM clock inputs (tail and reset gates, about 10 fF each), the
* encoder's clock pins and the clock wire. In PD, CLKI stays low: every
* StrongARM sits in reset (no current) and the encoder stops. CLKIB is the
* complement, a small spare for falling-edge logic. CLKI4, the 4-bit mode's
* clock for the interpolating latches, comes from the same CKD through a
* second gate of the same build (enabled by PD low and MODE4 high) and a
* matched chain; it stays low in 3-bit mode and in PD. Hand-written.
*
* Why: with a plain NAND of CLK and not-PD, PD falling while CLK is high
* starts CLKI at once, a runt first pulse (design review C5), and PD rising
* while CLK is high cuts a pulse short. Here every CLKI pulse is a whole high
* phase of CLK: PD released while CLK is high gives its first pulse at the
* next rising edge; PD asserted while CLK is high lets the running pulse end.
*
* The latch (X = EN's state, XB its complement) is set and cleared by
*   S = not (PD or CKD or CLK)           set while PD is low
*   R = not (XB2 or PDB or CKD or CLK)   clear while PD is high and X is set
* S and R are never high together (S needs PD low, R needs PDB low).
*
* Timing. CLK's rising edge cuts S and R at once (their CLK devices), and the
* gated clock CKD rises D later: a set or clear that was under way has D to
* finish or fall back before the output NAND sees the clock. At CLK's falling
* edge S and R stay off until CKD has fallen too, so EN never moves while
* CKD is high. PD that changes at one instant before a rising edge can still
* leave the latch part-way for longer than D (metastability, the window of
* any asynchronous input). Sweeps of PD's phase across the edge where the
* gate switches from catching a rising edge to missing it (the gate alone
* into 200 fF, schematic), release and assertion: in 0.1 ps steps at tt and
* 0.2 ps steps at ss_hot and ff_hot every phase gave a whole pulse or none;
* in 0.1 ps steps at ss_cold one step in each direction gave a short pulse
* (185 ps on assertion, 1.96 ns on release), every other a whole one or none.
* That edge lies 110-210 ps before CLK's rising edge for a release and
* 165-310 ps before it for an assertion (ff_hot to ss_cold).
*
* Power-down current. In PD: PD = 1, XB = XB2 = 1, X = EN = ACT = 0, S = R = 0,
* G1 high and CKD low, N1 high. CLK still runs at the pin and drives only
* gates whose stacks are blocked: G1's CLK nfet (its inner node below the off
* ACT nfet swings to VSS only), G1's CLK pfet (both ends at VDD), and the CLK
* devices of S and R (outputs held low; each pfet stack is cut off from VDD
* by PD's or XB2's pfet next to VDD). No node swings from rail to rail, and
* the block draws leakage only: 0.92 uA at ff_hot against 0.65 uA for the
* plain NAND gate, 3 nA at tt (the block alone, CLK running, 200 fF load);
* adc_pd at ff_hot (whole ADC, extracted slice) reads i_ua = 2.20 (limit 5;
* 1.95 with the NAND gate, schematic).
*
* CLK pin load: the CLK pairs of G1 (0.42 + 0.42 um), S and R (1.5 + 0.42 um
* each), about 7 fF; CLK-to-CLKI delay 0.53 ns at tt, 0.69-0.70 ns at ss,
* 0.44 ns at ff_hot (clkdrv_tran, seven extracted slices as load; 0.25 ns at
* tt with the plain NAND gate).
.subckt clkdrv VDD VSS CLK PD MODE4 CLKI CLKIB CLKI4
* Local PD inverter (PDB high when active): minimum size, it switches only on PD.
XMPI PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNI PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ACT = NAND(PD, XB2): high while PD is low or X is still set; it runs the
* delayed clock. Minimum devices: it switches only on PD and on X.
XMTP1 ACT PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTP2 ACT XB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTN1 ACT PD TM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTN2 TM XB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Delayed clock CKD = CLK and ACT, through NAND2 G1 and seven inverters:
* D = eight gate delays, about 0.28 ns at tt. CKD clocks the output NAND, so the
* latch, closed by CLK itself, has D to settle before the gated clock rises.
* Minimum devices (the CLK pair is pin load; the chain drives small gates);
* the last inverter drives the output NAND and the S and R stacks (about
* 5 um of gate). ACT's nfet sits next to G1's output: in PD it is off and
* CLK swings only the inner node.
XMGP1 G1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGP2 G1 ACT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGN1 G1 ACT GM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGN2 GM CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP1 G2 G1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDN1 G2 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP2 G3 G2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDN2 G3 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP3 G4 G3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDN3 G4 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP4 G5 G4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDN4 G5 G4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP5 G6 G5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDN5 G6 G5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP6 G7 G6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDN6 G7 G6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP7 CKD G7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMDN7 CKD G7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* S = NOR(PD, CKD, CLK): set X while PD is low and both clocks are low.
* Three series pfets at 1.5 um (0.5 um effective) charge S's two gates in
* about 50 ps at tt; nfets minimum. PD's pfet sits next to VDD: in PD it
* cuts the stack off from VDD; CLK's sits next to S.
XMSP1 SM1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSP2 SM2 CKD SM1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSP3 S CLK SM2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSN1 S PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN2 S CKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN3 S CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* R = NOR(XB2, PDB, CKD, CLK): clear X while PD is high, X is set and both
* clocks are low. Four series pfets at 1.5 um, for about S's speed. XB2's
* pfet sits next to VDD: in PD (XB2 high) it cuts the stack off from VDD, so
* R does not follow the clock.
XMRP1 RM1 XB2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRP2 RM2 PDB RM1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRP3 RM3 CKD RM2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRP4 R CLK RM3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRN1 R PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRN2 R XB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRN3 R CKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRN4 R CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The latch: two cross-coupled inverters (X -> XB, XB -> X), written by an
* nfet on each side: S pulls XB low (sets X), R pulls X low (clears X).
* Single devices on both edges make it regenerate fast, so a part-way state
* left when CLK's rising edge cuts S or R settles well within D. Inverters
* 0.84/0.42 um; write nfets 1.5 um, about four times the pfet they overpower.
XMAP XB X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMAN XB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBP X XB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMBN X XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMWS XB S VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMWR X R VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* EN = not XB, the gate's enable (XB is the side that a set moves first),
* and XB2 = not EN, a copy of XB for ACT and R's stack: the latch's node
* carries one small inverter only. EN drives the output NAND's 1.4 um.
XMEP EN XB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMEN EN XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFP XB2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMFN XB2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Output NAND2 (CKD, EN): series nfets 1 um, twice an inverter nfet, to
* drive stage 1. EN's pfet is minimum: N1 rises on CKD's pfet in normal
* running, EN's only holds it in PD. EN's nfet sits next to the output: in
* PD both inputs are low and nothing moves.
XMNB N1 EN NMID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA NMID CKD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA N1 CKD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB N1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Stage 1 (true phase): 1/2 um, fan-out about 3 from the NAND.
XMN1 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Stage 2: 3/6 um.
XMN2 N3 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2 N3 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Output stage: 10/20 um in 2 and 4 fingers into seven slices' clock inputs,
* the encoder's clock pins and CwCLKI: CLKI rises 10-90% in 167 ps at tt,
* 143-209 ps over the corners (clkdrv_tran, clki_rise_ps).
XMN3 CLKI N3 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMP3 CLKI N3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* CLKIB: complement from stage 1, a small buffer (2/4 um) for the spare output.
XMN4 CLKIB N2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 CLKIB N2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Estimated wire loads: CLKI runs past seven slices and to the encoder.
CwCLKI CLKI VSS 60f
CwN3 N3 VSS 5f
* ---- CLKI4: the 4-bit mode's latches' clock ----
* A second gate of the same build, whose "power-down" is PD4 = not (MODE4
* and PDB): EN4 sets only while PD is low and MODE4 high, and moves, as EN
* does, only while CLK and CKD are both low, so a MODE4 edge at any phase
* gives CLKI4 whole pulses or none. Its output NAND takes the same CKD as
* CLKI's, and its chain has CLKI's build, scaled to its load (eight
* interpolating latches' clock inputs and the CLKI4 wire), so that the two
* clocks leave one internal clock through matched last stages. In 3-bit mode
* and in PD, CLKI4 stays low: the interpolating latches sit in reset.
* PD4 = NAND(MODE4, PDB), PDB4 its complement: minimum devices, they switch
* only on MODE4 and PD.
XMQP1 PD4 MODE4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQP2 PD4 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQN1 PD4 MODE4 QM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQN2 QM PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQP3 PDB4 PD4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMQN3 PDB4 PD4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* S4 = NOR(PD4, CKD, CLK), as S.
XMS4P1 S4M1 PD4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS4P2 S4M2 CKD S4M1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS4P3 S4 CLK S4M2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS4N1 S4 PD4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS4N2 S4 CKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS4N3 S4 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* R4 = NOR(XB42, PDB4, CKD, CLK), as R.
XMR4P1 R4M1 XB42 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR4P2 R4M2 PDB4 R4M1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR4P3 R4M3 CKD R4M2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR4P4 R4 CLK R4M3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR4N1 R4 PDB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR4N2 R4 XB42 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR4N3 R4 CKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR4N4 R4 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Latch X4/XB4, as X/XB.
XMA4P XB4 X4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA4N XB4 X4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB4P X4 XB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB4N X4 XB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMW4S XB4 S4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMW4R X4 R4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* EN4 = not XB4, XB42 = not EN4, as EN and XB2.
XME4P EN4 XB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XME4N EN4 XB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMF4P XB42 EN4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMF4N XB42 EN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Output NAND2 (CKD, EN4): the same devices as CLKI's NAND.
XMN4B N14 EN4 NMID4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4A NMID4 CKD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4A N14 CKD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4B N14 EN4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Stage 1: 1/2 um, as CLKI's (it carries no CLKIB buffer).
XMN14 N24 N14 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP14 N24 N14 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Stage 2: 0.84/1.68 um and output stage 2/4 um, against CLKI's 3/6 and
* 10/20: CLKI4's load (six interpolating latches and two end slices' latches
* at about 5 fF each, and the wire) is about a quarter of CLKI's (seven
* StrongARMs at 10 fF, the encoder's 42 flip-flop clocks, the wire). Sized
* for the skew on the whole load (clkdrv_tran, tt, schematic clock driver
* and latches, extracted slices; a shortened copy of its deck): CLKI4's
* 50% crossings 3.9 ps before CLKI's rising and 0.7 ps after its falling;
* 1/2 and 2.5/5 um left CLKI4 31 ps early, 1/2 and 2/4 um 9 ps early,
* 0.84/1.68 and 1.5/3 um 37 ps late.
XMN24 N34 N24 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP24 N34 N24 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMN34 CLKI4 N34 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP34 CLKI4 N34 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Estimated wire loads: CLKI4 runs past the seven slices as CLKI does.
CwCLKI4 CLKI4 VSS 60f
CwN34 N34 VSS 5f
.ends clkdrv

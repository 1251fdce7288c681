* bukflash SR latch: two cross-coupled NAND2, set and reset by the
* StrongARM's active-low outputs (SB = OUTP, RB = OUTN). SB low sets Q = 1,
* RB low resets Q = 0, both high (StrongARM in reset) holds the last
* decision through the whole reset phase. Q drives one encoder flip-flop D
* input (about 2 fF) and its wire. Hand-written.
* Each input passes through two small inverters before its NAND. A NAND
* driven straight from the StrongARM loads it by a state-dependent amount:
* the NAND whose output is low pulls it up as its input falls, and that
* Miller charge lands on one StrongARM output only, so the latch favoured
* its last decision (benches/sa_range.sp at tt: hysteresis between 1 and 5 mV
* at the latch input at 1.3-1.5 V common mode, 0.3-1 mV at 1.05-1.1 V; with
* the buffers, under 0.1 mV at tt, ss_cold, ss_hot and ff_hot). The first inverter's output is low
* on both sides during every reset, so both StrongARM outputs see the same
* load whatever Q holds.
* Junction areas: ad=as=0.29*W, pd=ps=2*(W+0.29) on every device (nf=1).
.subckt srlatch VDD VSS SB RB Q QB
* Input buffers: first inverter n 0.5 / p 1 um (about 2 fF on each
* StrongARM output, same on both sides); second inverter the same, driving
* one NAND input (about 3 fF); the decision time of benches/sa_range.sp
* (CLKI to Q, 0.43 ns at tt, 0.58 ns at ss_cold) includes them.
XMSN1 S SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP1 S SB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN2 SBI S VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP2 SBI S VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN1 R RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRP1 R RB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN2 RBI R VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRP2 RBI R VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND A: Q = not(SBI and QB).
* PMOS w=1 l=0.15: pulls Q up within about 50 ps into its fan-out.
XMPA1 Q SBI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Series NMOS w=1 l=0.15: two in series pull down like one of w=0.5, enough
* to flip the opposite side's w=1 pfet; SBI on the outer device, QB nearest Q.
XMNA1 Q QB NA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA2 NA SBI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND B: QB = not(RBI and Q), the mirror image of NAND A (same sizes).
XMPB1 QB RBI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB1 QB Q NB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB2 NB RBI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Wire loads: none estimated; the drawn slice carries them (layout/latch.tcl).
.ends srlatch

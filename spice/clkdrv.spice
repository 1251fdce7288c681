* bukflash clock driver: CLKI = CLK and not PD, through a NAND2 and a tapered
* inverter chain (fan-out about 3 a stage) sized for seven StrongARM clock
* inputs (tail and reset gates, about 25 fF each), the encoder's clock pins and
* the clock wire: about 0.3 pF in all. In PD, CLKI stays low: every StrongARM
* sits in reset (no current) and the encoder stops. CLKIB is the complement,
* a small spare for falling-edge logic. Hand-written.
.subckt clkdrv VDD VSS CLK PD CLKI CLKIB
* Local PD inverter (PDB high when active): minimum size, it switches only on PD.
XMPI PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNI PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* NAND2 (CLK, PDB): series nfets twice the width of one inverter nfet; this
* is the only load on the 50 ohm clock source, about 5 fF. The PDB device
* sits next to the output: in PD it is off, so the clock still running at
* the pin only swings the inner node to VSS and draws nothing from VDD (with
* CLK next to the output the inner node was charged from VDD every cycle:
* 0.9 uA of the power-down current at ff_hot).
XMNB N1 PDB NMID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA NMID CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA N1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB N1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Stage 1 (true phase): 1/2 um, fan-out about 3 from the NAND.
XMN1 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Stage 2: 3/6 um.
XMN2 N3 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2 N3 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Output stage: 10/20 um in 2 and 4 fingers, about 0.3 pF in 60-80 ps edges at tt.
XMN3 CLKI N3 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMP3 CLKI N3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* CLKIB: complement from stage 1, a small buffer (2/4 um) for the spare output.
XMN4 CLKIB N2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 CLKIB N2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Estimated wire loads: CLKI runs past seven slices and to the encoder.
CwCLKI CLKI VSS 60f
CwN3 N3 VSS 5f
.ends clkdrv

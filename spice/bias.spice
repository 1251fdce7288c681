* bukflash bias: the bench current (20 uA into IBIAS) multiplied by 8 into one
* strong VBN diode that all tails mirror. No self-biased loop, so no start-up
* circuit. Power-down opens the IBIAS path, pulls VBN and the nfet mirror gate
* to VSS and the pfet mirror gate to VDD: no static current in PD.
* Hand-written.
* Unit device of the whole macro: nfet w=2 l=0.5, 10 uA (Vov about 0.2 V at tt).
* Tails elsewhere are repeated unit devices with their gates on VBN.
.subckt bias VDD VSS IBIAS PD VBN
* Local PD inverter: PDB high when active.
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Series switch in the IBIAS path (design review R8): on when active (gate at
* VDD, source near 0.75 V, VGS about 1 V; w=4 drops under 20 mV at 20 uA); open
* in PD, so the bench's always-on source collapses to leakage.
XMS1 IBIAS PDB NIB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Input diode: two unit fingers (w=2 l=0.5 each) at 10 uA each, the same
* current density as every tail. nf=2: drain strip shared in the middle.
XM0 NIB NIB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* PD clamp on the input diode's gate: releases it at once on wake-up.
XMC0 NIB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1:8 mirror: 16 unit fingers (w=2 l=0.5) sink 160 uA from the pfet mirror.
* One device of 16 fingers (drains on 8 strips, sources on 9): its mismatch
* draw scales with the whole area, and it simulates as one device.
XM1 NP NIB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
* pfet 1:1 mirror, 160 uA: w=32 l=0.5 in 4 fingers each, Vov about 0.3 V,
* so NP and the VBN drain keep the nfets in saturation down to 1.71 V.
XMP0 NP NP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMP1 VBN NP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* PD clamps: pfet gate to VDD, VBN to VSS (w=2: discharges 2 pF in a few ns).
XMCP NP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBN diode: 16 unit fingers at 10 uA each. Low impedance (1/gm about 0.6 kohm)
* so clock kickback through tail gates settles within a cycle, and C(VBN) of
* the 7 slices' tails charges from 160 uA within 3 cycles at ss_cold.
* 16 unit fingers in one device (drains on 8 strips, sources on 9).
XMD VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
* Estimated wire load: VBN runs the length of seven slices.
CwVBN VBN VSS 50f
CwNP NP VSS 10f
.ends bias

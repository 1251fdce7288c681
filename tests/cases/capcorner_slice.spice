* slice, extracted by Magic
.subckt slice VDD VSS INP INN RP RN VBN CLKI Q QB OP ON
X0 xpre_tb VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
Cw0 CLKI Q 2e-16
Cw1 CLKI VSS 4f
X1 xpre_s4 xpre_tb VSS sky130_fd_pr__res_high_po_2p85 l=11.9
Cw2 op on 1.0e-15
.ends slice

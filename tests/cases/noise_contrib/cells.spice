* A made-up extracted slice for measure/noise_contrib.py's tests.
.subckt slice VDD VSS INP INN RP RN VBN CLKI Q QB OP ON
X1 xpre_x INP xpre_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35
X2 xpre_xb RP xpre_s3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35
X3 op xpre_x xpre_s2t VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25
X4 xpre_s1 xpre_ta VSS sky130_fd_pr__res_high_po_2p85 l=8
X5 VDD xpre_x VSS sky130_fd_pr__res_high_po_2p85 l=20
X6 xpre_ta VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends
.subckt ladder VDD VSS VREFP VREFN PD T1 T2 T3 T4 T5 T6 T7
.ends

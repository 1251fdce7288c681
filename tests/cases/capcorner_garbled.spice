* slice, extracted by Magic
.subckt slice VDD VSS INP INN RP RN VBN CLKI Q QB OP ON
Cw0 CLKI Q 2e-16
Cw1 CLKI VSS 4fF?
.ends slice

* The cells of bench preamp_ac
* slice, extracted by Magic
.subckt slice VDD VSS
.ends
* ladder
.subckt ladder VDD VSS
.ends

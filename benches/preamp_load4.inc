* The 4-bit mode's loads on the four slices' preamp outputs (OP0/ON0 ..
* OP3/ON3 of the including deck), included by preamp_ac and preamp_step (not
* a cell): as in spice/bukflash.spice, every preamp output carries the halves
* of the interpolating latches beside its slice (design review D3) and their
* wire. The latches sit in reset (CLKI4 low), as they do in 3-bit mode and
* while the preamps track in 4-bit mode.
*   k = 0, +1, +2: two halves a side (the latches below and above it): one
*     interp with both halves on the slice;
*   k = +3: one half a side (the latch between k = +2 and +3; the end
*     thresholds are direct end slices, not on this preamp): one interp with
*     its A half on the slice and its B half on a copy of the slice's output
*     common mode (the neighbour's outputs sit there), which loads nothing.
* Wire: 2.5 fF a net, the budget that spice/bukflash.spice carries.
vck4 CK4 0 0
xh0 VDD 0 OP0 ON0 OP0 ON0 CK4 QH0 QBH0 interp
xh1 VDD 0 OP1 ON1 OP1 ON1 CK4 QH1 QBH1 interp
xh2 VDD 0 OP2 ON2 OP2 ON2 CK4 QH2 QBH2 interp
bcm3 CM3 0 v = 0.5*(v(op3) + v(on3))
xh3 VDD 0 OP3 ON3 CM3 CM3 CK4 QH3 QBH3 interp
cw4p0 OP0 0 2.5f
cw4n0 ON0 0 2.5f
cw4p1 OP1 0 2.5f
cw4n1 ON1 0 2.5f
cw4p2 OP2 0 2.5f
cw4n2 ON2 0 2.5f
cw4p3 OP3 0 2.5f
cw4n3 ON3 0 2.5f

* bukflash comparator slice slice_k2 (k = +-2): Cherry-Hooper preamplifier
* (preamp_k2), StrongARM latch, NAND SR latch. Q = 1 when (INP-INN) >
* (RP-RN); slice k takes RP = T(4+k), RN = T(4-k) and fires above k x 100
* mV. Hand-written.
* The StrongARM's OUTP falls when its INP (= OP) is above its INN (= ON);
* OUTP sets the SR latch (SB), OUTN resets it (RB).
* OP, ON: the preamp's outputs, ports for the 4-bit mode's latches, which
* take input halves (w=1 l=0.2, spice/interp.spice) from them. The main
* latch's pair is w=2 (strongarm_w2, key WSA of
* layout/variants/slice_k2.tcl): with two interpolating halves (the latches
* on either side of k = +-2) the gate area on OP and ON adds up to the 3-bit
* design's w=4 (design review D3).
.subckt slice_k2 VDD VSS INP INN RP RN VBN CLKI Q QB OP ON
XPRE VDD VSS INP INN RP RN VBN OP ON preamp_k2
XSA VDD VSS OP ON CLKI OUTP OUTN strongarm_w2
XSR VDD VSS OUTP OUTN Q QB srlatch
* Wire loads: none estimated here; the drawn slice (layout/slice.tcl,
* layout/variants/slice_k2.tcl) carries them, and every bench runs the extracted
* slice. Its wiring came out at 13.0-13.2 fF on OP and ON and 17.0-17.6 fF on X
* and XB (signoff extract signoff/slice.toml slice_k2).
* Of that, the met4 run from the OP/ON drops to the pins on the top edge
* is 0.52 fF a net (signoff extract, against the slice drawn without it).
.ends slice_k2

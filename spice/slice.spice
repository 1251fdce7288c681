* bukflash comparator slice slice (k = +-3, the outer variant):
* Cherry-Hooper preamplifier (preamp), StrongARM latch, NAND SR latch. Q = 1
* when (INP-INN) > (RP-RN); slice k takes RP = T(4+k), RN = T(4-k) and fires
* above k x 100 mV. Hand-written.
* The StrongARM's OUTP falls when its INP (= OP) is above its INN (= ON);
* OUTP sets the SR latch (SB), OUTN resets it (RB).
* OP, ON: the preamp's outputs, ports for the 4-bit mode's latches, which
* take input halves (w=1 l=0.2, spice/interp.spice) from them. The main
* latch's pair is w=3 (strongarm_w3, key WSA of layout/variants/slice.tcl):
* with one interpolating half (the latch between k = +-2 and +-3) the gate
* area on OP and ON adds up to the 3-bit design's w=4 (design review D3).
.subckt slice VDD VSS INP INN RP RN VBN CLKI Q QB OP ON
XPRE VDD VSS INP INN RP RN VBN OP ON preamp
XSA VDD VSS OP ON CLKI OUTP OUTN strongarm_w3
XSR VDD VSS OUTP OUTN Q QB srlatch
* Wire loads: none estimated here; the drawn slice (layout/slice.tcl,
* layout/variants/slice.tcl) carries them, and every bench runs the extracted
* slice. Its wiring came out at 16.4-16.6 fF on OP and ON and 20.4-21.3 fF on X
* and XB (signoff extract signoff/slice.toml slice).
* Of that, the met4 run from the OP/ON drops to the pins on the top edge
* is 1.04 fF a net (signoff extract, against the slice drawn without it).
.ends slice

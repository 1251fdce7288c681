* bukflash comparator slice slice_k2 (k = +-2): Cherry-Hooper preamplifier
* (preamp_k2), StrongARM latch, NAND SR latch. Q = 1 when (INP-INN) >
* (RP-RN); slice k takes RP = T(4+k), RN = T(4-k) and fires above k x 100
* mV. Hand-written.
* The StrongARM's OUTP falls when its INP (= OP) is above its INN (= ON);
* OUTP sets the SR latch (SB), OUTN resets it (RB).
.subckt slice_k2 VDD VSS INP INN RP RN VBN CLKI Q QB
XPRE VDD VSS INP INN RP RN VBN OP ON preamp_k2
XSA VDD VSS OP ON CLKI OUTP OUTN strongarm
XSR VDD VSS OUTP OUTN Q QB srlatch
* Wire loads: none estimated here; the drawn slice (layout/slice.tcl,
* layout/variants/slice_k2.tcl) carries them, and every bench runs the extracted
* slice. Its wiring came out at 12.5-12.7 fF on OP and ON and 17.0-17.6 fF on X
* and XB (signoff extract signoff/slice.toml slice_k2).
.ends slice_k2

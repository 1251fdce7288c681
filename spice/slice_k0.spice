* bukflash comparator slice slice_k0 (k = 0): Cherry-Hooper preamplifier
* (preamp_k0), StrongARM latch, NAND SR latch. Q = 1 when (INP-INN) >
* (RP-RN); slice k takes RP = T(4+k), RN = T(4-k) and fires above k x 100
* mV. Hand-written.
* The StrongARM's OUTP falls when its INP (= OP) is above its INN (= ON);
* OUTP sets the SR latch (SB), OUTN resets it (RB).
.subckt slice_k0 VDD VSS INP INN RP RN VBN CLKI Q QB
XPRE VDD VSS INP INN RP RN VBN OP ON preamp_k0
XSA VDD VSS OP ON CLKI OUTP OUTN strongarm
XSR VDD VSS OUTP OUTN Q QB srlatch
* Wire loads: none estimated here; the drawn slice (layout/slice.tcl,
* layout/variants/slice_k0.tcl) carries them, and every bench runs the extracted
* slice. Its wiring came out at 11.7-11.9 fF on OP and ON and 15.8-16.0 fF on X
* and XB (signoff extract signoff/slice.toml slice_k0).
.ends slice_k0

* bukflash comparator slice: Cherry-Hooper preamplifier, StrongARM latch,
* NAND SR latch. Q = 1 when (INP-INN) > (RP-RN); slice k takes RP = T(4+k),
* RN = T(4-k) and fires above k x 100 mV. Hand-written.
* The StrongARM's OUTP falls when its INP (= OP) is above its INN (= ON);
* OUTP sets the SR latch (SB), OUTN resets it (RB).
.subckt slice_k0 VDD VSS INP INN RP RN VBN CLKI Q QB
XPRE VDD VSS INP INN RP RN VBN OP ON preamp_k0
XSA VDD VSS OP ON CLKI OUTP OUTN strongarm
XSR VDD VSS OUTP OUTN Q QB srlatch
* Wire loads: none estimated here; the drawn slice (layout/slice.tcl)
* carries them, and every bench runs the extracted slice. Its OP/ON wiring
* came out at about 10.6-10.9 fF a net (slice extraction, with the preamp).
.ends slice_k0

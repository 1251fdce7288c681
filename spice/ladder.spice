* bukflash reference ladder: eight equal res_high_po segments between the bench
* references VREFP (1.3 V) and VREFN (0.9 V), switched off at the VREFP end in
* power-down. Taps T1..T7 = 0.95 .. 1.25 V; slice k takes (T(4+k), T(4-k)).
* The two end segments are split in half for the 4-bit mode's direct end
* slices: TL = 0.925 V and TH = 1.275 V, so TH - TL = 350 mV (slice_end).
* Hand-written.
.subckt ladder VDD VSS VREFP VREFN PD T1 T2 T3 T4 T5 T6 T7 TL TH
* Power-down switch at the 1.3 V end (design review R3): a PMOS with its gate
* at PD sees VSG = 1.3 V when on at every corner; an NMOS or a PMOS at the
* 0.9 V end does not turn on at ss_cold. W/L = 400/0.15 (40 fingers of 10 um)
* gives about 16 ohm on, widened with the 10 kohm ladder: with the bench's
* 2 x 50 ohm, 1.2% of the ladder, about 0.035 LSB at k = 3 (w = 240 read
* 0.051 LSB at the ss, -40 C, 1.71 V crossings, ladder_dc).
* In PD its gate is at VDD, VSG = -0.5 V: off, the ladder open at one end.
* ad/as/pd/ps for nf=40: drains on 20 strips, sources on 21 (2 ends), each 0.29 x 10 um, perimeter 2 x (10 + 0.29) a strip.
XMSW VTOP PD VREFP VDD sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
* Eight equal segments, same width, length and orientation for matching:
* w = 2.85 um (a width the kit's generator draws), l = 9.71 um gives about
* 1.25 kohm (about 325 ohm/sq body plus its heads), 10 kohm in all: 40 uA
* from 0.4 V, worst tap about 2.5 kohm. 10 rather than 20 kohm for the
* comparator noise: the taps' thermal noise reaches each slice's input one
* to one (the differential tap resistance is m(8 - m)/8 segments, m = 2|k|,
* largest at k = +-2) and falls as the square root of the ladder's
* resistance; it costs 2.2 V x 20 uA = 0.044 mW more as adc_sine counts the
* references.
* End segments: each is two halves, each half two units in parallel, so
* every segment of the ladder is the same unit resistor at the same
* orientation and the split adds no error of its own (a half-length
* resistor would carry its heads in another proportion to its body).
XR8A VTOP TH VSS sky130_fd_pr__res_high_po w=2.85 l=9.71
XR8B VTOP TH VSS sky130_fd_pr__res_high_po w=2.85 l=9.71
XR8C TH T7 VSS sky130_fd_pr__res_high_po w=2.85 l=9.71
XR8D TH T7 VSS sky130_fd_pr__res_high_po w=2.85 l=9.71
XR7 T7 T6 VSS sky130_fd_pr__res_high_po w=2.85 l=9.71
XR6 T6 T5 VSS sky130_fd_pr__res_high_po w=2.85 l=9.71
XR5 T5 T4 VSS sky130_fd_pr__res_high_po w=2.85 l=9.71
XR4 T4 T3 VSS sky130_fd_pr__res_high_po w=2.85 l=9.71
XR3 T3 T2 VSS sky130_fd_pr__res_high_po w=2.85 l=9.71
XR2 T2 T1 VSS sky130_fd_pr__res_high_po w=2.85 l=9.71
XR1A T1 TL VSS sky130_fd_pr__res_high_po w=2.85 l=9.71
XR1B T1 TL VSS sky130_fd_pr__res_high_po w=2.85 l=9.71
XR1C TL VREFN VSS sky130_fd_pr__res_high_po w=2.85 l=9.71
XR1D TL VREFN VSS sky130_fd_pr__res_high_po w=2.85 l=9.71
* Estimated wire loads: each tap runs to two slices' reference gates.
CwT1 T1 VSS 5f
CwT2 T2 VSS 5f
CwT3 T3 VSS 5f
CwT4 T4 VSS 5f
CwT5 T5 VSS 5f
CwT6 T6 VSS 5f
CwT7 T7 VSS 5f
* The end taps run to the two end slices' reference gates.
CwTL TL VSS 5f
CwTH TH VSS 5f
.ends ladder

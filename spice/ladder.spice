* bukflash reference ladder: eight equal res_high_po segments between the bench
* references VREFP (1.3 V) and VREFN (0.9 V), switched off at the VREFP end in
* power-down. Taps T1..T7 = 0.95 .. 1.25 V; slice k takes (T(4+k), T(4-k)).
* Hand-written.
.subckt ladder VDD VSS VREFP VREFN PD T1 T2 T3 T4 T5 T6 T7
* Power-down switch at the 1.3 V end (design review R3): a PMOS with its gate
* at PD sees VSG = 1.3 V when on at every corner; an NMOS or a PMOS at the
* 0.9 V end does not turn on at ss_cold. W/L = 120/0.15 (12 fingers of 10 um)
* gives about 55 ohm on: with the bench's 2 x 50 ohm, 0.8% of the 20 kohm
* ladder, about 0.025 LSB at k = 3 (w = 40 gave 160 ohm and 0.04 LSB).
* In PD its gate is at VDD, VSG = -0.5 V: off, the ladder open at one end.
* ad/as/pd/ps for nf=12: drains on 6 strips, sources on 7 (2 ends), each 0.29 x 10 um, perimeter 2 x (10 + 0.29) a strip.
XMSW VTOP PD VREFP VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
* Eight equal segments, same width, length and orientation for matching:
* w = 1.41 um (a width the kit's generator draws), l = 9.4 um gives about
* 2.46 kohm (about 325 ohm/sq body plus its heads),
* 20 kohm in all: 20 uA from 0.4 V, worst tap about 5 kohm, tau about 0.2 ns
* with the reference pairs' gates. Against the bench's 2 x 50 ohm the tap
* differences shrink by 0.5%, about 0.015 LSB at k = 3.
XR8 VTOP T7 VSS sky130_fd_pr__res_high_po w=1.41 l=9.4
XR7 T7 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=9.4
XR6 T6 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=9.4
XR5 T5 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=9.4
XR4 T4 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=9.4
XR3 T3 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=9.4
XR2 T2 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.4
XR1 T1 VREFN VSS sky130_fd_pr__res_high_po w=1.41 l=9.4
* Estimated wire loads: each tap runs to two slices' reference gates.
CwT1 T1 VSS 5f
CwT2 T2 VSS 5f
CwT3 T3 VSS 5f
CwT4 T4 VSS 5f
CwT5 T5 VSS 5f
CwT6 T6 VSS 5f
CwT7 T7 VSS 5f
.ends ladder

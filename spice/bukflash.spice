* bukflash: 3-bit (4-bit with MODE4 high) 250 MS/s flash ADC, top level. A
* plain netlist of the leaf blocks (ladder, bias, clkdrv, seven slices, six
* interpolating latches, two end slices, the encoder's kit-cell netlist).
* Included by the whole-ADC decks, which also include spice/encoder.spice.
* Hand-written.
*
* Slice k (k = -3..+3) compares VINP-VINN with T(4+k)-T(4-k) = k x 100 mV and
* drives thermometer bit T(2k+8) of the encoder. In 4-bit mode (MODE4 high)
* the interpolating latch between slices m and m+1 (m = 1..6) trips half way
* between their thresholds, on the sum of their preamps' outputs, and drives
* T(2m+1); the two end slices (quarter-scale preamps on the ladder's split
* end taps TL, TH, powered only in 4-bit mode) give +-350 mV on T1 and T15.
* The interpolating latches and the end slices are clocked by CLKI4, which
* the clock driver holds low in 3-bit mode. D[3:0] is registered, MSB-
* aligned: in 3-bit mode D[3:1] is the code 0..7 and D0 = 0, in 4-bit mode
* D[3:0] is 0..15. The sample taken at rising edge n of CLK is on D after
* rising edge n+2; after a MODE4 change the code is the new mode's from the
* fourth rising edge (the encoder's synchroniser and latency).
.subckt bukflash VDD VSS VINP VINN VREFP VREFN IBIAS CLK PD MODE4 D0 D1 D2 D3
xlad  VDD VSS VREFP VREFN PD T1 T2 T3 T4 T5 T6 T7 TL TH ladder
xbias VDD VSS IBIAS PD VBN bias
* CLKIB is the clock driver's spare complement; nothing here uses it.
xclk  VDD VSS CLK PD MODE4 CLKI CLKIB CLKI4 clkdrv
*            VDD VSS INP  INN  RP RN VBN CLKI Q    QB   OP  ON
xs1 VDD VSS VINP VINN T1 T7 VBN CLKI TH2  THB2  OP1 ON1 slice
xs2 VDD VSS VINP VINN T2 T6 VBN CLKI TH4  THB4  OP2 ON2 slice_k2
xs3 VDD VSS VINP VINN T3 T5 VBN CLKI TH6  THB6  OP3 ON3 slice_k1
xs4 VDD VSS VINP VINN T4 T4 VBN CLKI TH8  THB8  OP4 ON4 slice_k0
xs5 VDD VSS VINP VINN T5 T3 VBN CLKI TH10 THB10 OP5 ON5 slice_k1
xs6 VDD VSS VINP VINN T6 T2 VBN CLKI TH12 THB12 OP6 ON6 slice_k2
xs7 VDD VSS VINP VINN T7 T1 VBN CLKI TH14 THB14 OP7 ON7 slice
* Interpolating latches, A on slice m and B on slice m+1.
*          VDD VSS AP  AN  BP  BN  CLKI4 Q    QB
xi1 VDD VSS OP1 ON1 OP2 ON2 CLKI4 TH3  THB3  interp
xi2 VDD VSS OP2 ON2 OP3 ON3 CLKI4 TH5  THB5  interp
xi3 VDD VSS OP3 ON3 OP4 ON4 CLKI4 TH7  THB7  interp
xi4 VDD VSS OP4 ON4 OP5 ON5 CLKI4 TH9  THB9  interp
xi5 VDD VSS OP5 ON5 OP6 ON6 CLKI4 TH11 THB11 interp
xi6 VDD VSS OP6 ON6 OP7 ON7 CLKI4 TH13 THB13 interp
* End slices: -350 mV (RP = TL, RN = TH) and +350 mV.
*            VDD VSS INP  INN  RP RN VBN CLKI  Q    QB    MODE4
xe1  VDD VSS VINP VINN TL TH VBN CLKI4 TH1  THB1  MODE4 slice_end
xe15 VDD VSS VINP VINN TH TL VBN CLKI4 TH15 THB15 MODE4 slice_end
xenc VDD VSS CLKI PD MODE4 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 D0 D1 D2 D3 encoder
* Estimated wire loads: the inputs run past seven slices and the two end
* slices (about 120 um of metal 2 each); each thermometer line runs to the
* encoder (about 50 um); each preamp output carries the wire to the
* interpolating latches beside its slice, at most 2.5 fF a net (review D3:
* the latches' gates replace part of the main latch's pair, so this wire is
* the only load that the 4-bit mode adds on OP and ON).
CwVINP VINP VSS 24f
CwVINN VINN VSS 24f
CwTH1 TH1 VSS 5f
CwTH2 TH2 VSS 5f
CwTH3 TH3 VSS 5f
CwTH4 TH4 VSS 5f
CwTH5 TH5 VSS 5f
CwTH6 TH6 VSS 5f
CwTH7 TH7 VSS 5f
CwTH8 TH8 VSS 5f
CwTH9 TH9 VSS 5f
CwTH10 TH10 VSS 5f
CwTH11 TH11 VSS 5f
CwTH12 TH12 VSS 5f
CwTH13 TH13 VSS 5f
CwTH14 TH14 VSS 5f
CwTH15 TH15 VSS 5f
CwOP1 OP1 VSS 2.5f
CwON1 ON1 VSS 2.5f
CwOP2 OP2 VSS 2.5f
CwON2 ON2 VSS 2.5f
CwOP3 OP3 VSS 2.5f
CwON3 ON3 VSS 2.5f
CwOP4 OP4 VSS 2.5f
CwON4 ON4 VSS 2.5f
CwOP5 OP5 VSS 2.5f
CwON5 ON5 VSS 2.5f
CwOP6 OP6 VSS 2.5f
CwON6 ON6 VSS 2.5f
CwOP7 OP7 VSS 2.5f
CwON7 ON7 VSS 2.5f
.ends bukflash

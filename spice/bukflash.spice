* bukflash: 3-bit 250 MS/s flash ADC, top level. A plain netlist of the leaf
* blocks (ladder, bias, clkdrv, seven slices, the encoder's kit-cell netlist).
* Included by the whole-ADC decks, which also include spice/encoder.spice.
* Hand-written.
*
* Slice k (k = -3..+3) compares VINP-VINN with T(4+k)-T(4-k) = k x 100 mV and
* drives thermometer bit T(k+4) of the encoder: the output code is the number
* of thresholds below the input, 0..7. D[2:0] is registered: the sample taken
* at rising edge n of CLK is on D after rising edge n+2.
.subckt bukflash VDD VSS VINP VINN VREFP VREFN IBIAS CLK PD D0 D1 D2
xlad  VDD VSS VREFP VREFN PD T1 T2 T3 T4 T5 T6 T7 ladder
xbias VDD VSS IBIAS PD VBN bias
* CLKIB is the clock driver's spare complement; nothing here uses it.
xclk  VDD VSS CLK PD CLKI CLKIB clkdrv
*            VDD VSS INP  INN  RP RN VBN CLKI Q    QB
xs1 VDD VSS VINP VINN T1 T7 VBN CLKI TH1 THB1 slice
xs2 VDD VSS VINP VINN T2 T6 VBN CLKI TH2 THB2 slice_k2
xs3 VDD VSS VINP VINN T3 T5 VBN CLKI TH3 THB3 slice_k1
xs4 VDD VSS VINP VINN T4 T4 VBN CLKI TH4 THB4 slice_k0
xs5 VDD VSS VINP VINN T5 T3 VBN CLKI TH5 THB5 slice_k1
xs6 VDD VSS VINP VINN T6 T2 VBN CLKI TH6 THB6 slice_k2
xs7 VDD VSS VINP VINN T7 T1 VBN CLKI TH7 THB7 slice
* The encoder in 3-bit mode (MODE4 on VSS): slice m drives its even input
* T(2m), the odd inputs (the 4-bit mode's latches, not yet here) sit on VSS,
* and the top's D0 D1 D2 are the encoder's D1 D2 D3 (D[3:1], the 3-bit code,
* MSB-aligned); the encoder's D0, 0 in 3-bit mode, ends on ENCD0.
*    VDD VSS CLKI PD MODE4 T1  T2  T3  T4  T5  T6  T7  T8  T9  T10 T11 T12 T13 T14 T15 D0    D1 D2 D3
xenc VDD VSS CLKI PD VSS   VSS TH1 VSS TH2 VSS TH3 VSS TH4 VSS TH5 VSS TH6 VSS TH7 VSS ENCD0 D0 D1 D2 encoder
* Estimated wire loads: the inputs run past seven slices (about 100 um of
* metal 2 each), each thermometer line runs to the encoder (about 50 um).
CwVINP VINP VSS 20f
CwVINN VINN VSS 20f
CwTH1 TH1 VSS 5f
CwTH2 TH2 VSS 5f
CwTH3 TH3 VSS 5f
CwTH4 TH4 VSS 5f
CwTH5 TH5 VSS 5f
CwTH6 TH6 VSS 5f
CwTH7 TH7 VSS 5f
.ends bukflash

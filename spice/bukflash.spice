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
*            VDD VSS INP  INN  RP RN VBN CLKI Q    QB   OP  ON
xs1 VDD VSS VINP VINN T1 T7 VBN CLKI TH1 THB1 OP1 ON1 slice
xs2 VDD VSS VINP VINN T2 T6 VBN CLKI TH2 THB2 OP2 ON2 slice_k2
xs3 VDD VSS VINP VINN T3 T5 VBN CLKI TH3 THB3 OP3 ON3 slice_k1
xs4 VDD VSS VINP VINN T4 T4 VBN CLKI TH4 THB4 OP4 ON4 slice_k0
xs5 VDD VSS VINP VINN T5 T3 VBN CLKI TH5 THB5 OP5 ON5 slice_k1
xs6 VDD VSS VINP VINN T6 T2 VBN CLKI TH6 THB6 OP6 ON6 slice_k2
xs7 VDD VSS VINP VINN T7 T1 VBN CLKI TH7 THB7 OP7 ON7 slice
xenc VDD VSS CLKI PD TH1 TH2 TH3 TH4 TH5 TH6 TH7 D0 D1 D2 encoder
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

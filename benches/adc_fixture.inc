* Whole-ADC bench fixture, shared by the adc_* decks (included, not a cell).
* Supplies, references and clock through real source impedances, the bench's
* own always-on pfet current source for IBIAS, and kit flip-flop loads on D.
* The deck that includes it defines VINPS/VINNS (input sources before their
* 50 ohm), PDS and M4S (the PD and MODE4 sources before their 50 ohm) and
* the analysis.
* Output nets: the bench's D0, D1, D2 are the macro's D1, D2, D3, the 3-bit
* code in 3-bit mode (MSB-aligned; the macro's D0 is 0 there); DL is the
* macro's D0, the 4-bit code's LSB, read only by the 4-bit decks.
.include spice/bukflash.spice
.include spice/encoder.spice
* Macro supply.
vdd VDD 0 {vdd}
* References, 1.3 and 0.9 V, each through 50 ohm.
vrefp VRPS 0 {vrefp}
vrefn VRNS 0 {vrefn}
rrefp VRPS VREFP {rsrc}
rrefn VRNS VREFN {rsrc}
* Inputs through 50 ohm each (the deck drives VINPS, VINNS).
rinp VINPS VINP {rsrc}
rinn VINNS VINN {rsrc}
* Clock: 0/VDD, 70 ps edges, through 50 ohm.
vclk CLKS 0 pulse(0 {vdd} 0.5n 70p 70p {0.5/fclk-70p} {1/fclk})
rclk CLKS CLK {rsrc}
* PD and MODE4 through 50 ohm (the deck drives PDS and M4S).
rpd PDS PD {rsrc}
rm4 M4S MODE4 {rsrc}
* Bench current reference: 20 uA into a pfet diode on its own supply, mirrored
* by a pfet_01v8 current source on a supply of its own (vddib), which stays on
* in power-down and is counted in the supply and power-down currents.
vddr VDDR 0 {vdd}
iref VBP 0 20u
xmpr VBP VBP VDDR VDDR sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vddib VDDIB 0 {vdd}
xmib IBIAS VBP VDDIB VDDIB sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadc VDD 0 VINP VINN VREFP VREFN IBIAS CLK PD MODE4 DL D0 D1 D2 bukflash
* D[3:0] loaded by kit flip-flop inputs, clocked from the bench clock, on a
* supply of their own: they are the next stage's, not the macro's, and their
* clocking current would otherwise count in the macro's power-down current.
vddl VDDL 0 {vdd}
xldl CLK DL 0 0 VDDL VDDL LQL sky130_fd_sc_hd__dfxtp_1
xld0 CLK D0 0 0 VDDL VDDL LQ0 sky130_fd_sc_hd__dfxtp_1
xld1 CLK D1 0 0 VDDL VDDL LQ1 sky130_fd_sc_hd__dfxtp_1
xld2 CLK D2 0 0 VDDL VDDL LQ2 sky130_fd_sc_hd__dfxtp_1

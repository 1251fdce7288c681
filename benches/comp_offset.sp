* comp_offset: signed input offset of the comparator slice at k = +3, one
* value a run (a mismatch sample, fixed seed by signoff), untrimmed. Design
* review R4: the k = +3 slice alone is judged; k = 0 is printed as vos0_mv
* for the record. Two slices with their references from the real ladder, VBN
* from the real bias block (bench pfet current source), CLKI from the real
* clock driver (250 MHz, 70 ps edges through 50 ohm), Q loaded by a kit
* flip-flop input as in the encoder. Each slice's input ramps up then down
* by 1 mV a cycle, +-49 mV about its threshold: 2 settling cycles, 99 up,
* 99 down: 200 cycles. measure/offset_post.py finds the trip points and
* prints vos_mv = mean of the up and down trip points less the slice's own
* tap difference (so the ladder's error is not the comparator's).
vdd VDD 0 {vdd}
vrp VRPS 0 {vrefp}
vrn VRNS 0 {vrefn}
rrp VRPS VREFP {rsrc}
rrn VRNS VREFN {rsrc}
vddr VDDR 0 {vdd}
iref VBP 0 20u
xmpr VBP VBP VDDR VDDR sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib IBIAS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpd PD 0 0
xlad VDD 0 VREFP VREFN PD T1 T2 T3 T4 T5 T6 T7 ladder
xbias VDD 0 IBIAS PD VBN bias
vclk CLKS 0 pulse(0 {vdd} 0.5n 70p 70p {0.5/fclk-70p} {1/fclk})
rclk CLKS CLK {rsrc}
xclk VDD 0 CLK PD CLKI CLKIB clkdrv
* Ramps: 1 mV a cycle, from threshold - 49 mV (2 cycles), up 99 cycles, down 99.
.param ta={0.5n + 2/fclk} tb={0.5n + 101/fclk} tc={0.5n + 200/fclk}
.param a3={0.3-0.049} b3={0.3+0.049} a0={-0.049} b0={0.049}
vip3 IP3S 0 pwl(0 {vcm+a3/2} {ta} {vcm+a3/2} {tb} {vcm+b3/2} {tc} {vcm+a3/2})
vin3 IN3S 0 pwl(0 {vcm-a3/2} {ta} {vcm-a3/2} {tb} {vcm-b3/2} {tc} {vcm-a3/2})
vip0 IP0S 0 pwl(0 {vcm+a0/2} {ta} {vcm+a0/2} {tb} {vcm+b0/2} {tc} {vcm+a0/2})
vin0 IN0S 0 pwl(0 {vcm-a0/2} {ta} {vcm-a0/2} {tb} {vcm-b0/2} {tc} {vcm-a0/2})
rip3 IP3S IP3 {rsrc}
rin3 IN3S IN3 {rsrc}
rip0 IP0S IP0 {rsrc}
rin0 IN0S IN0 {rsrc}
*   slice  VDD VSS INP INN RP RN VBN CLKI Q QB
xs3 VDD 0 IP3 IN3 T7 T1 VBN CLKI Q3 QB3 slice
xs0 VDD 0 IP0 IN0 T4 T4 VBN CLKI Q0 QB0 slice
* Q loaded by the encoder's flip-flop input.
xl3 CLKI Q3 0 0 VDD VDD LQ3 sky130_fd_sc_hd__dfxtp_1
xl0 CLKI Q0 0 0 VDD VDD LQ0 sky130_fd_sc_hd__dfxtp_1
.option interp
.save v(clk) v(ip3s) v(in3s) v(ip0s) v(in0s) v(q3) v(q0) v(t7) v(t1) v(t4)
.control
tran 50p 801n
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(clk) v(ip3s) v(in3s) v(ip0s) v(in0s) v(q3) v(q0) v(t7) v(t1)
.endc
.end

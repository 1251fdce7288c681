* comp_offset: signed input offset of the comparator slice at k = +3, one
* value a run (a mismatch sample, fixed seed by signoff), untrimmed. Design
* review R4: the k = +3 slice alone is judged; k = 0 is printed as vos0_mv
* for the record. Two slices with their references from the real ladder, VBN
* from the real bias block (bench pfet current source), CLKI from a bench
* clock buffer (two inverters, 250 MHz, 70 ps edges through 50 ohm: the
* macro's clock driver, with its gating latch and delay line, tripled the
* run time and is judged by clkdrv_tran), Q loaded by a kit flip-flop input
* as in the encoder. Each slice's input ramps up then down by 1 mV a cycle,
* +-40 mV about its threshold (more than 4 sigma of the 8.5 mV that DC
* mismatch runs of the preamp give): 2 settling cycles, 81 up, 81 down:
* 164 cycles. A sample whose trip point falls outside the ramp fails the
* post, so a wider spread cannot pass unseen. measure/offset_post.py finds the trip points and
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
* Bench clock buffer: 1/2 um, then 4/8 um into two slices' clock inputs
* (about 10 fF each) and two flip-flop clocks.
xbc1n CKB CLK 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbc1p CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbc2n CLKI CKB 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbc2p CLKI CKB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Ramps: 1 mV a cycle, from threshold - 40 mV (2 cycles), up 81 cycles, down 81.
.param ta={0.5n + 2/fclk} tb={0.5n + 83/fclk} tc={0.5n + 164/fclk}
.param a3={0.3-0.040} b3={0.3+0.040} a0={-0.040} b0={0.040}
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
tran 50p 657n
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(clk) v(ip3s) v(in3s) v(ip0s) v(in0s) v(q3) v(q0) v(t7) v(t1)
.endc
.end

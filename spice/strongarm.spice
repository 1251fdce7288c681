* bukflash StrongARM latch: NMOS input pair on the preamplifier outputs
* (common mode 1.1-1.5 V over the corners), a clocked NMOS tail, a
* cross-coupled inverter pair and four PMOS reset devices. CLKI high
* evaluates; CLKI low resets OUTP, OUTN and both input-pair drains (XP, XN)
* to VDD, so no static current flows and no charge is left over from the
* last decision (low hysteresis). OUTP falls when INP > INN (active-low
* outputs, read by the NAND SR latch). Hand-written.
*
* Junction areas: nf=1 devices use ad=as=0.29*W, pd=ps=2*(W+0.29). Devices
* with nf>1 use the shared-diffusion formula with finger width Wf = W/nf:
* ad = int((nf+1)/2)*Wf*0.29, as = int((nf+2)/2)*Wf*0.29,
* pd = 2*int((nf+1)/2)*(Wf+0.29), ps = 2*int((nf+2)/2)*(Wf+0.29).
*
* Load on CLKI (tail gate plus four reset gates, with overlaps): about 10 fF
* (9.2-10.4 fF over tt, ss_cold, ss_hot, ff_hot), measured by
* benches/sa_range.sp as the charge drawn on a rising CLKI edge over VDD.

* Input pair with its clocked tail: the devices that set the latch's noise
* and offset at the sampling instant. A subcircuit of its own so that
* benches/comp_noise.sp can bias exactly these devices for the latch part of
* its .noise estimate.
.subckt strongarm_pair XP XN INP INN CLKI VSS
* Clocked tail: w=4 l=0.15, minimum length for speed: the outputs integrate
* down by |Vtp| in 40-122 ps over the corners and crossings (comp_noise,
* sa_tint_ps, extracted slice). Kept at w=4 so the clock driver sees a small
* gate.
XMT TAIL CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Input pair: w=4 l=0.2 in two fingers each (drain in the middle, so XP/XN
* carry one 2 um strip of junction). WL = 0.8 um2 is sized, by a Pelgrom
* estimate (not a mismatch run), for a Vt mismatch near 6 mV at the latch
* input, about 1.2 mV at the ADC input over a preamp gain of 5. The modest
* gate and the single drain strip keep the kickback onto the preamp's
* few-kohm outputs to about 20 mV differential (benches/sa_range.sp),
* settled long before the next sample.
XM1 XP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM2 XN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends strongarm_pair

.subckt strongarm VDD VSS INP INN CLKI OUTP OUTN
XPAIR XP XN INP INN CLKI VSS strongarm_pair
* Cross-coupled NMOS: w=2 l=0.15, half the pair's width; they cascode the
* pair until the outputs fall a Vtn, then give the regeneration its gm.
XM3 OUTP OUTN XP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 OUTN OUTP XN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cross-coupled PMOS: w=2 l=0.15, as the NMOS; they only restore the losing
* side to VDD and hold it while CLKI is high, so no wider device is needed.
XM5 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Output reset: w=1 l=0.15; restores OUTP/OUTN (about 10 fF each) to VDD
* within about 0.3 ns of the 2 ns reset phase at tt while loading CLKI lightly.
XMR1 OUTP CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 OUTN CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Drain reset: w=1 l=0.15; restores XP/XN to VDD too, so the pair starts
* every evaluation from the same state (no memory of the last decision).
XMR3 XP CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 XN CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends strongarm

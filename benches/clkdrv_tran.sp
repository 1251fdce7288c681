* clkdrv_tran: the clock driver loaded by its next stages (seven slices' clock
* inputs and the encoder's kit-cell netlist on CLKI, the six interpolating
* latches and two end slices on CLKI4), CLK at 250 MHz with 70 ps edges
* through 50 ohm. PD (100 ps edges through 50 ohm) is released and asserted
* again six times, each time at another phase of CLK (times are PD's 50%
* crossing; CLK's rising edges cross 50% at 0.535 + 4n ns, its falling edges
* 2 ns later):
*   release                              assertion
*    7.535 CLK low                       13.535 CLK high
*   20.485 50 ps before a rising edge    24.585 50 ps after a rising edge
*   28.585 50 ps after a rising edge     36.485 50 ps before a rising edge
*   41.535 CLK high                      47.535 CLK low
*   50.485 50 ps before a falling edge   54.585 50 ps after a falling edge
*   58.585 50 ps after a falling edge    62.485 50 ps before a falling edge
* The clock gate lets CLKI through only as whole high phases of CLK, so the
* run gives 8 CLKI pulses, after CLK's rising edges 2, 3, 6, 8, 9, 11, 13
* and 15.
* MODE4 (100 ps edges through 50 ohm) moves six times inside the stretches
* with PD low, each time at another phase of CLK:
*    8.485 up,   50 ps before a rising edge (edge 2)
*   12.585 down, 50 ps after a rising edge (edge 3)
*   21.535 up,   CLK high
*   35.535 down, CLK low
*   42.585 up,   50 ps after a falling edge
*   46.485 down, 50 ps before a falling edge
*   51.535 up,   CLK low, and stays up
* CLKI4's gate is CLKI's, enabled by PD low and MODE4 high, so CLKI4 gives
* whole pulses where both hold: after rising edges 3, 6, 8, 11, 13 and 15
* (6 pulses; none at edge 2, whose MODE4 rise comes too late, none at 9,
* where MODE4 fell in the low phase before it).
* Prints:
*   clk_delay_ps, clki_rise_ps, clki_fall_ps: CLK to CLKI (50% to 50%,
*     rising) and CLKI's 10-90% edges, at the first pulse after 12 ns;
*   clki_pulses: CLKI's rising crossings of 50% over the run;
*   clki_min_high_ns, clki_min_low_ns: the shortest CLKI high and low pulse
*     over the run, at 50% of VDD (a low pulse lies between two high ones,
*     so the power-down stretches count as low pulses too). A runt is a pulse
*     shorter than half a period (2 ns). A normal pulse measures, high / low
*     (the shortest of this bench's run, schematic, every pulse whole):
*     tt 2.030 / 1.966 ns, ss_cold 2.044 / 1.949, ss_hot 2.031 / 1.963,
*     ff_hot 2.021 / 1.976. CLKI's high phase comes out 20-50 ps longer than
*     CLK's: the driver's duty-cycle distortion.
*   clki_pd_max_v: CLKI's highest level in power-down (it must stay low, so
*     every StrongARM sits in reset), over each PD stretch from 1.5 ns after
*     CLK's last falling edge with CLKI high to the next release, and over
*     the first from t = 0.
*   clk4_skew_ps, clk4_skew_fall_ps: CLKI4's 50% crossing less CLKI's, at
*     the rising and the falling edge of the pulse after 52 ns, where both
*     run;
*   clki4_pulses, clki4_min_high_ns, clki4_min_low_ns: as CLKI's, for CLKI4;
*   clki4_off_max_v: CLKI4's highest level where it must be low: MODE4 low
*     (0.2-8.4 ns, and 37.3-41.4 ns, where CLKI still pulses at edge 9) and
*     in power-down with MODE4 high (28-28.5 ns, from 1.5 ns after the
*     last pulse's falling CLK edge, as clki_pd_max_v).
* The transient's largest step is 10 ps: against a 5 ps step (tt,
* schematic) the edges and pulse widths agree within 2 ps, in half the time;
* a 20 ps step read the delay 10 ps and CLKI's fall 5 ps long.
.include spice/encoder.spice
vdd VDD 0 {vdd}
vclk CLKS 0 pulse(0 {vdd} 0.5n 70p 70p 1.93n 4n)
rclk CLKS CLK {rsrc}
vpd PDS 0 pwl(0 {vdd}
+ 7.485n {vdd} 7.585n 0 13.485n 0 13.585n {vdd}
+ 20.435n {vdd} 20.535n 0 24.535n 0 24.635n {vdd}
+ 28.535n {vdd} 28.635n 0 36.435n 0 36.535n {vdd}
+ 41.485n {vdd} 41.585n 0 47.485n 0 47.585n {vdd}
+ 50.435n {vdd} 50.535n 0 54.535n 0 54.635n {vdd}
+ 58.535n {vdd} 58.635n 0 62.435n 0 62.535n {vdd})
rpd PDS PD {rsrc}
vm4 M4S 0 pwl(0 0 8.435n 0 8.535n {vdd} 12.535n {vdd} 12.635n 0
+ 21.485n 0 21.585n {vdd} 35.485n {vdd} 35.585n 0
+ 42.535n 0 42.635n {vdd} 46.435n {vdd} 46.535n 0
+ 51.485n 0 51.585n {vdd})
rm4 M4S MODE4 {rsrc}
xclk VDD 0 CLK PD MODE4 CLKI CLKIB CLKI4 clkdrv
* Loads: seven slices with their inputs at rest, VBN at a typical level, and
* the encoder (its CLKI pins); on CLKI4, the 4-bit mode's latches.
vbn VBN 0 0.7
xs1 VDD 0 IN IN IN IN VBN CLKI Q1 QB1 OP1 ON1 slice
xs2 VDD 0 IN IN IN IN VBN CLKI Q2 QB2 OP2 ON2 slice_k2
xs3 VDD 0 IN IN IN IN VBN CLKI Q3 QB3 OP3 ON3 slice_k1
xs4 VDD 0 IN IN IN IN VBN CLKI Q4 QB4 OP4 ON4 slice_k0
xs5 VDD 0 IN IN IN IN VBN CLKI Q5 QB5 OP5 ON5 slice_k1
xs6 VDD 0 IN IN IN IN VBN CLKI Q6 QB6 OP6 ON6 slice_k2
xs7 VDD 0 IN IN IN IN VBN CLKI Q7 QB7 OP7 ON7 slice
vin IN 0 {vcm}
* CLKI4's loads as in the top: six interpolating latches on the slices'
* outputs and the two end slices (their latches; their preamps follow MODE4).
xi1 VDD 0 OP1 ON1 OP2 ON2 CLKI4 Q1I QB1I interp
xi2 VDD 0 OP2 ON2 OP3 ON3 CLKI4 Q2I QB2I interp
xi3 VDD 0 OP3 ON3 OP4 ON4 CLKI4 Q3I QB3I interp
xi4 VDD 0 OP4 ON4 OP5 ON5 CLKI4 Q4I QB4I interp
xi5 VDD 0 OP5 ON5 OP6 ON6 CLKI4 Q5I QB5I interp
xi6 VDD 0 OP6 ON6 OP7 ON7 CLKI4 Q6I QB6I interp
xe1 VDD 0 IN IN IN IN VBN CLKI4 QE1 QBE1 MODE4 slice_end
xe15 VDD 0 IN IN IN IN VBN CLKI4 QE15 QBE15 MODE4 slice_end
* the encoder as in the top: slice m on T(2m), latch m on T(2m+1), the ends on T1, T15
xenc VDD 0 CLKI PD MODE4 QE1 Q1 Q1I Q2 Q2I Q3 Q3I Q4 Q4I Q5 Q5I Q6 Q6I Q7 QE15 D0 D1 D2 D3 encoder
.save v(clk) v(clki) v(clki4) v(pd) v(vdd) v(mode4)
.control
tran 5p 66n 0 10p
let v10 = 0.1*v(vdd)[0]
let v50 = 0.5*v(vdd)[0]
let v90 = 0.9*v(vdd)[0]
meas tran tdr trig v(clk) val=$&v50 rise=1 td=12n targ v(clki) val=$&v50 rise=1 td=12n
meas tran tr trig v(clki) val=$&v10 rise=1 td=12n targ v(clki) val=$&v90 rise=1 td=12n
meas tran tf trig v(clki) val=$&v90 fall=1 td=12n targ v(clki) val=$&v10 fall=1 td=12n
let clk_delay_ps = tdr*1e12
let clki_rise_ps = tr*1e12
let clki_fall_ps = tf*1e12
* CLKI's 50% crossings, counted on the simulator's own time points.
let hi = v(clki) gt v50
let np = length(hi)
let dhi = hi[1,np-1] - hi[0,np-2]
let nrise = mean(dhi gt 0.5)*(np-1)
let nfall = mean(dhi lt -0.5)*(np-1)
* Every pulse: high from rise k to fall k; low from fall k to rise k+1 (CLKI
* starts low in PD and ends low in PD; a rise without its fall fails the meas).
let minh = 1
let minl = 1
let k = 1
while k <= nrise
  meas tran wh trig v(clki) val=$&v50 rise=$&k targ v(clki) val=$&v50 fall=$&k
  if wh < minh
    let minh = wh
  end
  if k < nrise
    let k1 = k + 1
    meas tran wl trig v(clki) val=$&v50 fall=$&k targ v(clki) val=$&v50 rise=$&k1
    if wl < minl
      let minl = wl
    end
  end
  let k = k + 1
end
let clki_min_high_ns = minh*1e9
let clki_min_low_ns = minl*1e9
* CLKI in power-down: each PD stretch, from 1.5 ns after its last pulse's CLK edge.
meas tran p0 max v(clki) from=0.2n to=7.4n
meas tran p1 max v(clki) from=16n to=20.4n
meas tran p2 max v(clki) from=28n to=28.5n
meas tran p3 max v(clki) from=40n to=41.4n
meas tran p4 max v(clki) from=48n to=50.4n
meas tran p5 max v(clki) from=56n to=58.5n
meas tran p6 max v(clki) from=64n to=66n
let vpdmax = p0
if p1 > vpdmax
  let vpdmax = p1
end
if p2 > vpdmax
  let vpdmax = p2
end
if p3 > vpdmax
  let vpdmax = p3
end
if p4 > vpdmax
  let vpdmax = p4
end
if p5 > vpdmax
  let vpdmax = p5
end
if p6 > vpdmax
  let vpdmax = p6
end
* CLKI4: skew against CLKI where both run, its pulses, and its level where it must be low.
meas tran c1r when v(clki)=$&v50 rise=1 td=52n
meas tran c4r when v(clki4)=$&v50 rise=1 td=52n
meas tran c1f when v(clki)=$&v50 fall=1 td=52n
meas tran c4f when v(clki4)=$&v50 fall=1 td=52n
let clk4_skew_ps = (c4r - c1r)*1e12
let clk4_skew_fall_ps = (c4f - c1f)*1e12
let hi4 = v(clki4) gt v50
let dhi4 = hi4[1,np-1] - hi4[0,np-2]
let nrise4 = mean(dhi4 gt 0.5)*(np-1)
let minh4 = 1
let minl4 = 1
let k = 1
while k <= nrise4
  meas tran wh4 trig v(clki4) val=$&v50 rise=$&k targ v(clki4) val=$&v50 fall=$&k
  if wh4 < minh4
    let minh4 = wh4
  end
  if k < nrise4
    let k1 = k + 1
    meas tran wl4 trig v(clki4) val=$&v50 fall=$&k targ v(clki4) val=$&v50 rise=$&k1
    if wl4 < minl4
      let minl4 = wl4
    end
  end
  let k = k + 1
end
let clki4_min_high_ns = minh4*1e9
let clki4_min_low_ns = minl4*1e9
meas tran q0 max v(clki4) from=0.2n to=8.4n
meas tran q1 max v(clki4) from=37.3n to=41.4n
meas tran q2 max v(clki4) from=28n to=28.5n
let voff4 = q0
if q1 > voff4
  let voff4 = q1
end
if q2 > voff4
  let voff4 = q2
end
echo "clk_delay_ps = $&clk_delay_ps"
echo "clk4_skew_ps = $&clk4_skew_ps"
echo "clk4_skew_fall_ps = $&clk4_skew_fall_ps"
echo "clki4_pulses = $&nrise4"
echo "clki4_min_high_ns = $&clki4_min_high_ns"
echo "clki4_min_low_ns = $&clki4_min_low_ns"
echo "clki4_off_max_v = $&voff4"
echo "clki_rise_ps = $&clki_rise_ps"
echo "clki_fall_ps = $&clki_fall_ps"
echo "clki_pulses = $&nrise"
echo "clki_min_high_ns = $&clki_min_high_ns"
echo "clki_min_low_ns = $&clki_min_low_ns"
echo "clki_pd_max_v = $&vpdmax"
.endc
.end

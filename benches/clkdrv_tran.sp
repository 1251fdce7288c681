* clkdrv_tran: the clock driver loaded by its next stages (seven slices' clock
* inputs and the encoder's kit-cell netlist), CLK at 250 MHz with 70 ps edges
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
xclk VDD 0 CLK PD CLKI CLKIB clkdrv
* Loads: seven slices with their inputs at rest, VBN at a typical level, and
* the encoder (its CLKI pins).
vbn VBN 0 0.7
xs1 VDD 0 IN IN IN IN VBN CLKI Q1 QB1 OP1 ON1 slice
xs2 VDD 0 IN IN IN IN VBN CLKI Q2 QB2 OP2 ON2 slice_k2
xs3 VDD 0 IN IN IN IN VBN CLKI Q3 QB3 OP3 ON3 slice_k1
xs4 VDD 0 IN IN IN IN VBN CLKI Q4 QB4 OP4 ON4 slice_k0
xs5 VDD 0 IN IN IN IN VBN CLKI Q5 QB5 OP5 ON5 slice_k1
xs6 VDD 0 IN IN IN IN VBN CLKI Q6 QB6 OP6 ON6 slice_k2
xs7 VDD 0 IN IN IN IN VBN CLKI Q7 QB7 OP7 ON7 slice
vin IN 0 {vcm}
* the encoder in 3-bit mode, as in the top: MODE4 and the odd T on 0, slice m on T(2m)
xenc VDD 0 CLKI PD 0 0 Q1 0 Q2 0 Q3 0 Q4 0 Q5 0 Q6 0 Q7 0 D0 D1 D2 D3 encoder
.save v(clk) v(clki) v(pd) v(vdd)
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
echo "clk_delay_ps = $&clk_delay_ps"
echo "clki_rise_ps = $&clki_rise_ps"
echo "clki_fall_ps = $&clki_fall_ps"
echo "clki_pulses = $&nrise"
echo "clki_min_high_ns = $&clki_min_high_ns"
echo "clki_min_low_ns = $&clki_min_low_ns"
echo "clki_pd_max_v = $&vpdmax"
.endc
.end

* clkdrv_tran: the clock driver loaded by its next stages (seven slices' clock
* inputs and the encoder's kit-cell netlist), CLK at 250 MHz with 70 ps edges
* through 50 ohm, PD released at 10 ns and raised again at 30 ns. Prints the
* delay from CLK to CLKI (50% to 50%, rising), CLKI's 10-90% edges, and CLKI's
* level in power-down (it must stay low, so every StrongARM sits in reset).
.include spice/encoder.spice
vdd VDD 0 {vdd}
vclk CLKS 0 pulse(0 {vdd} 0.5n 70p 70p {0.5/fclk-70p} {1/fclk})
rclk CLKS CLK {rsrc}
vpd PDS 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 30n 0 30.1n {vdd})
rpd PDS PD {rsrc}
xclk VDD 0 CLK PD CLKI CLKIB clkdrv
* Loads: seven slices with their inputs at rest, VBN at a typical level, and
* the encoder (its CLKI pins).
vbn VBN 0 0.7
xs1 VDD 0 IN IN IN IN VBN CLKI Q1 QB1 slice
xs2 VDD 0 IN IN IN IN VBN CLKI Q2 QB2 slice
xs3 VDD 0 IN IN IN IN VBN CLKI Q3 QB3 slice
xs4 VDD 0 IN IN IN IN VBN CLKI Q4 QB4 slice
xs5 VDD 0 IN IN IN IN VBN CLKI Q5 QB5 slice
xs6 VDD 0 IN IN IN IN VBN CLKI Q6 QB6 slice
xs7 VDD 0 IN IN IN IN VBN CLKI Q7 QB7 slice
vin IN 0 {vcm}
xenc VDD 0 CLKI PD Q1 Q2 Q3 Q4 Q5 Q6 Q7 D0 D1 D2 encoder
.save v(clk) v(clki) v(pd) v(vdd)
.control
tran 5p 40n
let v10 = 0.1*v(vdd)[0]
let v50 = 0.5*v(vdd)[0]
let v90 = 0.9*v(vdd)[0]
meas tran tdr trig v(clk) val=$&v50 rise=1 td=12n targ v(clki) val=$&v50 rise=1 td=12n
meas tran tr trig v(clki) val=$&v10 rise=1 td=12n targ v(clki) val=$&v90 rise=1 td=12n
meas tran tf trig v(clki) val=$&v90 fall=1 td=12n targ v(clki) val=$&v10 fall=1 td=12n
meas tran vpdmax max v(clki) from=32n to=40n
let clk_delay_ps = tdr*1e12
let clki_rise_ps = tr*1e12
let clki_fall_ps = tf*1e12
echo "clk_delay_ps = $&clk_delay_ps"
echo "clki_rise_ps = $&clki_rise_ps"
echo "clki_fall_ps = $&clki_fall_ps"
echo "clki_pd_max_v = $&vpdmax"
.endc
.end

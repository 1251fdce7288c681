* ladder_dc: the reference ladder with the bench's references through 50 ohm
* each, on and in power-down (design review R3). DC tap differences on: the
* error of each tap pair k = 1..3 against k x 100 mV, in LSB. The slices'
* reference gates draw no DC current, so the ladder alone gives the DC taps.
* The PD current is taken from a transient (a failed operating point would
* silently become a transient one). tap_err_max_lsb is the largest of the
* three errors in magnitude: the model takes its thresholds from these taps,
* and the row ladder_taps holds it to 0.05 LSB (the systematic budget gives
* the ladder divider 0.02 LSB of 0.1).
vdd VDD 0 {vdd}
vrp VRPS 0 {vrefp}
vrn VRNS 0 {vrefn}
rrp VRPS VREFP {rsrc}
rrn VRNS VREFN {rsrc}
* PD from a 50 ohm source with a 100 ps edge: low (on) for 20 ns, then high.
vpd PDS 0 pwl(0 0 20n 0 20.1n {vdd})
rpd PDS PD {rsrc}
xlad VDD 0 VREFP VREFN PD T1 T2 T3 T4 T5 T6 T7 TL TH ladder
.control
tran 0.1n 60n
let v53 = v(T5)-v(T3)
let v62 = v(T6)-v(T2)
let v71 = v(T7)-v(T1)
meas tran d1 avg v53 from=15n to=19n
meas tran d2 avg v62 from=15n to=19n
meas tran d3 avg v71 from=15n to=19n
meas tran mid avg v(T4) from=15n to=19n
meas tran ion avg i(vrp) from=15n to=19n
meas tran ioff avg i(vrp) from=40n to=60n
let e1 = (d1 - 0.1)/0.1
let e2 = (d2 - 0.2)/0.1
let e3 = (d3 - 0.3)/0.1
let em = abs(e1)
if abs(e2) > em
  let em = abs(e2)
end
if abs(e3) > em
  let em = abs(e3)
end
let ilad = -ion*1e6
let ilad_pd = abs(ioff)*1e9
echo "tap_err1_lsb = $&e1"
echo "tap_err2_lsb = $&e2"
echo "tap_err3_lsb = $&e3"
echo "tap_err_max_lsb = $&em"
echo "tap_mid_v = $&mid"
echo "ladder_ua = $&ilad"
echo "ladder_pd_na = $&ilad_pd"
.endc
.end

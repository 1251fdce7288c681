* comp_noise: comparator input-referred noise, a .noise ESTIMATE (ngspice has
* no periodic noise analysis and its devices are silent in transient). The
* slice with CLKI low: the preamp is the time-invariant part and carries its
* latch's input as load. Four slices, one at each positive threshold on the
* variant that the whole ADC uses there (k = 0 on slice_k0, +1 on slice_k1, +2 on
* slice_k2, +3 on slice; a negative slice is the same circuit with RP and RN
* exchanged), inputs biased at their thresholds, references from the real
* ladder (its tap noise included), VBN from the real bias block fed 20 uA by
* a pfet current source.
* The differential input drives both legs in antiphase (0.5 V on each, through
* its 50 ohm), as preamp_ac does, so the common mode stands still and the gain
* is the differential one (review of the first cut, C2: a source on one leg
* moved the common mode with the signal and read the gain 3-6 % high).
* Input-referred noise = output noise V(OP)-V(ON) integrated from 1 MHz to
* 10 GHz, divided by the differential gain at 1 MHz from an AC run of the
* same circuit (printed as noise_gainK_vv; preamp_ac's gainK_vv at the same
* corner). Not the integral of inoise, which grows without bound where the
* gain falls.
* The band: the StrongARM samples the preamp output, so all of the preamp's
* output noise counts; above 10 GHz the two-pole roll-off leaves nothing,
* and below 1 MHz the noise acts as a slowly moving offset (flicker).
* The StrongARM's own noise (second review, case 2: the slice deck alone sees
* none of it, since with CLKI low its tail is off) is the estimate of
* taken on a separate latch (nodes SA_*) at latch-input common modes 1.1 and
* 1.5 V, the worse, and referred to the comparator input by each slice's
* preamp gain. Its linearised estimate, in three steps:
*
* 1. Integration time. A transient of the whole latch as the slice uses it
*    (inputs through 6.3 kohm with 20 fF, the preamp's output resistance at
*    its softest corner, as in benches/sa_range.sp (C7); clock through 50 ohm and a bench inverter; SR latch and Q
*    load as in benches/sa_range.sp), with 1 mV at the input. T_int runs from
*    CLKI 50% to the moment the output common mode (OUTP+OUTN)/2 has fallen
*    by |Vtp|: the end of the two integrating phases (input-pair drains
*    falling by Vtn, then the outputs falling by |Vtp|), where the PMOS of
*    the cross-coupled pair turns on and regeneration starts. |Vtp| is read
*    from a bench diode of the latch's PMOS size (w=2 l=0.15) carrying the
*    constant-current threshold 0.1 uA x W/L.
* 2. Noise density. The latch's own input pair with its clocked tail
*    (subcircuit strongarm_pair, the very devices of spice/strongarm.spice)
*    biased as at the start of evaluation: CLKI at VDD (tail on), both drains
*    held at their reset level VDD by 0 V sources, which are AC grounds. The
*    output of .noise is the differential drain current, turned into a
*    voltage by noiseless current-controlled sources (1 kohm), and ngspice
*    refers it to the input through the pair's own transfer (gm).
* 3. Integration. Over T_int the latch integrates the pair's current on its
*    drain and output capacitances; a boxcar of length T_int weights the
*    input-referred density by sinc^2(pi f T_int), whose noise bandwidth is
*    1/(2 T_int). The deck integrates the density times that weight from
*    1 kHz to 100 GHz, plus the white tail above 100 GHz.
*
* What is left out, and so estimated: the noise of the cross-coupled pairs
* and of the reset devices (divided by the gain reached before regeneration),
* the change of the pair's bias as its drains fall during integration, and
* kT/C noise left on the nodes by the reset. The preamplifier's noise is not
* here: it is the first part of this deck.
* Prints vnK_mv (preamp with its ladder and bias, slice k = K), vn_pre_mv
* (their worst), sa_vn_mv (latch, at its own input), totK_mv = sqrt(vnK^2 +
* (latch/gainK)^2) for each slice, and vn_mv, the worst of the four totals,
* under the limit's name.
* KLU is not used: it breaks .noise.
* The latch's own subcircuits for its part of the estimate: the schematic
* StrongARM and SR latch, without wire loads (the drawn slice carries those,
* and the slices above are the extracted ones); a lighter latch integrates
* faster, which reads its noise slightly high.
.include spice/strongarm.spice
.include spice/srlatch.spice
.options sparse
vdd VDD 0 {vdd}
vrp VRPS 0 {vrefp}
vrn VRNS 0 {vrefn}
rrp VRPS VREFP {rsrc}
rrn VRNS VREFN {rsrc}
vpd PD 0 0
xlad VDD 0 VREFP VREFN PD T1 T2 T3 T4 T5 T6 T7 TL TH ladder
vddr VDDR 0 {vdd}
iref VBP 0 20u
xmpr VBP VBP VDDR VDDR sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib IBIAS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias VDD 0 IBIAS PD VBN bias
vck CKS 0 0
rck CKS CLKI {rsrc}
* Slice k: inputs at its threshold, k x 100 mV differential about vcm.
vp0 P0S 0 dc {vcm} ac 0.5
vn0 N0S 0 dc {vcm} ac 0.5 180
rp0 P0S INP0 {rsrc}
rn0 N0S INN0 {rsrc}
xs0 VDD 0 INP0 INN0 T4 T4 VBN CLKI Q0 QB0 slice_k0
vp1 P1S 0 dc {vcm+0.05} ac 0.5
vn1 N1S 0 dc {vcm-0.05} ac 0.5 180
rp1 P1S INP1 {rsrc}
rn1 N1S INN1 {rsrc}
xs1 VDD 0 INP1 INN1 T5 T3 VBN CLKI Q1 QB1 slice_k1
vp2 P2S 0 dc {vcm+0.10} ac 0.5
vn2 N2S 0 dc {vcm-0.10} ac 0.5 180
rp2 P2S INP2 {rsrc}
rn2 N2S INN2 {rsrc}
xs2 VDD 0 INP2 INN2 T6 T2 VBN CLKI Q2 QB2 slice_k2
vp3 P3S 0 dc {vcm+0.15} ac 0.5
vn3 N3S 0 dc {vcm-0.15} ac 0.5 180
rp3 P3S INP3 {rsrc}
rn3 N3S INN3 {rsrc}
xs3 VDD 0 INP3 INN3 T7 T1 VBN CLKI Q3 QB3 slice

* ---- The StrongARM for its noise estimate ----
.param vcmsa=1.1 rsa=6.3k
* ---- Step 1: the whole latch, for T_int ----
VSACK SA_CKS 0 PULSE({vdd} 0 1n 60p 60p {0.5/fclk-60p} {1/fclk})
RSACK SA_CKS SA_CKG 50
XSAMCN SA_CLKI SA_CKG 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSAMCP SA_CLKI SA_CKG VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
VSACM SA_CM 0 {vcmsa}
VSAHP SA_SP SA_CM 0.5m
VSAHN SA_CM SA_SN 0.5m
RSASP SA_SP SA_INP {rsa}
RSASN SA_SN SA_INN {rsa}
CSAPP SA_INP 0 20f
CSAPN SA_INN 0 20f
XSASA VDD 0 SA_INP SA_INN SA_CLKI SA_OUTP SA_OUTN strongarm
XSASR VDD 0 SA_OUTP SA_OUTN SA_Q SA_QB srlatch
CSAwQL SA_Q 0 5f
CSAwQBL SA_QB 0 5f
XSAMLN SA_QL SA_Q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSAMLP SA_QL SA_Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* |Vtp| probe: the latch's PMOS size as a diode at 0.1 uA x W/L = 1.33 uA.
XSAMVT SA_DV SA_DV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
ISAVT SA_DV 0 1.333u

* ---- Step 2: the input pair at the start of evaluation, for .noise ----
VSATON SA_TON 0 {vdd}
VSANP SA_NP 0 DC {vcmsa} AC 1
VSANN SA_NN 0 DC {vcmsa}
XSAPN SA_DP SA_DN SA_NP SA_NN SA_TON 0 strongarm_pair
* Drains held at VDD (the reset level); the sources carry the drain currents.
VSAMP VDD SA_DP 0
VSAMN VDD SA_DN 0
* Differential drain current as a voltage, 1 kohm: OD = 1k x (i_p - i_n).
HSADP SA_OD SA_ODM VSAMP 1k
HSADN SA_ODM 0 VSAMN -1k
.control
echo "note: comp_noise is a .noise estimate (no periodic noise analysis in ngspice)"
setplot const
let vn0 = 0
let vn1 = 0
let vn2 = 0
let vn3 = 0
let g0 = 0
let g1 = 0
let g2 = 0
let g3 = 0
* Differential gain at 1 MHz, antiphase drive (the noise below only needs
* its output total, which does not depend on the source it is referred to).
ac lin 1 1e6 1e6
let const.g0 = vm(xs0.op, xs0.on)
let const.g1 = vm(xs1.op, xs1.on)
let const.g2 = vm(xs2.op, xs2.on)
let const.g3 = vm(xs3.op, xs3.on)
noise v(xs0.op, xs0.on) vp0 dec 20 1e6 1e10
let const.vn0 = noise2.onoise_total/const.g0
noise v(xs1.op, xs1.on) vp1 dec 20 1e6 1e10
let const.vn1 = noise4.onoise_total/const.g1
noise v(xs2.op, xs2.on) vp2 dec 20 1e6 1e10
let const.vn2 = noise6.onoise_total/const.g2
noise v(xs3.op, xs3.on) vp3 dec 20 1e6 1e10
let const.vn3 = noise8.onoise_total/const.g3

save v(sa_clki) v(sa_outp) v(sa_outn) v(sa_dv) v(vdd)
setplot const
let vnw = 0
let tintw = 0
let tcur = 0
let vtpc = 0
foreach cm 1.1 1.5
  alterparam vcmsa=$cm
  reset
  * Step 1: three cycles; T_int measured on the third rising edge.
  tran 2p 10n 0 10p
  let vdv = v(vdd)
  let vh = vdv[0]/2
  let const.vtpc = vdv[0] - v(sa_dv)[0]
  let lvl = vdv[0] - const.vtpc
  let ocm = (v(sa_outp)+v(sa_outn))/2
  meas tran tck when v(sa_clki)=$&vh rise=3 > /dev/null
  meas tran tend when ocm=$&lvl fall=1 td=$&tck > /dev/null
  let const.tcur = tend - tck
  * Step 2: noise density of the pair, referred to its input.
  noise v(sa_od) vsanp dec 20 1k 100g
  * noise leaves its integrated plot current; the spectra are the one before
  setplot previous
  let f = real(frequency)
  let s2 = real(inoise_spectrum)^2
  let x = pi*f*const.tcur
  let w = (sin(x)/x)^2
  let g = s2*w
  * Step 3: trapezoid over the log grid, plus the white tail above fmax:
  * integral of S/(pi f T)^2 from fmax up is S/(pi^2 T^2 fmax).
  let nf = length(f)
  let acc = 0
  let k = 1
  while k < nf
    let acc = acc + (g[k]+g[k-1])/2*(f[k]-f[k-1])
    let k = k + 1
  end
  let acc = acc + s2[nf-1]/(pi^2*const.tcur^2*f[nf-1])
  let vn = sqrt(acc)
  let vnuv = vn*1e6
  let tps = const.tcur*1e12
  let dens = sqrt(s2[nf-21])*1e9
  echo "note: vcm $cm V, |Vtp| $&const.vtpc V, T_int $&tps ps, density at 10 GHz $&dens nV/rtHz, noise $&vnuv uV rms"
  if vn gt const.vnw
    let const.vnw = vn
    let const.tintw = const.tcur
  end
end
let sa_vn_mv = vnw*1e3
let sa_tint_ps = tintw*1e12
echo "sa_vn_mv = $&sa_vn_mv"
echo "sa_tint_ps = $&sa_tint_ps"
* Each slice's total, the preamp's and the latch's over that slice's gain.
let vn0_mv = const.vn0*1e3
let vn1_mv = const.vn1*1e3
let vn2_mv = const.vn2*1e3
let vn3_mv = const.vn3*1e3
let tot0_mv = sqrt(vn0_mv^2 + (sa_vn_mv/const.g0)^2)
let tot1_mv = sqrt(vn1_mv^2 + (sa_vn_mv/const.g1)^2)
let tot2_mv = sqrt(vn2_mv^2 + (sa_vn_mv/const.g2)^2)
let tot3_mv = sqrt(vn3_mv^2 + (sa_vn_mv/const.g3)^2)
let vn_pre_mv = vn0_mv
let vn_mv = tot0_mv
if vn1_mv gt vn_pre_mv
  let vn_pre_mv = vn1_mv
end
if tot1_mv gt vn_mv
  let vn_mv = tot1_mv
end
if vn2_mv gt vn_pre_mv
  let vn_pre_mv = vn2_mv
end
if tot2_mv gt vn_mv
  let vn_mv = tot2_mv
end
if vn3_mv gt vn_pre_mv
  let vn_pre_mv = vn3_mv
end
if tot3_mv gt vn_mv
  let vn_mv = tot3_mv
end
let gain0 = const.g0
let gain1 = const.g1
let gain2 = const.g2
let gain3 = const.g3
echo "vn0_mv = $&vn0_mv"
echo "vn1_mv = $&vn1_mv"
echo "vn2_mv = $&vn2_mv"
echo "vn3_mv = $&vn3_mv"
echo "tot0_mv = $&tot0_mv"
echo "tot1_mv = $&tot1_mv"
echo "tot2_mv = $&tot2_mv"
echo "tot3_mv = $&tot3_mv"
echo "vn_pre_mv = $&vn_pre_mv"
echo "noise_gain0_vv = $&gain0"
echo "noise_gain1_vv = $&gain1"
echo "noise_gain2_vv = $&gain2"
echo "noise_gain3_vv = $&gain3"
echo "vn_mv = $&vn_mv"
.endc
.end

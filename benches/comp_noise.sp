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
* taken on a separate latch of each input-pair width that a slice uses
* (w=2 for slice_k0, slice_k1, slice_k2, nodes SA2_*; w=3 for slice, nodes
* SA3_*; spice/strongarm.spice) at latch-input common modes 1.1 and 1.5 V,
* the worse, and referred to the comparator input by the gain of each slice
* that decides on it. Its linearised estimate, in three steps:
*
* 1. Integration time. A transient of the whole latch as the slice uses it
*    (inputs through 6.3 kohm with 20 fF, the preamp's output resistance at
*    its softest corner, as in benches/sa_range.sp (C7); clock through 50
*    ohm and a bench inverter; SR latch and Q load as in
*    benches/sa_range.sp), with 1 mV at the input. T_int runs from
*    CLKI 50% to the moment the output common mode (OUTP+OUTN)/2 has fallen
*    by |Vtp|: the end of the two integrating phases (input-pair drains
*    falling by Vtn, then the outputs falling by |Vtp|), where the PMOS of
*    the cross-coupled pair turns on and regeneration starts. |Vtp| is read
*    from a bench diode of the latch's PMOS size (w=2 l=0.15) carrying the
*    constant-current threshold 0.1 uA x W/L.
* 2. Noise density. The latch's own input pair with its clocked tail
*    (subcircuits strongarm_pair_w2 and strongarm_pair_w3, the very devices
*    of spice/strongarm.spice)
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
* (their worst), sa_vn2_mv and sa_vn3_mv (each latch, at its own input;
* sa_tint2_ps, sa_tint3_ps their T_int), sa_vn_mv and sa_tint_ps (the
* noisier latch's), totK_mv = sqrt(vnK^2 + (latch/gainK)^2) for each slice
* with its own latch, and vn_mv, the worst of the four totals, under the
* limit's name.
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
xs0 VDD 0 INP0 INN0 T4 T4 VBN CLKI Q0 QB0 OP0 ON0 slice_k0
vp1 P1S 0 dc {vcm+0.05} ac 0.5
vn1 N1S 0 dc {vcm-0.05} ac 0.5 180
rp1 P1S INP1 {rsrc}
rn1 N1S INN1 {rsrc}
xs1 VDD 0 INP1 INN1 T5 T3 VBN CLKI Q1 QB1 OP1 ON1 slice_k1
vp2 P2S 0 dc {vcm+0.10} ac 0.5
vn2 N2S 0 dc {vcm-0.10} ac 0.5 180
rp2 P2S INP2 {rsrc}
rn2 N2S INN2 {rsrc}
xs2 VDD 0 INP2 INN2 T6 T2 VBN CLKI Q2 QB2 OP2 ON2 slice_k2
vp3 P3S 0 dc {vcm+0.15} ac 0.5
vn3 N3S 0 dc {vcm-0.15} ac 0.5 180
rp3 P3S INP3 {rsrc}
rn3 N3S INN3 {rsrc}
xs3 VDD 0 INP3 INN3 T7 T1 VBN CLKI Q3 QB3 OP3 ON3 slice

* ---- The StrongARMs for their noise estimate ----
* One latch of each pair width that a slice uses (spice/strongarm.spice):
* w=2 in slice_k0, slice_k1 and slice_k2 (nodes SA2_*), w=3 in slice (nodes
* SA3_*); each its own clock inverter from the one 50 ohm clock, its own
* inputs, SR latch and Q load.
.param vcmsa=1.1 rsa=6.3k
* ---- Step 1: the whole latch, for T_int ----
VSACK SA_CKS 0 PULSE({vdd} 0 1n 60p 60p {0.5/fclk-60p} {1/fclk})
RSACK SA_CKS SA_CKG 50
VSACM SA_CM 0 {vcmsa}
VSAHP SA_SP SA_CM 0.5m
VSAHN SA_CM SA_SN 0.5m
XSA2MCN SA2_CLKI SA_CKG 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSA2MCP SA2_CLKI SA_CKG VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
RSA2SP SA_SP SA2_INP {rsa}
RSA2SN SA_SN SA2_INN {rsa}
CSA2PP SA2_INP 0 20f
CSA2PN SA2_INN 0 20f
XSA2SA VDD 0 SA2_INP SA2_INN SA2_CLKI SA2_OUTP SA2_OUTN strongarm_w2
XSA2SR VDD 0 SA2_OUTP SA2_OUTN SA2_Q SA2_QB srlatch
CSA2wQL SA2_Q 0 5f
CSA2wQBL SA2_QB 0 5f
XSA2MLN SA2_QL SA2_Q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA2MLP SA2_QL SA2_Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA3MCN SA3_CLKI SA_CKG 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSA3MCP SA3_CLKI SA_CKG VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
RSA3SP SA_SP SA3_INP {rsa}
RSA3SN SA_SN SA3_INN {rsa}
CSA3PP SA3_INP 0 20f
CSA3PN SA3_INN 0 20f
XSA3SA VDD 0 SA3_INP SA3_INN SA3_CLKI SA3_OUTP SA3_OUTN strongarm_w3
XSA3SR VDD 0 SA3_OUTP SA3_OUTN SA3_Q SA3_QB srlatch
CSA3wQL SA3_Q 0 5f
CSA3wQBL SA3_QB 0 5f
XSA3MLN SA3_QL SA3_Q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA3MLP SA3_QL SA3_Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* |Vtp| probe: the latch's PMOS size as a diode at 0.1 uA x W/L = 1.33 uA.
XSAMVT SA_DV SA_DV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
ISAVT SA_DV 0 1.333u

* ---- Step 2: each input pair at the start of evaluation, for .noise ----
VSATON SA_TON 0 {vdd}
VSANP SA_NP 0 DC {vcmsa} AC 1
VSANN SA_NN 0 DC {vcmsa}
XSA2PN SA2_DP SA2_DN SA_NP SA_NN SA_TON 0 strongarm_pair_w2
XSA3PN SA3_DP SA3_DN SA_NP SA_NN SA_TON 0 strongarm_pair_w3
* Drains held at VDD (the reset level); the sources carry the drain currents.
VSA2MP VDD SA2_DP 0
VSA2MN VDD SA2_DN 0
VSA3MP VDD SA3_DP 0
VSA3MN VDD SA3_DN 0
* Differential drain current as a voltage, 1 kohm: OD = 1k x (i_p - i_n),
* one output a pair; neither pair's noise reaches the other's output.
HSA2DP SA_OD2 SA2_ODM VSA2MP 1k
HSA2DN SA2_ODM 0 VSA2MN -1k
HSA3DP SA_OD3 SA3_ODM VSA3MP 1k
HSA3DN SA3_ODM 0 VSA3MN -1k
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
let const.g0 = vm(op0, on0)
let const.g1 = vm(op1, on1)
let const.g2 = vm(op2, on2)
let const.g3 = vm(op3, on3)
noise v(op0, on0) vp0 dec 20 1e6 1e10
let const.vn0 = noise2.onoise_total/const.g0
noise v(op1, on1) vp1 dec 20 1e6 1e10
let const.vn1 = noise4.onoise_total/const.g1
noise v(op2, on2) vp2 dec 20 1e6 1e10
let const.vn2 = noise6.onoise_total/const.g2
noise v(op3, on3) vp3 dec 20 1e6 1e10
let const.vn3 = noise8.onoise_total/const.g3

save v(sa2_clki) v(sa2_outp) v(sa2_outn) v(sa3_clki) v(sa3_outp) v(sa3_outn) v(sa_dv) v(vdd)
setplot const
let vnw2 = 0
let tintw2 = 0
let vnw3 = 0
let tintw3 = 0
let tint2 = 0
let tint3 = 0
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
  let ocm2 = (v(sa2_outp)+v(sa2_outn))/2
  let ocm3 = (v(sa3_outp)+v(sa3_outn))/2
  meas tran tck2 when v(sa2_clki)=$&vh rise=3 > /dev/null
  meas tran tend2 when ocm2=$&lvl fall=1 td=$&tck2 > /dev/null
  meas tran tck3 when v(sa3_clki)=$&vh rise=3 > /dev/null
  meas tran tend3 when ocm3=$&lvl fall=1 td=$&tck3 > /dev/null
  let const.tint2 = tend2 - tck2
  let const.tint3 = tend3 - tck3
  foreach w 2 3
    setplot const
    let tcur = tint$w
    * Step 2: noise density of the pair, referred to its input.
    noise v(sa_od$w) vsanp dec 20 1k 100g
    * noise leaves its integrated plot current; the spectra are the one before
    setplot previous
    let f = real(frequency)
    let s2 = real(inoise_spectrum)^2
    let x = pi*f*const.tcur
    let wt = (sin(x)/x)^2
    let g = s2*wt
    * Step 3: trapezoid over the log grid, plus the white tail above fmax:
    * integral of S/(pi f T)^2 from fmax up is S/(pi^2 T^2 fmax).
    let nf = length(f)
    let acc = 0
    let k = 1
    while k lt nf
      let acc = acc + (g[k]+g[k-1])/2*(f[k]-f[k-1])
      let k = k + 1
    end
    let acc = acc + s2[nf-1]/(pi^2*const.tcur^2*f[nf-1])
    let vn = sqrt(acc)
    let vnuv = vn*1e6
    let tps = const.tcur*1e12
    let dens = sqrt(s2[nf-21])*1e9
    echo "note: pair w=$w, vcm $cm V, |Vtp| $&const.vtpc V, T_int $&tps ps, density at 10 GHz $&dens nV/rtHz, noise $&vnuv uV rms"
    if vn gt const.vnw$w
      let const.vnw$w = vn
      let const.tintw$w = const.tcur
    end
  end
end
setplot const
* The latch term of each width; sa_vn_mv and sa_tint_ps are the worse
* width's (the row comp_noise_latch_term reads sa_vn_mv).
let sa_vn2_mv = vnw2*1e3
let sa_vn3_mv = vnw3*1e3
let sa_tint2_ps = tintw2*1e12
let sa_tint3_ps = tintw3*1e12
let sa_vn_mv = sa_vn2_mv
let sa_tint_ps = sa_tint2_ps
if sa_vn3_mv gt sa_vn_mv
  let sa_vn_mv = sa_vn3_mv
  let sa_tint_ps = sa_tint3_ps
end
echo "sa_vn2_mv = $&sa_vn2_mv"
echo "sa_vn3_mv = $&sa_vn3_mv"
echo "sa_tint2_ps = $&sa_tint2_ps"
echo "sa_tint3_ps = $&sa_tint3_ps"
echo "sa_vn_mv = $&sa_vn_mv"
echo "sa_tint_ps = $&sa_tint_ps"
* Each slice's total, the preamp's and the latch's over that slice's gain.
let vn0_mv = const.vn0*1e3
let vn1_mv = const.vn1*1e3
let vn2_mv = const.vn2*1e3
let vn3_mv = const.vn3*1e3
* slices k = 0, 1, 2 (slice_k0, slice_k1, slice_k2) decide on the w=2
* latch, k = 3 (slice) on the w=3 one.
let tot0_mv = sqrt(vn0_mv^2 + (sa_vn2_mv/const.g0)^2)
let tot1_mv = sqrt(vn1_mv^2 + (sa_vn2_mv/const.g1)^2)
let tot2_mv = sqrt(vn2_mv^2 + (sa_vn2_mv/const.g2)^2)
let tot3_mv = sqrt(vn3_mv^2 + (sa_vn3_mv/const.g3)^2)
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

# bukflash datasheet

3-bit, 250 MS/s flash ADC hard macro on SKY130 (1.8 V core devices,
sky130_fd_sc_hd logic) for the wideband receive path of a baseband data
chip.

Every figure here names the run that made it: the bench, the corner and the
netlist. "Extracted" is the four drawn comparator slice variants
(layout/slice.tcl with layout/variants/, extracted by signoff, capacitance
only) placed into the whole ADC at their thresholds, with the ladder, bias,
clock driver, encoder, interpolating latches and end slices from their
schematics (the encoder as its kit-cell netlist); "schematic" is a run with no drawn part; "model" is the
real-number SystemVerilog model (model/bukflash_model.sv) with its
parameters from the same bench's slice runs. Unless a line says otherwise,
figures are from CI's `signoff run` (.ci/run in a fresh clone, commit
f13ad35) of the four configurations in signoff/ (bukflash, slice,
crossings, mode4). The comparator noise is a .noise estimate (ngspice has no
periodic noise analysis; its devices are silent in transient) and is
labelled as one. The offset is untrimmed: the macro has no trim.

## What it is

Seven comparator slices, each a differential Cherry-Hooper preamplifier (a
transadmittance stage of two NMOS pairs, input and reference, summed on
X/XB, into a shunt-feedback transimpedance stage), a StrongARM latch and a
NAND SR latch, compare the input with seven tap pairs of a res_high_po
ladder. The slices are sized by threshold, in four drawn variants: the
outer slices (k = +-3, cell `slice`) carry the most degeneration and the
most current, the inner ones (`slice_k2`, `slice_k1`, `slice_k0`) less of
both, each with MIM capacitors on its outputs that hold its band and its
delay at 120 MHz on the outer slices' (a slice k < 0 is its positive
variant with the reference taps exchanged). A bubble-correcting
thermometer-to-binary encoder (majority of each bit and its neighbours,
then a ones count) gives D[2:0], registered, two cycles after the sample. A
mirror bias copies the bench current into the tails' VBN diode, with a wake
boost for the first 40 ns after PD falls; PD cuts every static current, the
ladder's included, and holds the internal clock CLKI low.

| variant | slices | stage-1 tail units, stage-2 | I x R_S/2 | band caps on OP, ON | main latch pair, each side |
|---|---|---|---|---|---|
| slice (spice/preamp.spice) | k = +-3 | 33 + 33, 22 | 0.28 V | 2 x 2 um MIM (8 fF) | w=3 l=0.2 |
| slice_k2 (spice/preamp_k2.spice) | k = +-2 | 22 + 22, 14 | 0.18 V | 2.2 x 2.2 um (10 fF) | w=2 l=0.2 |
| slice_k1 (spice/preamp_k1.spice) | k = +-1 | 14 + 14, 9 | 0.10 V | 2 x 2 um (8 fF) | w=2 l=0.2 |
| slice_k0 (spice/preamp_k0.spice) | k = 0 | 14 + 14, 9 | 0.10 V | 2 x 2 um (8 fF) | w=2 l=0.2 |

Each slice exports its preamplifier's outputs OP and ON (ports after QB;
met4 pins on the slice's top edge over its latch, mirror images about the
latch's axis) for the 4-bit mode's interpolating latches, which take input
halves of w=1 l=0.2 from them. The main latch's input pair is narrowed by
those halves, so the gate area on OP and ON is the w=4 l=0.2 of one latch
pair, as the preamps were sized for: an inner preamp feeds two halves, the
outer one (k = +-3) one (spice/strongarm.spice).

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.71-1.89 V | one supply for the analog blocks and the encoder |
| VINP, VINN | analog in | 1.1 V common mode, 0.8 V peak-to-peak differential full scale | designed for 50 ohm sources; Cin below is VINP's with VINN at AC ground (single-ended drive). Under differential drive each input presents more, because the input pairs' common source no longer moves |
| VREFP, VREFN | reference in | 1.3 V and 0.9 V | 40 uA through the ladder (10 kohm) when active, leakage in PD |
| IBIAS | current in | 20 uA into the bias diode, about 0.76 V | opened by a series switch in PD |
| CLK | digital in | 0 / VDD, 250 MHz | sample at the rising edge |
| PD | digital in | 0 / VDD | 1 = power-down: static currents off, CLKI low, encoder reset (D = 0) |
| MODE4 | digital in | 0 / VDD | 1 = 4-bit mode; may change at any time, the new mode's code from the fourth rising edge after the change |
| D0, D1, D2, D3 | digital out | 0 / VDD, sky130_fd_sc_hd drive | MSB-aligned offset binary. 3-bit mode: D[3:1] = 0 below -300 mV, 7 above +300 mV, D0 = 0. 4-bit mode: D[3:0] = 0 below -350 mV, 15 above +350 mV; each benched into one kit flip-flop input |

In 3-bit mode D[3:1] counts how many of the seven thresholds, the tap
differences -300, -200, ..., +300 mV, the input VINP - VINN exceeds: the
code changes from k - 1 to k at (k - 4) x 100 mV, one LSB = 100 mV. In 4-bit
mode D[3:0] counts the fifteen thresholds j x 50 mV, j = -7..+7 (LSB4 =
50 mV): the seven slices give the even j, six interpolating latches on
adjacent preamps' outputs the odd j inside +-300 mV, and two end slices on
the ladder's end taps +-350 mV. A system sees the same full scale in both
modes.

## Operating conditions

| item | range |
|---|---|
| supply | 1.71-1.89 V |
| temperature | -40 to 85 C |
| process | tt, ss and ff with matching res_high_po corners; crossings of devices against passives in signoff/crossings.toml |
| clock | 250 MHz, 70 ps edges through 50 ohm in every bench |
| sources | 50 ohm on each input, each reference and the clock |
| corners of the sign-off | tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C), ff_hot (1.89 V, 85 C) |

## Timing

- Latency: the sample taken at rising CLK edge n is on D after rising edge
  n + 2 (two cycles; rtl/encoder.sv, enc_bench in Icarus and enc_spice on the
  kit-cell netlist).
- CLK to CLKI (the clock driver): 0.57 ns at tt, 0.75 ns ss_cold, 0.75 ns
  ss_hot, 0.47 ns ff_hot (clkdrv_tran, clock driver schematic, seven
  extracted slices as load).
- Latch decision, CLKI to Q at 0.5 mV past the slice's own trip point, the
  worst of one slice of each variant: 0.60 ns tt, 0.89 ns ss_cold, 0.87 ns
  ss_hot, 0.48 ns ff_hot (slice_tdec, extracted); the encoder's SDC takes
  1.05 ns for the T inputs (row latch_decision, design review E2).
- CLKI to D settled: 0.29 ns tt, 0.42 ns ss_cold, 0.41 ns ss_hot, 0.23 ns ff_hot
  (enc_spice, the encoder's kit-cell netlist behind the clock driver), so
  CLK to D is 0.86 ns at tt and 1.16 ns at ss_cold, the sums of the two runs.
- Encoder, routed in the stock OpenROAD flow with a 5% derate and 1.05 ns
  of input delay on T: setup slack 0.034 ns at ss_100C_1v60 and 0.828 ns at
  ff_n40C_1v95, hold slack 0.597 and 0.156 ns, no routing or antenna
  violation (enc_flow); the T paths themselves keep 0.548 ns at the slow
  corner (t_setup_slow_ns), the slow corner's worst is the full-cycle count.
- Wake-up, PD release to the first right code with a mid-scale input, worst
  of four release phases: 6 cycles tt, 6 ss_cold, 6 ss_hot, 5 ff_hot (adc_wake,
  whole ADC, extracted); limit 8.
- VBN after PD release (bias_tran, seven extracted slices as load): within
  2% in 12.1 ns tt, 14.6 ss_cold, 13.2 ss_hot, 11.4 ff_hot; overshoot
  0.05-0.06 mV (limit 5 mV); peak-to-peak ripple with the clock running
  0.22, 0.20, 0.20, 0.31 mV (limit 1 mV). From a supply ramp with PD held
  low VBN comes up to its rest value (bias_start, every corner).
- The wake-up count holds from a PD release. After a fast supply ramp with
  PD held low the wake boost does not run, so the first right code comes
  later. Where the first codes after power-up matter, hold PD high until the
  supply is up.

## Power

Active power at tt (adc_sine, whole ADC, extracted, 121 MHz full-scale
sine, 3-bit mode): 7.85 mW against the 8 mW limit, of which the macro's
VDD, the IBIAS source and the two references (2.2 V x 40 uA through the
10 kohm ladder) take 7.73, 0.036 and 0.087 mW. The VDD part splits into
6.36 mW at rest (the seven preamplifiers and the bias block with the clock
low, bias_tran at tt: 3.53 mA, the bench's IBIAS source included) and about
1.37 mW of clocked power (clock driver, StrongARM and SR latches, encoder),
the difference of the two runs. Before the 4-bit mode the clocked part was
about 1.0 mW (7.41 mW in all, CI's run of c587dfa); the encoder's 4-bit
path, clocked in both modes, is most of the rise.

Power-down current (VDD, IBIAS source and VREFP): 4.07 uA at ff_hot against
5 uA (adc_pd, whole ADC, extracted); 2.33 uA before the 4-bit mode's
interpolating latches, end slices and second clock gate.

## Main figures

| figure | typical (tt) | worst | limit | run |
|---|---|---|---|---|
| preamp -3 dB bandwidth into its latch, worst slice, 4-bit loads | 603 MHz | 504 MHz ss_hot; 489.8 MHz at ff, 85 C, 1.71 V, res high (not met, pending) | >= 500 MHz | preamp_ac, extracted |
| preamp gain, worst slice | 6.08 V/V | 5.32 V/V ff_hot | >= 4 V/V | preamp_ac, extracted |
| comparator noise (.noise estimate), worst slice | 0.61 mV | 0.72 mV ff_hot; 0.78 mV at ss, 85 C, 1.71 V, res low | <= 0.8 mV | comp_noise, extracted |
| comparator offset sigma, untrimmed, k = +3 | 5.85 mV | 6.19 mV ff_hot | <= 10 mV | comp_offset, 30 fixed-seed samples a corner, extracted slices with mismatch |
| offset sigma, k = +2, +1, 0 slices (project rows) | 6.95 / 6.46 / 5.96 mV | 7.21 / 6.92 / 6.40 mV ff_hot | <= 10 mV | comp_offset, as above |
| worst transition error, slow ramp | 0.041 LSB | 0.043 LSB ff_hot | <= 0.35 LSB | adc_ramp, whole ADC, extracted |
| model against transistors, worst transition level | 0.044 LSB (one ramp step) | (tt only) | <= 0.1 LSB | model_tt, model against the whole ADC (extracted) |
| model ENOB, 119.87 MHz full-scale | 2.94 bits | 2.94 bits ff_hot | >= 2.7 bits (stretch) | model_sine, model |
| wake-up from a PD release, worst of four phases | 6 cycles | 6 cycles | <= 8 cycles | adc_wake, whole ADC, extracted |
| encoder slack, setup / hold | slow 0.034 / 0.597 ns, fast 0.828 / 0.156 ns | | >= 0 ns | enc_flow, routed and extracted |
| input capacitance, VINP with VINN at AC ground (single-ended drive) | 217 fF | 219 fF ff_hot | reported | adc_cin, whole ADC, extracted |
| slice area | 4344 um2 (92.6 x 46.9 um), the outer variant; slice_k2 2790, slice_k1 and slice_k0 2834 um2 | | reported | CELL.area_um2, drawn layouts |

Each slice variant at its threshold (extracted; tt / ss_cold / ss_hot /
ff_hot; the noise with its latch term):

| variant | slices | gain (V/V) | -3 dB (MHz) | delay at 120 MHz (ps) | noise (mV) |
|---|---|---|---|---|---|
| slice | k = +-3 | 6.13 6.47 6.02 5.34 | 603 540 504 689 | 354 392 420 315 | 0.57 0.48 0.60 0.67 |
| slice_k2 | k = +-2 | 6.10 6.44 5.99 5.32 | 613 552 506 693 | 353 390 423 315 | 0.61 0.52 0.65 0.72 |
| slice_k1 | k = +-1 | 6.07 6.46 5.94 5.33 | 637 581 522 708 | 359 393 434 325 | 0.61 0.51 0.65 0.72 |
| slice_k0 | k = 0 | 6.39 6.91 6.18 5.61 | 662 603 542 735 | 350 384 424 317 | 0.56 0.47 0.61 0.67 |

The full table of every row, with its worst and typical figure over the
corners and the crossings, its netlist and its verdict, is
docs/datasheet_table.md, generated by scripts/datasheet.py (`make datasheet`)
from CI's run. Each row's text is its configuration's own (input_cap's is
the locked limits file's); its input_cap figure is adc_cin's single-ended
one, VINP with VINN at AC ground.

## Linearity over mismatch (model)

Too long for CI, the linearity record runs on the model (`make
model-linearity`, scripts/model_linearity.py): model_sine's parameters at
tt, then 200 fixed-seed mismatch draws of the seven thresholds on a fine
ramp (0.5 mV a sample), each draw's INL and DNL and a code histogram
(build/model_linearity/). `make model-linearity`, tt, 200 draws, on the
four slice variants (the tree of commit ce6286f; 8 min of wall time): INL
worst 0.20 LSB (median of the draws' worst 0.10 LSB, sigma of the
transition levels 0.058 LSB), DNL worst 0.30 LSB (median 0.12 LSB), no
missing code, every transition of every draw within 0.35 LSB of ideal. The
draws use model_sine's threshold sigma at tt, 5.33 mV over 35 draws (five
seeds of seven slices, pooled over the variants). comp_offset's 30 samples
a variant at tt give 6.61, 7.11, 5.35 and 5.16 mV for k = +3, +2, +1, 0 (c587dfa)
(6.2 mV pooled over the seven slices), so the record may still read about
1.17 times low in its spread; the two sigmas come from different seeds and
from 35 and 30 draws, which alone leaves each about 12% uncertain.

## Plots

Made by `make datasheet` (scripts/datasheet.py) from the run folders of
CI's `signoff run`; each caption names its run.

- docs/preamp_ac.png: the preamplifier's differential gain into its latch at
  the four corners, the slice with the lowest band at each, -3 dB points
  marked (preamp_ac, extracted).
- docs/adc_ramp.png: the code transfer of the slow ramp with the ideal
  staircase (adc_ramp, tt, whole ADC, extracted).
- docs/comp_offset.png: the offset histogram of the 30 mismatch samples at tt
  (comp_offset, extracted slice with mismatch).
- docs/model_spectrum.png: the model's output spectrum with a 120 MHz
  full-scale input (model_sine, tt, model).
- docs/adc_wake.png: the wake-up at the worst release phase (adc_wake, tt,
  whole ADC, extracted).
- docs/adc_ramp4.png: the 4-bit code transfer on the slow ramp (adc_ramp4,
  tt, whole ADC in 4-bit mode, extracted slices).
- docs/slice_layout.png: the drawn outer slice (layout/slice.tcl with
  layout/variants/slice.tcl, rendered by scripts/layout_png.py through
  KLayout's Python module).

## The 4-bit mode

MODE4 high selects 4 bits at the same full scale: fifteen thresholds at
j x 50 mV (LSB4 = 50 mV). The seven slices give the even j; six
interpolating latches (spice/interp.spice, half-size StrongARMs whose input
pair is split between two adjacent preamps' outputs) give the odd j inside
+-300 mV; two end slices (spice/slice_end.spice: the outer preamp at
quarter scale, powered only in 4-bit mode, on the ladder's split end
segments) give +-350 mV. An extrapolating latch was tried first for the
ends and tripped 0.28-0.42 LSB4 inward at every corner and crossing
(benches/end_trip.sp; design review D5). The interpolating latches and end
slices are clocked by CLKI4, which the clock driver holds low in 3-bit
mode. The encoder's 4-bit path states its bubble rule in rtl/encoder.sv
(majority of three over the 15 bits, then a count of the half chosen by
c[10:6]); D[3:0] keeps two cycles of latency. MODE4 may change at any
time: the new mode's code is on D from the fourth rising edge after it.

| figure, 4-bit mode | tt | limit (project's own) | run |
|---|---|---|---|
| worst transition error, slow ramp | 0.093 LSB4 (ss_cold 0.125, ss_hot 0.093, ff_hot 0.093) | 0.5 LSB4 | adc_ramp4, whole ADC, extracted slices (make ramp4-corners; not CI) |
| codes more than 1 LSB4 off, 121 MHz full-scale sine | 0 | printed | adc_sine4, whole ADC, extracted |
| active power | 8.88 mW | 8 mW (not met) | adc_sine4 |
| rising edges from a MODE4 change to the new mode's code | 3 | 4 | adc_mode, whole ADC, extracted, six changes at three clock phases |
| CLKI4 against CLKI | -3.9 ps rising, +0.7 falling (ss_cold +1.4, +1.3; ss_hot -1.6, 0.0; ff_hot -7.4, +1.6) | +-20 ps | clkdrv_tran, schematic clock driver and latches |
| encoder: thermometer codes and single bubbles wrong, all 2^15 inputs | 0 | 0 | enc4_bench (RTL, Icarus) |
| encoder: worst double-bubble error | 2 codes | printed | enc4_bench |
| model against the transistors, worst transition level | 0.088 LSB4 | 0.1 LSB4 | model_tt4 (make model4-tt; not CI): the model and adc_ramp4's deck at tt |
| model ENOB, 120 MHz full scale, offsets from fixed-seed draws | 3.89 (eight draws of the model's offsets: worst 3.80, median 3.83) | 3.6 | model_sine4, model with the transistors' parameters at tt (extracted slices; CI's run of f13ad35) |

The power trade (design review D2): the 3-bit mode reads 7.85 mW and the
4-bit mode 8.88 mW (adc_sine and adc_sine4 at tt, the same build). The two
end preamps draw 0.60 mW of the difference, the eight latches, CLKI4 and
the encoder's 4-bit path the other 0.43 mW. The comparator noise row,
binding in 3-bit mode, took the margin first; the 4-bit power row stays
open in signoff/pending.

The figures in this section are from CI's run of f13ad35 (mode4.toml and
the clock rows of bukflash.toml), at tt unless named, but the 4-bit ramp
and the model against the transistors, which run outside CI (`make
ramp4-corners`, `make model4-tt`): tt, ss_cold and the model on f13ad35,
ss_hot and ff_hot on commit 2345eb6 (docs/review.md, "The 4-bit ramp");
docs/adc_ramp4.png is
the 4-bit code transfer from the slow ramp (adc_ramp4, tt, extracted
slices).

## What is not met

Every row of the specification is met. Listed in signoff/pending with its
best figure and its attempts (docs/failures.md):
- the project's own row on the inner variants' band over the outer one's,
  1.185 against 1.15 at ff, -40 C, 1.89 V, res high (1.16 before the 4-bit
  mode's loads), and 1.160 at 1.71 V;
- with the 4-bit mode's latch halves and 2.5 fF of estimated wire on every
  preamp output, the outer slice's band at ff, 85 C, 1.71 V, res high:
  489.8 MHz against 500 (every corner is met, 503.8 MHz at ss_hot), and the
  variants' delay match at ff, -40 C, 1.89 V, res high: 24.5 ps against 20;
- the 4-bit mode's power, 8.88 mW against 8 mW at tt.
Outside CI, the extracted wiring scaled by the cap corner's 1.19 takes the
outer slice's band at ss_hot to 499.1 MHz (docs/review.md, E3; run before
the 4-bit loads).

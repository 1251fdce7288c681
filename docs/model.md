# The real-number model

`model/bukflash_model.sv` is bukflash as real-number SystemVerilog for
Icarus Verilog 13 (`iverilog -g2012`): seven comparator slices behind a
clock driver, in 4-bit mode (MODE4 high) six interpolating latches and two
end slices beside them, and the encoder's own RTL (`rtl/encoder.sv`,
instantiated, so the latency is its real two cycles and the mode change its
real synchroniser). Its ports are the macro's: VINP, VINN (real, volts),
CLK, PD, MODE4, D[3:0] (MSB-aligned: in 3-bit mode D[3:1] is the code and
D0 is 0). `model/bukflash_model_tb.sv` drives it as the whole-ADC benches
drive the transistors. Every value of the circuit comes from
`bukflash_params.svh`, which `scripts/model_bench.py` writes in its run
folder from simulations of the same corner; none is typed into the model.
Without the file it does not compile, and a missing macro stops the compile
too (Icarus reads an undefined macro as nothing, so the preamp's and the
latch's parameters have no defaults). A parameter file without the 4-bit
mode's figures (no `BK_MODE4`: model_tt, model_sine) builds the model
without the interpolating latches and end slices, and a run stops if MODE4
rises.

| port | dir | what it is |
|---|---|---|
| VINP, VINN | in, real | the input pins, V (differential signal VINP - VINN) |
| CLK | in | the clock pin, 250 MHz |
| PD | in | power-down: CLKI and CLKI4 low, encoder reset |
| MODE4 | in | 4-bit mode: CLKI4 runs, the end preamps are powered, the encoder counts 15 thresholds |
| D[3:0] | out | the code, two cycles after its sample |

## Equations (one slice j = 1..7, threshold near (j - 4) x 100 mV)

A slice is a preamp and a latch on it, two modules (bukflash_preamp_model,
bukflash_latch_model), as in the circuit: the preamp's output y = V(OP) -
V(ON) is a continuous real signal, which the interpolating latches of the
4-bit mode also read.

| part | model | parameter, from |
|---|---|---|
| threshold | thr_j = TAP_j + VOS_j + sigma_j x n_j, n_j one fixed-seed Gaussian draw, subtracted at the preamp's input | TAP_j: ladder_dc's tap differences V(Tj) - V(T(8-j)); VOS_j: slice_trip's trip point less TAP_j; sigma_j: 0 in model_tt; in model_sine the sigma of every slice's mismatch draws, pooled |
| preamp | y_j = GAIN_j H_j(s) [(VINP - VINN) - thr_j], H = 1/(1 + s/(Q W0) + s^2/W0^2), integrated every 5 ps (two exact first-order steps when Q <= 0.5) | GAIN_j, and W0, Q fitted to slice_trip's -3 dB frequency and the phase lag there, slice j's own |
| latch | at each rising CLKI edge: Q = sign(v + e), v = y_j / GAIN_j (the input-referred overdrive), e a Gaussian draw of rms VN_j, taking TDEC5 + TAU ln(5 mV/|v + e|); a decision longer than the high phase is cut by the reset and Q holds | VN_j: comp_noise's totK_mv for K = abs(j - 4), that slice's preamp with its latch term (.noise estimate); TDEC5, TAU: slice_trip's CLKI-to-Q times at 5 and 0.5 mV |
| SR latch | Q holds until the next decision | |
| clock driver | CLKI = CLK AND en, delayed TCLK; en follows PD only while CLK is low | TCLK: slice_trip's CLK-to-CLKI delay |
| power-down | PD high: CLKI low (no decision), encoder reset (D = 0); after the release every decision is 0 until TBIAS has passed | TBIAS: bias_tran's vbn_t98_ns |
| encoder | rtl/encoder.sv: slice j on T[2j] | |

## The variants

The slices are sized by threshold in three variants, each a listed cell:
`slice` (k = +-3), `slice_k2` (k = +-2) and `slice_k1` (k = 0, +-1); a
negative slice is the positive variant with RP and RN exchanged.
benches/model/slice_trip.sp instantiates each slice on the variant that
spice/bukflash.spice puts at its threshold, so every per-slice parameter
(trip point, gain, pole pair, decision times) comes from that slice's own
variant. The bench reads each slice's cell from slice_trip's instance lines
(measure/model_post.py, slice_cells) and stops on a deck where slice j and
slice 8 - j are not one cell. The noise of slice j is comp_noise's total for
its |k| (tot0_mv .. tot3_mv); its mismatch sigma is the pooled one
(below), since the variants' own differ less than their draws resolve.

## The 4-bit mode

With MODE4 high the thresholds are j x 50 mV, j = -7..+7 (LSB4 = 50 mV),
on the encoder's fifteen inputs T[1..15]: slice m gives T[2m] (the even j,
its 3-bit threshold), the interpolating latch between slices m and m + 1
gives T[2m+1] (the odd j inside +-300 mV), and the two end slices give T[1]
(-350 mV) and T[15] (+350 mV). The interpolating latches and the end slices
are clocked by CLKI4, which the clock driver holds low in 3-bit mode, so
there they never decide and their Q holds; the end preamps are powered only
while MODE4 is high.

| part | model | parameter, from |
|---|---|---|
| interpolating latch m (T[2m+1], m = 1..6) | a latch on y_m + y_(m+1): at each rising CLKI4 edge Q = sign(v + e), v = (y_m + y_(m+1)) / (GAIN_m + GAIN_(m+1)) - VOSI_m - sigmaI x n | VOSI_m: slice_trip's trip point t_I of latch m (MODE4 high, its two slices on one input) less (GAIN_m t_m + GAIN_(m+1) t_(m+1)) / (GAIN_m + GAIN_(m+1)), the input at which the sum of the two preamps crosses zero; TDEC5, TAU: its own, from CLKI4; VN: below; sigmaI: 0 in model_tt4, below in model_sine4 |
| end slice (T[1], T[15]) | a preamp and a latch as a slice, clocked by CLKI4; the preamp's output is 0 while MODE4 is low and its pole pair starts from 0 when MODE4 rises; thr = TAP + VOS + sigmaE x n | TAP: slice_trip's mean V(TL) - V(TH) (T[1]) or V(TH) - V(TL) (T[15]) in the same run; VOS: its trip point less TAP (the end is placed by the run, not by the taps: review D5); GAIN, W0, Q: slice_trip's AC on the end preamp; TDEC5, TAU: its own; VN: below |
| CLKI4 | CLK AND en4, delayed TCLK4; en4 = PD low and MODE4 high, following only while CLK is low | TCLK4: slice_trip's CLK-to-CLKI4 delay |
| encoder | rtl/encoder.sv, MODE4 and all of T[15:1] | |

Why the sum: the interpolating latch is a StrongARM whose input pair is
split into two equal halves, one on each preamp's outputs (spice/interp.spice),
so its drain currents compare (AP - AN) + (BP - BN): it trips where y_m +
y_(m+1) = 0. With linear preamps, y = GAIN (v - t), that is at the gain-
weighted mean of the two thresholds, half way between them when the gains
are equal. The model's preamps are linear; the real ones sit at about +-50
mV of overdrive at the latch's trip and compress a little, and VOSI_m
carries that at DC, as the slice's own VOS carries its offset: the model
trips where the transistors do, and moves with its slices' thresholds.

Noise (a .noise estimate, as the slice's): an interpolating latch sees its
two preamps' noise, weighted by their gains, and its own pair's, sa (comp_noise's
sa_vn2_mv, the w=2 latch's noise at its own input: the split pair is w=2 a
side in two halves of w=1, and each half takes the mean of its two inputs,
so at the sum it is 2 sa):

    VN_I = sqrt((G_m vn_m)^2 + (G_(m+1) vn_(m+1))^2 + (2 sa)^2) / (G_m + G_(m+1))

with vn comp_noise's preamp-alone vnK_mv. An end slice: its preamp's .noise
(slice_trip, MODE4 high: the output noise V(OP) - V(ON) from 1 MHz to 10 GHz
over its gain) and its latch's (the interpolating latch with both halves on
the one preamp), VN_E = sqrt(vnpre^2 + (sa / GAIN_E)^2).

Mismatch (model_sine4): the slices draw from the pooled sigma of their
trip points' moves, as in model_sine. The end slices draw from the pooled
sigma of their two trip points' moves. An interpolating latch inherits the
gain-weighted mean of its two slices' draws; its own offset is drawn with
the sigma that makes its trip point's sigma the transistors':

    sigmaI^2 = sigma_tI^2 - mean over m of (G_m^2 s_m^2 + G_(m+1)^2 s_(m+1)^2) / (G_m + G_(m+1))^2

with sigma_tI the sigma of the latches' trip points' moves over the draws
and s the slices' sigma. The residual of each draw (its trip less its own
slices' weighted trips in that draw) is printed for the record
(i_residual_sigma_mv); it reads higher, since a slice's trip carries its
main latch's offset, which the interpolating latch does not see, while the
model's latch inherits the slice's whole draw.

The trip search (benches/model/slice_trip.sp) runs with MODE4 high in three
phases: the slices and the end slices on their own inputs; then the
latches between slices 1-2, 3-4 and 5-6 with each pair on one input; then
those between 2-3, 4-5 and 6-7. Each phase has its own delay run (the
latches' from CLKI4), and the AC run adds the end preamps. The 3-bit
benches run the same deck with MODE4 low, the first phase alone: the
interpolating latches and end slices are there as loads, as in the macro.

## Benches

All four are command benches (`scripts/model_bench.py`) on the cells
slice, slice_k2, slice_k1, slice_k0 (extracted from the drawn layout),
interp, slice_end, ladder, bias and clkdrv (schematics); each deck is
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` in front of a deck of the
project's, in a folder of its own under `$SIGNOFF_DIR`. model_tt and
model_sine run in 3-bit mode (MODE4 low everywhere, the model's parameter
file without the 4-bit figures), model_tt4 and model_sine4 in 4-bit mode.

- **model_tt** (tt): ladder_dc, slice_trip (benches/model/slice_trip.sp:
  the seven slices at their own tap pairs in the ADC's ladder, bias and
  clock driver, an eight-way search of three rounds to 0.08 mV, then a delay
  run and an AC run), comp_noise and bias_tran give the parameters;
  adc_ramp runs the whole ADC on transistors on its slow ramp, and the model
  runs on the same ramp (same vd0/vd1, nset/nramp/ntail and clock, read from
  benches/adc_ramp.sp). Both ramps go through measure/transitions.py's
  count of codes. Prints dev_lsb (worst |model - transistor| transition
  level, LSB), dev_quiet_lsb (the same with the model's noise off: the
  transistors' transient is silent), model_tr_err_lsb, tr_err_lsb, each
  transition of both, the
  model's wake-up count (model_wake_cycles) and every parameter.
- **model_sine** (every corner): the same slice runs, then five mismatch
  samples of slice_trip (a copy of the header with MC_MM_SWITCH=1 and
  `.option seed` 101 .. 105; seven slices each, 35 draws) searched to
  1.6 mV about the nominal trip points. thr_sigma_mv is the sigma of the
  trip points' move from nominal (comparator and ladder mismatch) over all
  35 draws, the sigma the model draws every slice's offset from: the
  variants' own sigmas (comp_offset, 30 samples a variant, extracted, tt:
  5.2-7.2 mV, CI's run of ce6286f) differ less than 5-10 draws resolve. For the record each
  variant's own is printed: thr_sigma_CELL_mv, vos_mm_sigma_CELL_mv (the
  comparator alone, trip point less its own taps, comparable with
  comp_offset's) and mm_draws_CELL, the number of its draws (fifteen seeds,
  30 draws a variant, took about 10 min a corner against about 4.5 for
  five). The model then converts a coherent sine, 491 cycles in 1024
  samples (119.87 MHz), 0.4 V differential peak; prints enob and sinad_db
  and writes model_codes.csv (n,code) and model_spectrum.csv (freq_hz,dbfs,
  bins 0 to fs/2) in the run folder.
- **model_tt4** (tt): model_tt's parameter runs with slice_trip in 4-bit
  mode (three phases, above); adc_ramp4 runs the whole ADC on transistors
  in 4-bit mode on its slow ramp (benches/adc_ramp4.sp, read by
  measure/ramp4_post.py: 200 cycles of 4.4 mV, 0.088 LSB4 a step), and the
  model runs in 4-bit mode on the same ramp. Prints dev4_lsb4 (worst |model
  - transistor| transition level, LSB4), dev4_quiet_lsb4, model_tr4_err_lsb4,
  tr4_err_lsb4 (the transistors' worst transition error, so the run also
  serves as the 4-bit ramp at tt), each transition of both
  (trJ_model_lsb4, trJ_xtor_lsb4), ramp4_step_lsb4 and every parameter, the
  4-bit mode's included (iM_*, el_*, eh_*, tclk4_ps, sa_vn2_mv).
- **model_sine4** (tt): the same parameter runs without bias_tran, then
  three mismatch samples of slice_trip in 4-bit mode (seeds 101 .. 103, two
  search rounds a phase, 1.6 mV: 21 slice, 18 interpolating latch and 6 end
  slice draws), the sigmas above, and the model in 4-bit mode on model_sine's
  coherent sine. Prints enob4 and sinad4_db; thr_sigma_mv, i_thr_sigma_mv,
  i_inherited_sigma_mv, i_vos_sigma_mv (the one drawn), i_residual_sigma_mv,
  e_thr_sigma_mv with their draws; writes model4_codes.csv and
  model4_spectrum.csv. The model then runs the same sine on eight draws of
  its offsets and noise (seeds 1 to 8, the first being enob4's) and prints
  enob4_worst_draw and enob4_median_draw: enob4 is one draw.

  CI's run of commit f13ad35 (`signoff run signoff/mode4.toml`, a fresh
  clone, the slices extracted from their drawn layouts there; interp and
  slice_end from their schematics), tt: enob4 3.891, worst of the eight
  draws 3.803, median 3.827; threshold sigma 5.97 mV (21 slice draws),
  interpolating latches 6.14 mV (18 draws), end slices 15.5 mV (6 draws).
  The end slices' quarter-scale preamps set the largest sigma: 0.31 LSB4.

measure/spectrum.py (SINAD, ENOB, dBFS spectrum) and measure/model_post.py
(parameters, the model's rows, dev_lsb, wake-up) are tested by
tests/test_model.py, which also runs the model itself in Icarus on
tests/cases/model/bukflash_params.svh (3-bit) and
tests/cases/model/mode4/bukflash_params.svh (4-bit: a slice's offset that
moves its two interpolating latches by half as much, a gain of twice the
others that pulls its latches towards it, a latch's own offset, the end
slices placed off the taps).

## Wake-up: the model against adc_wake

The model's power-down is a gate: after PD falls, every decision is 0 until
BK_TBIAS has passed, and BK_TBIAS is bias_tran's vbn_t98_ns, the time VBN
takes to come within 2% of its settled value. The transistors need far less:
a slice decides a 50 mV input right once its tail carries part of its
current. adc_wake at tt (schematic of every cell, slices sized by
threshold; VBN settles to 0.757 V, within 2% in 15.3 ns), VBN at each
sampling edge after a release against the decision of that edge:

| release (phase after a rising edge) | cycles | sampling edges decided wrong (VBN) | first edge decided right (VBN) |
|---|---|---|---|
| 1: 1.008 ns | 4 | edge 1 (0%) | edge 2, 7.0 ns (49%) |
| 2: 3.008 ns | 5 | edge 2, 5.0 ns (19%) | edge 3, 9.0 ns (72%) |
| 3: 3.958 ns | 6 | edge 3, 8.05 ns (62%) | edge 4, 12.05 ns (91%) |
| 4: 0.057 ns | 5 | edge 2, 7.95 ns (61%) | edge 3, 11.95 ns (90%) |

(cycles counts to the code after edge k, so the sample of edge k - 2: the
encoder's two cycles.) So a 50 mV decision goes wrong at 61-62% of VBN and
right from 72% on (49% in the first release, from power-up), 7-12 ns after
the release, against the model's gate at 15.3 ns. With the gate at 98% the
model reads 7 cycles at the 1 ns phase where the transistors read 4.

The first figures compared unlike things: the model was released at one
phase (1 ns after an edge) and compared with adc_wake's worst of four
phases. model_tt now releases the model at adc_wake's four phases (+rel in
the testbench; WAKE_RELEASES in scripts/model_bench.py) and prints each
count (model_wakeI_cycles, model_wakeI_phase_ns) and the worst
(model_wake_cycles), as adc_wake does. The gate is left at vbn_t98_ns: it
is the bias block's own settling, and the model's wake-up reads 1-2 cycles
pessimistic against the transistors' at every phase; the worst over the
four phases is one cycle above adc_wake's. model_tt at tt (schematics of
every cell, BK_TBIAS 15.33 ns): 6, 7, 7, 6 at the four phases, worst 7;
adc_wake at tt (the same schematics): 4, 5, 6, 5, worst 6. The model's counts for other
gates, on tests/cases/model's parameters (BK_TCLK 0.6 ns) at the four
phases in adc_wake's order:

| BK_TBIAS | counts at the four phases | worst |
|---|---|---|
| 7 ns | 4 5 5 4 | 5 |
| 8 ns | 5 5 5 4 | 5 |
| 10 ns | 5 6 6 5 | 6 |
| 12 ns (VBN at about 90%) | 6 6 6 5 | 6 |
| 14 ns | 6 7 7 6 | 7 |
| 16.4 ns | 7 7 7 6 | 7 |
| transistors (adc_wake, tt, schematic) | 4 5 6 5 | 6 |

No single gate gives the transistors' counts at every phase: their ready
time moves with the phase (a slice whose preamp is still settling decides
later when its edge comes sooner). A gate at VBN's 90% crossing would give
the transistors' worst; it is not taken, since the level at which a slice
is ready depends on the tail device's threshold, which moves with the corner,
and the model would then read optimistic wherever that level is higher.

## The linearity record (make model-linearity; not CI)

`scripts/model_linearity.py` takes the parameters of a model_sine run at tt
and runs the model over 200 mismatch draws on a fine ramp (0.5 mV a
sample): INL and DNL of each draw, a code histogram, in build/model_linearity/.

## Figures of the runs made while building it

Scratch configuration (signoff/bukflash.toml plus the two [[bench]]
entries), `signoff sim`, slice extracted from the drawn layout, ladder,
bias and clock driver from their schematics; the model in Icarus on the
parameters of the same run.

| bench, corner | figure | other figures |
|---|---|---|
| model_tt, tt | dev_lsb = 0.0313 (limit 0.1) | dev_quiet_lsb 0.0001; transistors' tr_err_lsb 0.0361, model's 0.0617; transitions 1 and 3 differ by one ramp step (0.031 LSB), from the model's noise; model_wake_cycles 7 (adc_wake: 6); 11 min 46 s wall with --jobs 2 (adc_ramp 701 s of it) |
| model_sine, tt | enob = 2.950, sinad_db 19.52 | thr_sigma_mv 6.16, vos_mm_sigma_mv 6.08 (21 draws), 2 min 50 s |
| model_sine, ss_cold | enob = 2.947, sinad_db 19.50 | thr_sigma_mv 5.82, vos_mm_sigma_mv 5.75, CLK to CLKI 771 ps |
| model_sine, ss_hot | enob = 2.954, sinad_db 19.54 | thr_sigma_mv 6.36, 2 min 26 s |
| model_sine, ff_hot | enob = 2.938, sinad_db 19.45 | thr_sigma_mv 6.58, vn_mv 0.82, 3 min 18 s |
| model-linearity, tt (200 draws of model_sine tt's parameters) | INL worst 0.23 LSB, median of the draws' worst 0.11; DNL worst 0.36, median 0.13 | no missing code; every draw within 0.35 LSB; 9 min 25 s of one core |

The table above is the single slice before the slices were sized by
threshold. With the four drawn variants, CI's run of ce6286f (fresh clone,
`signoff run signoff/bukflash.toml`; every slice extracted, ladder, bias and
clock driver from their schematics):

| bench, corner | figure | other figures |
|---|---|---|
| model_tt, tt | dev_lsb = 0.0438 (limit 0.1) | one ramp step (adc_ramp's 200 cycles, 0.044 LSB); dev_quiet_lsb 0.0002; transistors' tr_err_lsb 0.0414, model's 0.0416; model_wake_cycles 6, the worst of adc_wake's four phases, as adc_wake's 6 |
| model_sine, tt | enob = 2.947 | thr_sigma_mv 5.33 over 35 draws (per variant: slice 4.10, slice_k2 6.68, slice_k1 5.35, slice_k0 3.73, 5-15 draws each) |
| model_sine, ss_cold | enob = 2.949 | thr_sigma_mv 5.12 |
| model_sine, ss_hot | enob = 2.954 | thr_sigma_mv 5.21 |
| model_sine, ff_hot | enob = 2.940 | thr_sigma_mv 5.59 |
| model-linearity, tt (200 draws of model_sine tt's parameters, tree of ce6286f) | INL worst 0.20 LSB, median of the draws' worst 0.10; DNL worst 0.30, median 0.12 | no missing code; every draw within 0.35 LSB; 8 min wall with --jobs 2 |

An ideal 3-bit quantiser gives ENOB 2.95 on the same record
(tests/test_model.py): at 6 mV of threshold sigma and 0.7 mV of noise the
model loses almost nothing to it. The parameters at tt (model_tt): tap
differences -297.64, -198.42, -99.21, 0, +99.21, +198.42, +297.64 mV;
offsets +1.76 to +2.07 mV (every slice trips a little high); gain 6.02-6.62;
-3 dB 673-677 MHz, pole-pair Q 0.548-0.555 (no peaking); CLK to CLKI 587 ps;
CLKI to Q 539-541 ps at 5 mV, regeneration tau 31-32 ps; noise 0.707 mV
(.noise estimate); VBN settles in 17.1 ns.

Not yet understood: slice_trip's AC run reads the -3 dB frequency about 3%
above preamp_ac's at each corner run (677 against 653 MHz at tt). It drives
all seven slices at once, as the ADC's input does, where preamp_ac drives
two slices. The mismatch sigma of the first 21 draws (6.1 mV at tt, comparator
alone, one pool for all slices) was below comp_offset's 30 samples (8.1 mV
at k = +3); each variant now has its own 30 or more. The same seeds serve
every corner, so the corners' sigmas are not independent.

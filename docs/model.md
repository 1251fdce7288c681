# The real-number model

`model/bukflash_model.sv` is bukflash as real-number SystemVerilog for
Icarus Verilog 13 (`iverilog -g2012`): seven comparator slices behind a
clock driver, and the encoder's own RTL (`rtl/encoder.sv`, instantiated, so
the latency is its real two cycles). `model/bukflash_model_tb.sv` drives it
as the whole-ADC benches drive the transistors. Every value of the circuit
comes from `bukflash_params.svh`, which `scripts/model_bench.py` writes in
its run folder from simulations of the same corner; none is typed into the
model, and without the file it does not compile.

## Equations (one slice j = 1..7, threshold near (j - 4) x 100 mV)

| part | model | parameter, from |
|---|---|---|
| threshold | thr_j = TAP_j + VOS_j + sigma_j x n_j, n_j one fixed-seed Gaussian draw | TAP_j: ladder_dc's tap differences V(Tj) - V(T(8-j)); VOS_j: slice_trip's trip point less TAP_j; sigma_j: 0 in model_tt; in model_sine the sigma of every slice's mismatch draws, pooled |
| preamp | y = GAIN_j H_j(s) [(VINP - VINN) - thr_j], H = 1/(1 + s/(Q W0) + s^2/W0^2), integrated every 5 ps (two exact first-order steps when Q <= 0.5) | GAIN_j, and W0, Q fitted to slice_trip's -3 dB frequency and the phase lag there, slice j's own |
| decision | at each rising CLKI edge: Q = sign(y/GAIN + e), e a Gaussian draw of rms VN_j, taking TDEC5 + TAU ln(5 mV/|v|); a decision longer than the high phase is cut by the reset and Q holds | VN_j: comp_noise's totK_mv for K = abs(j - 4), that slice's preamp with its latch term (.noise estimate); TDEC5, TAU: slice_trip's CLKI-to-Q times at 5 and 0.5 mV |
| SR latch | Q holds until the next decision | |
| clock driver | CLKI = CLK AND en, delayed TCLK; en follows PD only while CLK is low | TCLK: slice_trip's CLK-to-CLKI delay |
| power-down | PD high: CLKI low (no decision), encoder reset (D = 0); after the release every decision is 0 until TBIAS has passed | TBIAS: bias_tran's vbn_t98_ns |
| encoder | rtl/encoder.sv | |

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

## Benches

Both are command benches (`scripts/model_bench.py`) on the cells slice
(extracted from the drawn layout), ladder, bias and clkdrv; each deck is
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` in front of a deck of the
project's, in a folder of its own under `$SIGNOFF_DIR`.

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

measure/spectrum.py (SINAD, ENOB, dBFS spectrum) and measure/model_post.py
(parameters, the model's rows, dev_lsb, wake-up) are tested by
tests/test_model.py, which also runs the model itself in Icarus on
tests/cases/model/bukflash_params.svh.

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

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
| threshold | thr_j = TAP_j + VOS_j + sigma x n_j, n_j one fixed-seed Gaussian draw | TAP_j: ladder_dc's tap differences V(Tj) - V(T(8-j)); VOS_j: slice_trip's trip point less TAP_j; sigma: 0 in model_tt, the mismatch runs' sigma in model_sine |
| preamp | y = GAIN_j H_j(s) [(VINP - VINN) - thr_j], H = 1/(1 + s/(Q W0) + s^2/W0^2), integrated every 5 ps (two exact first-order steps when Q <= 0.5) | GAIN_j, and W0, Q fitted to slice_trip's -3 dB frequency and the phase lag there |
| decision | at each rising CLKI edge: Q = sign(y/GAIN + e), e a Gaussian draw of rms VN, taking TDEC5 + TAU ln(5 mV/|v|); a decision longer than the high phase is cut by the reset and Q holds | VN: comp_noise's vn_mv (.noise estimate); TDEC5, TAU: slice_trip's CLKI-to-Q times at 5 and 0.5 mV |
| SR latch | Q holds until the next decision | |
| clock driver | CLKI = CLK AND en, delayed TCLK; en follows PD only while CLK is low | TCLK: slice_trip's CLK-to-CLKI delay |
| power-down | PD high: CLKI low (no decision), encoder reset (D = 0); after the release every decision is 0 until TBIAS has passed | TBIAS: bias_tran's vbn_t98_ns |
| encoder | rtl/encoder.sv | |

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
- **model_sine** (every corner): the same slice runs, then three mismatch
  samples of slice_trip (a copy of the header with MC_MM_SWITCH=1 and
  `.option seed` 101, 102, 103; seven slices each, 21 draws) searched to
  1.25 mV about the nominal trip points: thr_sigma_mv is the sigma of the
  trip points' move from nominal (comparator and ladder mismatch), the
  sigma the model draws from; vos_mm_sigma_mv is the comparator alone
  (trip point less its own taps), comparable with comp_offset. The model
  then converts a coherent sine, 491 cycles in 1024 samples (119.87 MHz),
  0.4 V differential peak; prints enob and sinad_db and writes
  model_codes.csv (n,code) and model_spectrum.csv (freq_hz,dbfs, bins 0 to
  fs/2) in the run folder.

measure/spectrum.py (SINAD, ENOB, dBFS spectrum) and measure/model_post.py
(parameters, the model's rows, dev_lsb, wake-up) are tested by
tests/test_model.py, which also runs the model itself in Icarus on
tests/cases/model/bukflash_params.svh.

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
two slices. The mismatch sigma of the 21 draws (6.1 mV at tt, comparator
alone) is below comp_offset's 30 samples (8.1 mV at k = +3). The same three
seeds serve every corner, so the corners' sigmas are not independent.

# Design review: findings and the runs that answer them

The findings R1-R8 of the plan's design review, each with the test or run
that answers it and its result at the first cut; then the findings C1-C7 of
the review of the first cut (below), answered on the drawn slice. Figures in
the R table are from `signoff sim` or `signoff run` on the first cut's
schematic, at the corner named; the runs that answer them now are in the C
table and in CI's run. The second review's cases are in
docs/design_review.rst.

| # | finding | answered by | result so far |
|---|---|---|---|
| R1 | stage 1 had no DC load; V(X) and V(OP) ranges | preamp_ac prints vx_v, vop_v, vop_lo_v, vop_hi_v at every corner; sa_range runs the StrongARM and SR latch at latch-input common modes 1.05, 1.1, 1.3 and 1.5 V | RX loads carry the stage-1 current. vx_v = 1.19 V at tt (1.15 ss_cold, 1.03 ss_hot, 1.30 ff_hot, preamp_ac runs); V(OP) 1.13-1.38 V over the four corners, inside 1.05-1.5 V, where sa_range decides right (row latch_cm_range: sa_ok = 1 at all four corners in CI's run; decision 0.43 ns tt, 0.58 ss_cold, 0.55 ss_hot, 0.35 ff_hot, within the 0.8 ns budget) |
| R2 | wake-up with VBN charged by the bench current alone | bias 1:8 mirror into one VBN diode; adc_wake at every corner; vbn_settle_ns printed beside cycles; bias_tran | adc_wake (CI's signoff run): 5 cycles tt, 3 ss_cold, 5 ss_hot, 3 ff_hot (limit 8). VBN within 2% after release (bias_tran, seven slices as load): 12.9 tt, 13.7 ss_cold, 13.3 ss_hot, 12.6 ff_hot ns, about 3.2-3.4 cycles against the 3-cycle budget; the limit is met all the same |
| R3 | ladder switch at the 0.9 V end; 50 ohm sources against a 4 kohm ladder | one wide pfet at the VREFP end; 20 kohm ladder; ladder_dc prints each tap pair's error at every corner; adc_ramp at ss_cold | ladder_dc: tap_err3_lsb = -0.024 at tt, -0.024 at ss_cold, -0.021 at ss_hot (after the switch was widened, docs/failures.md); -0.025 at ff_hot (stretch row ladder_tap_error, CI's run). adc_ramp at ss_cold: 0.030 LSB worst transition |
| R4 | comp_offset folded the distribution | comp_offset prints the signed k = +3 offset, one value a sample, and vos0_mv for the record; the deck now takes it as the successive-approximation trip point less the slice's own tap difference (trip3 - V(T7,T1)), so it keeps its sign | first cut: tests/test_measure.py::test_offset_keeps_sign_of_known_draws fed 30 known signed draws to the ramp's post (retired with the ramp); now: on four tt samples the search gave +1.62, +3.68, +3.62, -9.44 mV where the ramp gave +1.31, +3.35, +3.81, -9.03 mV (comp_offset, tt, extracted slice); CI (a74532e): means +0.47 to +1.88 mV about sigmas 7.99-8.55 mV, 30 samples a corner |
| R5 | encoder cannot finish in the half cycle | pipelined RTL (falling-edge raw register, full-cycle encode, rising-edge retime, two cycles of latency); enc_spice runs the kit-cell netlist at tt, ss_cold, ss_hot, ff_hot; adc_ramp and adc_sine run it inside the whole ADC. The flow's slack rows come with enc_flow (pending) | enc_spice (row encoder_netlist): enc_ok = 1 at all four corners in CI's run, clock to D 0.28 ns tt, 0.40 ns ss_cold; enc_bench: 0 failures, 128 patterns |
| R6 | noise and offset budgeted at k = 0 without the tails | comp_noise at k = 0 and +3 at every corner (prints both and the worse), with the StrongARM's estimate added; contributors recorded below | comp_noise (CI's signoff run): vn_mv 0.793 tt, 0.727 ss_cold, 0.800 ss_hot, 0.946 ff_hot against 0.8: missed at ss_hot and ff_hot, pending (docs/failures.md). k = +3 is the worse slice at every corner; the latch adds 0.55 mV at its input at tt, 0.68 at ff_hot |
| R7 | CI time over budget | offset runs by successive approximation (one-cycle steps, four slices); whole-ADC ramp of 208 cycles; benches trimmed to what their figures need (docs/failures.md, "CI over its time"); core-minutes of each bench from CI's run below | 171 core-minutes in all from the run folders, 163 minutes of CPU, 23 minutes of wall time on 8 cores (commit c587dfa); on 2 cores (.ci/run of the same commit in a fresh clone under `taskset -c 6,7`, so that signoff saw two cores and ran two runs at a time): 79.1 minutes of wall time, 150.9 minutes of CPU, every verdict as on 8 cores |
| R8 | grounding IBIAS in PD passes only if the bench gates its source | the macro opens its IBIAS path in PD; every whole-ADC bench feeds IBIAS from its own pfet_01v8 source on a supply of its own that stays on, counted in adc_pd's i_ua | adc_pd at ff_hot: i_ua = 1.95 uA (limit 5): macro VDD 1.95 uA, IBIAS source 0.3 nA once the path opens, VREFP 7 pA. The bench's flip-flop loads on D now have a supply of their own (docs/failures.md) |

# Review of the first cut: C1-C7

The findings of the review of the first cut (shared design review, second
part), each with the run that answers it and its result. Figures marked CI
are from the run of .ci/run in a fresh clone (commit named in the closing
note, `signoff run` on each configuration); the whole ADC and the slice's
benches ran on the extracted slice there.

| # | finding | answered by | result |
|---|---|---|---|
| C1 | stage-1 pairs steer fully at the crossings | the crossings run (below) on the first cut and on the re-centred slice; signoff/crossings.toml keeps every failed case as a row at its crossing, in CI | first cut (schematic): gain at k = +3 3.12 V/V at ss, -40 C, 1.71 V, res low. Re-centred (legs 1.5 kohm, 22-unit tails, I x R_S/2 = 0.28 V): the gain at k = +3 keeps 0.77 of its k = 0 value at that crossing, 0.88-0.94 at the four corners; gain 4.14 V/V there (CI, extracted). Every crossing row is met but comp_noise at ff_hot_lo_rlo (pending) |
| C2 | comp_noise moved the common mode with the signal and read about 3 % low | comp_noise drives both legs in antiphase and divides by the differential gain from an AC run of the same circuit; it prints noise_gain0_vv and noise_gain3_vv | the noise gains equal preamp_ac's gain0_vv and gain3_vv at the same corner to the fourth digit (tt: 7.6742 and 6.1209 on the first cut); the first cut reads 0.818 mV at tt with the fix. CI: vn_mv 0.707 tt, 0.616 ss_cold, 0.761 ss_hot, 0.820 ff_hot (extracted; ff_hot pending, docs/failures.md); noise_gain0_vv and noise_gain3_vv equal preamp_ac's gain0_vv and gain3_vv at every corner (tt 6.6238 and 6.0196) |
| C3 | the shunt feedback barely sets Z_X | preamp_ac prints stage2_gain_vv (A2), loop_gain = RX (1 + A2)/RF and zx_kohm = RX/(1 + loop_gain), RX and RF read from replicas at the corner; spice/preamp.spice says, with figures, why the feedback cannot set Z_X here | loop gain 0.19-0.23, Z_X about 0.83 RX (extracted, four corners). Why not: RX must take the stage-1 current from 0.6 V and linearity fixes Gm1 near I/0.56 V, so GX/Gm1 is about 1; a feedback-set X needs RF under about 10 kohm (gain under 3 V/V), and a pfet source in place of part of RX is 2.5-3.5 times noisier than the resistor |
| C4 | bandwidth margin thin for extraction; RF's capacitance comment wrong | 15 fF on X/XB and 10 fF on OP/ON of estimated wire before drawing; RF's comment from the kit's model; slice.toml's row on the extracted slice | before drawing: 643 MHz at ss_hot (schematic with those loads, first re-centring); after the offset fix (C6 below) the schematic read about 590 MHz there, under the 600 MHz aim, and the extracted slice 552 MHz (preamp_ac, ss_hot). CI: bw_mhz 653 tt, 596 ss_cold, 552 ss_hot, 732 ff_hot; gain 6.02, 6.31, 5.89, 5.28 V/V; no peaking; overshoot under 0.002 % (preamp_step). Extracted wiring: X/XB about 17.5 fF, OP/ON about 10.8 fF |
| C5 | adc_wake released PD at one phase; the NAND gate gave runt pulses | latch-based clock gate in spice/clkdrv.spice; clkdrv_tran releases and asserts PD at six phases and prints the shortest CLKI pulses and their count (rows clki_no_runt_high, clki_no_runt_low, clki_pulse_count, clki_low_in_pd); adc_wake releases PD at four phases and prints the worst | CI: clkdrv_tran: 8 CLKI pulses at every corner, none cut; shortest high 2.025-2.034 ns, shortest low 1.958-1.970 ns (tt, ss_cold, ss_hot), CLKI under 0.4 mV in PD; CLK to CLKI 0.53 ns at tt, 0.69-0.70 ns at ss. adc_wake, worst of four PD phases: 6 cycles tt, 7 ss_cold, 6 ss_hot, 6 ff_hot (limit 8); VBN settles in 16.8-18.1 ns, 4.2-4.5 cycles against the 3-cycle budget (58 tail units on VBN now), which costs the extra cycle at ss_cold |
| C6 | comp_offset judges the k = +3 slice alone | row comp_offset_k0 on comp_offset.vos0_mv, 30 samples, every corner | CI (a74532e): k = +3 (comp_offset): 8.15 tt, 7.99 ss_cold, 8.24 ss_hot, 8.55 ff_hot mV sigma; k = 0 (comp_offset_k0): 7.57, 7.22, 7.78, 7.87 mV; 30 samples a corner, extracted slice (signoff simulates the drawn slice with mismatch; the specification names the schematic slice). Trip points by successive approximation inside a +-60 mV window (a trip point at its end fails the run); issue 6's ramp gave 8.14, 7.91, 8.18, 8.61 and 7.59, 7.27, 7.79, 7.82 mV |
| C7 | the latch benches drove the StrongARM from 4 kohm | sa_range and comp_noise's latch part driven from 6.3 kohm, the preamp's output resistance (each side) at its softest corner (4.7-6.3 kohm over corners and crossings, AC runs of the preamp alone, schematic) | CI: sa_range: sa_ok = 1 at every corner and crossing, decision 0.38 ns tt, 0.52 ss_cold, 0.49 ss_hot, 0.31 ff_hot, hysteresis under 0.1 mV, differential kickback 21.6-21.8 mV at the latch input; comp_noise's latch part 0.58 mV at its input at tt, 0.73 at ff_hot |

## Crossing runs (C1)

Corners of signoff/crossings.toml: process, supply, temperature and the
resistor and capacitor corner, named process_temperature_supply_resistors
(lo = 1.71 V, hi = 1.89 V; rlo, rhi = res and cap low, high).

First cut, before any change (preamp_ac and comp_noise, `signoff sim` on
signoff/crossings.toml, schematic with the first cut's 5 fF wire loads;
comp_noise still with its one-leg drive, C2):

| crossing | gain, worse of k = 0, +3 (V/V) | bw (MHz) | V(X) min (V) | V(OP) (V) | comp_noise (mV) |
|---|---|---|---|---|---|
| ss_cold_lo_rlo (ss, -40 C, 1.71 V, low) | 3.12 | 897 | 1.28 | 1.34-1.35 | 1.19 |
| ss_cold_hi_rlo (ss, -40 C, 1.89 V, low) | 4.30 | 913 | 1.41 | 1.46-1.48 | 0.93 |
| ff_hot_lo_rlo (ff, 85 C, 1.71 V, low) | 4.87 | 801 | 1.14 | 1.22-1.23 | 0.98 |
| ff_hot_lo_rhi (ff, 85 C, 1.71 V, high) | 7.29 | 570 | 0.97 | 1.09-1.10 | 0.77 |
| ff_cold_lo_rhi (ff, -40 C, 1.71 V, high) | 8.03 | 621 | 1.06 | 1.15-1.16 | 0.63 |
| tt_rhi (tt, 27 C, 1.8 V, high) | 7.38 | 601 | 1.11 | 1.21-1.22 | 0.71 |
| tt_rlo (tt, 27 C, 1.8 V, low) | 4.66 | 847 | 1.28 | 1.34-1.35 | 0.94 |

The cases that failed (gain at ss_cold_lo_rlo; noise at ss_cold_lo_rlo,
ss_cold_hi_rlo, ff_hot_lo_rlo, tt_rlo; the output common mode near the
latch's tested floor at ff_hot_lo_rhi) are rows of crossings.toml at every
crossing: preamp_gain, comp_noise, preamp_out_cm_lo and preamp_out_cm_hi,
with preamp_bw, preamp_peaking, preamp_stability and latch_cm_range.
A first crossings run of the re-centred schematic (with the estimated loads,
before the offset fix) missed preamp_gain at ss_cold_lo_rlo (3.63 V/V),
preamp_out_cm_lo at ff_hot_lo_rhi (1.0475 V) and comp_noise at four
crossings; the offset fix (stage 2 at L = 0.25) and RL at 8.5 kohm mended the
first two.

Re-centred, drawn slice (CI, `signoff run signoff/crossings.toml`, extracted
slice, schematic ladder and bias):

| row |ss_cold_lo_rlo|ss_cold_hi_rlo|ff_hot_lo_rlo|ff_hot_lo_rhi|ff_cold_lo_rhi|tt_rhi|tt_rlo| unit | netlist |
|---|---|---|---|---|---|---|---|---|---|
| preamp_bw | 806.7 | 811.3 | 724.4 | 540.5 | 586.7 | 573.4 | 765.8 | MHz | schematic |
| preamp_gain | 4.138 | 4.95 | 4.971 | 6.783 | 7.868 | 6.95 | 4.923 | V/V | schematic |
| preamp_peaking | 0 | 0 | 0 | 0 | 0 | 0 | 0 | dB | schematic |
| preamp_stability | 0.005197 | 0.002728 | 0.0007042 | 6.913e-05 | 0.0001653 | 0.0002141 | 0.001239 | % | schematic |
| comp_noise | 0.7651 | 0.6951 | 0.8342 | 0.7281 | 0.5718 | 0.6678 | 0.7725 | mV | schematic |
| latch_cm_range | 1 | 1 | 1 | 1 | 1 | 1 | 1 | pass | configured |
| preamp_out_cm_lo | 1.332 | 1.455 | 1.2 | 1.074 | 1.125 | 1.191 | 1.327 | V | schematic |
| preamp_out_cm_hi | 1.346 | 1.472 | 1.212 | 1.086 | 1.142 | 1.206 | 1.341 | V | schematic |
| vbn_settling | 17.98 | 16.53 | 17.38 | 17.68 | 17.35 | 17.25 | 17 | ns | schematic |
| ladder_tap_error | -0.033 | -0.03436 | -0.02441 | -0.01837 | -0.02086 | -0.0208 | -0.02763 | LSB | schematic |

The netlist column is signoff's word for a run with any schematic part: the
slice in these runs is the extracted one. Every row is met but comp_noise
at ff_hot_lo_rlo, 0.834 mV (pending, with bukflash's comp_noise).

## Deviation from the plan: one tail per stage-1 pair

The plan asks for split tails with source degeneration. The preamp has one
tail per stage-1 pair with each source reaching it through its own R_S/2
(1.35 kohm at the first cut, 1.5 kohm now): the same differential transfer. In .noise the unit tail
device shows about twice the usual thermal noise, and split tails turn it
into input noise through R_S/2; a common tail makes it (and tail mismatch,
the plan's largest offset term) common mode. From runs of the preamp at
identical sizes, k = +3: 0.98 against 0.80 mV at tt, 1.14 against 0.97 mV at
ff_hot. The cost is headroom: at the first cut the tail node sat at 0.18 V at
ss_cold (87 mV above its Vdsat; the plan's target was 0.2 V); with the
re-centred I x R_S it sits at 0.13 V there (unit Vdsat 0.10 V).

## Noise contributors at the worst corner, k = +3 (preamp .noise, estimate)

The worst corner is ff_hot at both ends. Input-referred rms of each group of
devices, from the preamp's .noise run of comp_noise (output noise of
V(OP)-V(ON) from 1 MHz to 10 GHz over the differential gain, devices grouped
by their nets):

| contributor | first cut (schematic, 5 fF wire loads, antiphase drive) | now (extracted slice) |
|---|---|---|
| stage 2 | 0.50 | 0.39 |
| R_S legs | 0.36 | 0.36 |
| reference pair | 0.37 | 0.32 |
| input pair | 0.35 | 0.30 |
| RX | 0.31 | 0.29 |
| ladder taps, bias and sources | 0.25 | 0.23 |
| stage-1 tails | 0.33 | 0.16 |
| RL | 0.13 | 0.10 |
| RF | 0.10 | 0.07 |
| preamp total | 0.96 | 0.81 |

With the latch's estimate added (0.73 mV at its input over a gain of 5.28),
comp_noise reads 0.82 mV at ff_hot (CI). At the first cut's review the
largest terms at ss_hot were stage 2 0.39, R_S 0.34, the pairs 0.30 and
0.28, RX 0.25 and the ladder taps 0.23 mV (total 0.78).

## Core-minutes (R7, and the CI aim)

From the run folders of .ci/run in a fresh clone with an empty HOME (8
cores, commit c587dfa): the time from each run's first file to its last,
summed over its runs. Runs shared the 8 cores, so each figure is an upper
bound on one core's time. .ci/run took 23.0 minutes of wall time and 163.3
minutes of CPU (`time`, user). enc_bench (Icarus, seconds) leaves no run
log and is not counted.

| configuration | bench | runs | core-minutes |
|---|---|---|---|
| bukflash | adc_ramp | 4 | 47.8 |
| bukflash | comp_offset | 124 | 26.8 |
| bukflash | model_sine | 4 | 17.3 |
| bukflash | model_tt (its own whole-ADC ramp and slice runs) | 1 | 13.9 |
| bukflash | adc_wake | 4 | 13.9 |
| bukflash | adc_recover | 4 | 10.0 |
| bukflash | clkdrv_tran | 4 | 9.3 |
| bukflash | adc_sine | 1 | 6.5 |
| bukflash | bias_tran | 4 | 5.7 |
| bukflash | adc_pd | 1 | 3.4 |
| bukflash | enc_spice | 4 | 3.1 |
| bukflash | slice_tdec | 4 | 2.1 |
| bukflash | enc_flow, preamp_step, comp_noise, bias_start, adc_cin, sa_range, preamp_ac, ladder_dc | 25 | 4.2 |
| slice | preamp_ac | 4 | 0.1 |
| crossings | preamp_step, comp_noise, sa_range, preamp_ac, ladder_dc | 60 | 6.3 |
| all | | | 170.6 |

The run before these cuts (ccdc798) read 205.8 core-minutes and 201.5
minutes of CPU. The cuts, each checked against the run before it (every
figure the same but those named): comp_offset takes one clock cycle a
search step in place of two (sigmas within 0.09 mV at every corner, means
within 0.1 mV; comp_trip_k0 at ff_hot 0.146 against 0.088 mV, one window
step; 37.1 to 26.8 core-minutes); model_sine no longer runs bias_tran
(the sine holds PD low from t = 0; ENOB the same to the fourth digit; 26.1
to 17.3); adc_pd runs 400 ns in place of 1 us (its current settles in
100 ns; 2.327 against 2.329 uA; 8.4 to 3.4); bias_tran clocks the latches
for 50 ns in place of 100 (ripple 0.00-0.03 mV higher); adc_wake's four
releases run 11 cycles each in place of 14 (each release's count and VBN
settling the same at the four corners); adc_ramp and adc_recover start
from their settled operating point with 4 and 2 cycles before the first
sample in place of 12 and 8 (the same transitions and wrong codes).

On two cores: .ci/run of c587dfa in a fresh clone with an empty HOME,
under `taskset -c 6,7` (signoff takes its job count from the cores it may
use, so it ran two runs at a time; the other six cores carried other work
meanwhile), took 79.1 minutes of wall time and 150.9 minutes of CPU, with
the same verdicts (bukflash and slice SIGNOFF PASS, crossings SIGNOFF OPEN
on its one pending row, faults 4 of 4), inside CI's 120 minutes.

### CI's time with the 4-bit mode

.ci/run of f13ad35 in a fresh clone with an empty HOME, 8 cores: green
(bukflash SIGNOFF PASS; slice, crossings and mode4 SIGNOFF OPEN on their
pending rows; planted faults 4 of 4 and 1 of 1), 97.4 minutes of wall time and 547 minutes of
CPU (`time`, user). From the run folders (first file to last, summed over
runs; runs shared the cores):

| configuration | bench | core-minutes |
|---|---|---|
| bukflash | adc_ramp (4 runs) | 189.2 |
| bukflash | model_tt | 55.1 |
| bukflash | adc_wake | 49.8 |
| bukflash | model_sine | 46.4 |
| bukflash | clkdrv_tran | 44.6 |
| bukflash | adc_recover | 36.5 |
| bukflash | enc_spice | 31.7 |
| bukflash | adc_sine | 26.8 |
| bukflash | comp_offset (124 runs) | 26.2 |
| mode4 | adc_sine4 | 20.4 |
| mode4 | model_sine4 | 19.8 |
| bukflash | adc_pd | 13.9 |
| mode4 | adc_mode | 9.7 |
| all others | | 35.6 |
| all | | 605.7 |

The whole-ADC decks carry the 4-bit mode's latches, end slices and an
encoder of 125 kit cells (42 flip-flops; 14 cells before), and with eight
of them at a time each runs several times slower than with fewer: adc_ramp
took about 47 minutes a corner here, and adc_ramp4 at ss_cold 34.5 minutes
with four whole-ADC runs side by side. The CPU minutes on 8 cores therefore
overstate one core's time. The 2-core measure is CI's own run of f3d3634
(the same benches, model_sine4 then stopping on the draw check fixed
in f13ad35): it ended after 4983 s, 83 minutes, with every configuration
run. The 2-core run of f13ad35 here (`taskset -c 6,7`) was stopped after 35
minutes, in bukflash's adc_ramp (comp_offset took 19 of them), when its
finish would have fallen after this record was due; its time is not
measured. model_sine4 took 19.8 core-minutes above, so CI on two cores is
expected near 93 minutes, inside the 120.

## Noted in the runs

- At the first cut the clock gate was a plain NAND: PD released while CLK
  was high gave CLKI a shortened first pulse (1.45 ns in adc_wake, PD
  released 0.5 ns after a rising edge). The latch-based gate (C5) gives only
  whole high phases; sweeps of the gate alone in 0.1 ps steps found a
  metastability window under 0.1 ps wide at ss_cold, where a PD edge lands
  on the gate's own decision (runs of scratch decks, not committed).
- The wake-up is now limited by VBN: 58 tail units on VBN settle in
  4.2-4.5 cycles, and at ss_cold the CLK-low and just-before-edge releases
  give 7 cycles (limit 8). A larger bias mirror ratio would buy this back at
  some active power, which now stands at 7.78 mW at tt (limit 8).
- The bias lever of the noise plan (D1): the two 160 uA branches of the
  1:8 mirror are replaced by a 1:1 rest chain (20 uA a branch) and a wake
  generator (280 uA into a 28-unit diode of its own, joined to VBN by a
  switch for about 40 ns after the release). adc_sine at tt: 7.78 -> 7.30
  mW; bias_tran's rest current at tt 3.74 -> 3.47 mA. VBN within 2% after
  the release 17.1/18.2/17.9/16.9 -> 12.2/14.7/13.4/11.5 ns (tt, ss_cold,
  ss_hot, ff_hot), so adc_wake's worst phase gives 5, 6, 6, 5 cycles
  against 6, 7, 6, 6. VBN at rest moves by at most 0.3 mV (ss_cold); its
  overshoot is 0.04 mV and its clocked ripple 0.42-0.73 mV (limits 5 and 1
  mV); adc_pd at ff_hot 2.20 -> 2.33 uA; comp_noise at ff_hot 0.820 ->
  0.819 mV. With two slices more on VBN (29% more load, a scratch copy of
  bias_tran) VBN settles in 16.9 ns at ss_cold, overshoot 0.04 mV, ripple
  0.75 mV at ff_hot. All runs: signoff sim, extracted slice, bias schematic.
- comp_offset runs on the extracted slice with mismatch (signoff simulates
  the drawn slice wherever it has a layout); the specification names the
  schematic slice. DC mismatch runs of the preamp alone gave about the same
  sigma on both netlists (200 samples: 7.7 mV schematic before the last leg
  change, 7.7 mV extracted after it).
- A half-length RF (a layout slip LVS does not see) leaves the preamp's gain
  at 4.34 V/V at ff_hot, inside its row: no row catches it (docs/failures.md).
- The datasheet's Cin is adc_cin's single-ended figure (VINN at AC ground).
  Its wake-up count holds from a PD release: T is clamped only in PD
  (spice/bias.spice, XMCT), so with PD low through power-up the boost does
  not run.

# The noise at the same power: D1, E1-E3, F1-F5

The findings of the third review (the plan beyond the specification, D1-D5),
the fourth (the drawn slice and the whole ADC on it, E1-E3) and the fifth
(the slices sized by threshold, F1-F5), each with the test or run that
answers it and its result. D2-D5 review the 4-bit interpolating mode, built
since; each has its answer below.
Figures are from `signoff sim` or `signoff run` on the extracted slices (the
four variants; ladder, bias and clock driver from their schematics) at the
corner named, unless another netlist is named; CI's run repeats them (the
core-minutes table below is from it).

| # | finding | answered by | result |
|---|---|---|---|
| D1 | the noise levers were sized as amplitude, and the bias block's power counted at half | comp_noise at ff_hot and every crossing after the levers, with its contributors (make noise-contrib); adc_sine p_mw at tt after each lever | bias lever: 7.78 -> 7.30 mW (adc_sine, tt, the first sizing's slice); the slices sized by threshold and the 10 kohm ladder then 7.41 mW with the noise at 0.705 mV at ff_hot and 0.757 mV at the worst corner of the whole ranges (ss, 85 C, 1.71 V, res low, k = +2; docs/ranges.md) against the 0.78 mV target. Contributors there (k = +2, preamp part 0.743 mV): stage 2 0.37, reference pair 0.31, input pair 0.31, R_S 0.30, RX 0.24, ladder 0.19, stage-1 tails 0.15, RL 0.10, RF 0.09, the bench's 50 ohm sources 0.05 mV (make noise-contrib); the latch term adds 0.15 mV in quadrature. The smaller latches and clock driver were not needed |
| D2 | 4-bit power over 8 mW | adc_sine4 (the 121 MHz full-scale sine in 4-bit mode, whole ADC) beside adc_sine (3-bit) at tt, each printing the macro's VDD, the IBIAS source and the references; the end slices' supply current from end_trip | 4-bit 8.88 mW against 3-bit 7.85 mW (signoff sim, tt, extracted slices, the integration branch; CI's run of f13ad35 reads 8.877 and 7.850): VDD 8.75 against 7.73 mW, IBIAS source 0.036 and references 0.087 mW in both. Of the 1.03 mW, the two end preamps draw 0.60 (166 uA each at tt, end_trip) and the eight latches, CLKI4 and the encoder's 4-bit path 0.43. The 3-bit mode itself rose from 7.41 mW with the encoder's 4-bit path (42 flip-flops on CLKI, 15 before) and CLKI's larger load. The 4-bit power row stays in signoff/pending with its figure; the datasheet states the trade |
| D3 | 6 fF on OP/ON for the extra latches takes the band under 500 MHz | the main latch's pair split (w=3 on the outer variant, w=2 on the inner ones, spice/strongarm.spice) so that with the interpolating halves (w=1) each preamp output keeps the w=4 of the 3-bit design; the slices export OP/ON (met4 pins over the latch, 1.0 fF extracted); 2.5 fF of estimated wire a net in spice/bukflash.spice; preamp_ac and preamp_step hang the halves and the wire on every output (benches/preamp_load4.inc) at the four corners and the twelve crossings; slice_k0 and slice_k1 band caps to the kit's 2 x 2 um MIM | preamp_ac, extracted (signoff sim of the integration branch, and the same in CI's run of f13ad35): 603 MHz tt, 540 ss_cold, 504 ss_hot, 689 ff_hot, delay match within 14.2 ps; at the crossings 489.8 MHz at ff_hot_lo_rhi (pending), delay 24.5 ps and band spread 1.185 at ff_cold_hi_rhi (pending); three attempts in docs/failures.md |
| D4 | a one-hot Gray-ROM encoder breaks the 3-bit rows | the 3-bit path unchanged in function (encoder_path3 in rtl/encoder.sv: majority of three and the 7-input count on T[2m], its own raw register); the 4-bit path beside it with its rule stated in the RTL header (majority of three over the 15 bits, the upper half when three of c[10:6] are 1, then a 7-input count of that half), the mode selected in the half cycle before the rising-edge retime; enc_bench in 3-bit mode; enc4_bench on all 2^15 inputs against the ideal code and the rule's reference; enc_flow with the select in place | enc_bench: 0 failures, 128 patterns; enc4_bench: the 16 thermometer codes and every single bubble exact, 0 codes unlike the rule, worst double bubble 2 codes over 1080, first new-mode code at the 3rd rising edge after a MODE4 change (RTL; 4th with a missed first flop); enc_flow: setup slack +0.034 ns slow (the mode select; the 3-bit count +0.049), +0.828 ns fast, hold +0.597 / +0.156 ns, T paths +0.548 ns slow (signoff sim of commit bcb868b, not CI's run) |
| D5 | the extrapolated end thresholds err by about twice the first estimate | benches/end_trip.sp (signoff/end_trip.toml, `make end-trip`): trip searches of the extrapolating latch (interp_end, 3:1) on the extracted k = +3 and +2 preamps with the ladder, of two interpolating latches, and of the direct end slice, at the four corners and twelve crossings, 10 ps time step | extrapolated: -0.28 to -0.42 LSB4 (inward) at all 16, over 0.25 everywhere; so the ends are direct (spice/slice_end.spice, quarter-scale preamp_end on the ladder's split end taps): -0.07 to -0.11 LSB4, which is the ladder's scale error with the bench's 50 ohm references; interpolating latches within -0.09 LSB4 (branch h-interp's runs, before the main latch's split; the end slice's offset sigma 15.9 mV = 0.32 LSB4 over 12 samples at tt, larger than the extrapolated latch's 10.4 mV). On the integrated design (main latch split, OP/ON ports; signoff sim, tt and ss_cold): extrapolated -0.286 and -0.339, direct -0.082 and -0.079, interpolating (k = +2/+3) -0.061 and -0.058, (k = 0/+1) -0.021 and -0.025 LSB4; the end slice draws 11 nA and -27 nA with MODE4 low |
| E1 | the drawn slice trips +1.5 to +2.8 mV early with no mismatch | the StrongARM and the SR latch redrawn as mirror pairs (layout/latch.tcl), the OP/ON feed and the latch's crossings shielded (layout/slice.tcl); row comp_trip_k0 (k = 0 slice, nominal run of comp_offset, within +-0.3 mV at every corner); comp_offset prints the mean beside each sigma (stretch rows) | comp_trip_k0 0.088 mV at tt; XP/XN 3.58/3.58 fF, OUTP/OUTN to CLKI 0.212/0.213 fF, OP/ON to CLKI 0.042/0.042 fF (signoff extract, outer variant); means over 30 samples at tt (stretch rows): -1.33 (k = +3), +0.34 (k = +2), +0.47 (k = +1), +0.03 mV (k = 0), each within 1.2 standard errors (sigma/sqrt(30)) of zero |
| E2 | the latch decision was quoted from the schematic latch, and the extracted slice misses 0.8 ns at ss_cold | slice_tdec (one extracted slice of each variant at 0.5 mV past its own trip point, worst direction); row latch_decision at most the SDC's 1.05 ns; flow/encoder.sdc takes 1.05 ns for the T inputs; enc_flow prints the T paths' slack (t_setup_slow_ns, t_setup_fast_ns) | slice_tdec 0.54 ns tt, 0.77 ns ss_cold (the redrawn latch; the first drawn slice read 0.91 at ss_cold); enc_flow with 1.05 ns: setup slow +0.005 ns (the count path, not a T path), T paths +0.546 ns slow, +0.814 fast (docs/failures.md: placement density 0.60) |
| E3 | the extracted wiring stays nominal at the cap corners | make capcorner (below) | ss_hot x1.19: 499.1 MHz, under 500 (listed); ff_hot x0.81: 0.730 mV |
| F1 | scaling the outer slice's current cuts its noise power by 6-12%, not 23%, unless its band is held | the outer variant (slice) at 1.5 x the first sizing's current with 2 x 2 um MIM caps on OP/ON; comp_noise's tot3_mv | k = +3: 0.669 mV at ff_hot, 0.736 at ss, 85 C, 1.71 V, res low (the first sizing: 0.820 and 0.885) |
| F2 | lowering RF to hold an inner variant's gain widens its band 1.3-2.3 times | band caps on every inner variant; preamp_ac prints each variant's bandwidth and the project rows preamp_bw_spread (<= 1.15 x the outer's) | 1.14 or under at every corner of the ranges but ff, -40 C, 1.89 V, res high: 1.16 (pending, three attempts in docs/failures.md) |
| F3 | "the worst over the variants" on comp_offset folds the distribution | comp_offset keeps one signed value a sample a variant: vos_mv (k = +3, the locked row), vos2_mv, vos1_mv, vos0_mv, each with its sigma row | 30 samples a corner, the worst corner: 6.88 (k = +3), 7.39 (k = +2), 5.67 (k = +1), 5.41 mV (k = 0); at tt 6.61, 7.11, 5.35, 5.16 (CI, c587dfa; the first sizing: 8.15 at k = +3, tt). With the 4-bit mode's split latch pair and OP/ON pins (CI, f13ad35), worst at ff_hot: 6.19, 7.21, 6.92, 6.40 mV; at tt 5.85, 6.95, 6.46, 5.96 |
| F4 | variants with equal gains but unequal delays move their thresholds on a fast input | preamp_ac prints each variant's phase lag at 120 MHz as a delay; project row preamp_delay_match (within 20 ps of the outer's) | within 16 ps at every corner of the ranges (docs/ranges.md) before the 4-bit mode; with its loads 14.2 ps at ss_hot and 24.5 ps at ff_cold_hi_rhi (pending, D3). The 4-bit sine (adc_sine4, tt, whole ADC, extracted; CI's run of f13ad35): 0 codes more than 1 LSB4 off |
| F5 | only `slice` was a listed cell; the layout script had fixed names | layout/variants/ (one size file a variant), every cell named after its variant and one GDS a variant; slice, slice_k2, slice_k1 and slice_k0 listed in every configuration; each passes DRC and LVS in signoff/slice.toml, with its own bandwidth row | every whole-ADC run takes the four variants extracted (cells.spice of each run folder) |

## The 4-bit ramp (make ramp4-corners; not CI)

adc_ramp4: the whole ADC in 4-bit mode (MODE4 high) on the slow ramp,
-440 to +440 mV in 200 cycles (4.4 mV, 0.088 LSB4 a step), extracted
slices, schematic interpolating latches and end slices. The worst
transition error in LSB4 (50 mV), limit 0.5:

| corner | worst | transition 1 (-350 mV) | transition 15 (+350 mV) |
|---|---|---|---|
| tt | 0.093 | +0.093 | -0.091 |
| ss_cold | 0.125 (transition 11) | +0.005 | -0.091 |
| ss_hot | 0.093 | +0.093 | -0.091 |
| ff_hot | 0.093 | +0.093 | -0.091 |

Every corner meets 0.5 LSB4. The ends sit inward by the ladder's scale
error (end_trip: -0.07 to -0.11 LSB4); a step is 0.088 LSB4, so most
levels read to that grain. Runs: `signoff sim` of commit 2345eb6 for
ss_cold, ss_hot and ff_hot (`make ramp4-corners`), of commit 319d160 for
tt (before CLKI4's last stages were resized: 2.5/5 um, skew -31 ps).
Run again on commit f13ad35 in a fresh clone (`make ramp4-corners
RAMP4_CORNERS=ss_cold` and `make model4-tt`, whose transistor ramp is
adc_ramp4's deck at tt): 0.125 LSB4 at ss_cold (transition 11) and 0.093 at
tt (transition 1), the worst and both end transitions as listed above to
0.001 LSB4; ss_hot
and ff_hot were not run again. model_tt4 on the same run: the model within
0.088 LSB4 of the transistors (limit 0.1). 34.5 and 40.7 minutes of wall
time, the two runs side by side with two more whole-ADC runs.

## The bias block at the crossings

bias_tran carries no row in signoff/crossings.toml (its rows, VBN's
overshoot and ripple, hold at the four corners in bukflash.toml), so CI does
not run it there; `make bias-crossings` does. Run on the design as it landed
(the bias block with its timer keeper; seven extracted slices as load; the
deck then measured the ripple over 220-240 ns, after 80 ns of clocking,
where CI's deck now takes 170-190 ns, which read 0.00-0.03 mV higher at the
four corners):

| crossing | VBN (V) | t98 (ns) | overshoot (mV) | ripple (mV) |
|---|---|---|---|---|
| ss_cold_lo_rlo | 0.7984 | 14.5 | 0.054 | 0.28 |
| ss_cold_hi_rlo | 0.8065 | 11.7 | 0.057 | 0.34 |
| ff_hot_lo_rlo | 0.7159 | 12.3 | 0.073 | 0.37 |
| tt_hot_lo_rlo | 0.7348 | 12.7 | 0.050 | 0.33 |
| tt_hot_hi_rlo | 0.7382 | 11.7 | 0.049 | 0.41 |
| ss_hot_lo_rlo | 0.7539 | 13.1 | 0.049 | 0.29 |
| ss_hot_hi_rlo | 0.7574 | 12.0 | 0.049 | 0.36 |
| ff_hot_lo_rhi | 0.7159 | 12.4 | 0.075 | 0.41 |
| ff_cold_lo_rhi | 0.7668 | 12.3 | 0.130 | 0.31 |
| ff_cold_hi_rhi | 0.7700 | 11.3 | 0.094 | 0.36 |
| tt_rhi | 0.7574 | 12.1 | 0.057 | 0.30 |
| tt_rlo | 0.7574 | 12.0 | 0.051 | 0.36 |

Every crossing is inside the four corners' limits (overshoot 5 mV, ripple
1 mV).

## E3: wiring at the cap corners

Magic's extraction gives nominal wiring capacitance; a corner's cap =
"low"/"high" moves only the kit's device models (the MIM band caps
included, which are kit devices). `make capcorner` (scripts/capcorner.py)
takes each extracted slice variant (`signoff extract signoff/slice.toml
CELL`; 190-191 wiring capacitors, 206-230 fF a variant), scales every
wiring capacitor by the corner's factor (devices untouched), and runs the
bench at its corner on them through signoff, with the scaled netlists as the
cells' `extracted` in a scratch configuration under build/capcorner; the
unscaled figure is the same run with the netlists as Magic wrote them.
Netlist: the four extracted slice variants, ladder and bias from their
schematics; run on the design as it landed (four variants, outer at 1.5 x).

| bench | corner | factor | figure | scaled | unscaled |
|---|---|---|---|---|---|
| preamp_ac | ss_hot | x1.19 | bw_mhz (limit >= 500) | 499.1 | 526.9 |
| preamp_ac | ss_hot | x1.19 | gain_vv | 5.939 | 5.939 |
| preamp_ac | ss_hot | x1.19 | peak_db | 0 | 0 |
| preamp_ac | ss_hot | x1.19 | bw_ratio_max (project, <= 1.15) | 1.038 | 1.052 |
| preamp_ac | ss_hot | x1.19 | dly_dev_ps (project, <= 20) | 18.7 | 12.9 |
| comp_noise | ff_hot | x0.81 | vn_mv (limit <= 0.8) | 0.730 | 0.705 |
| comp_noise | ff_hot | x0.81 | tot2_mv (k = +2, the worst) | 0.730 | 0.705 |

One row is moved past its limit by the scaling: the outer variant's
bandwidth at ss_hot falls 5.3% to 499.1 MHz against 500 (it is the slowest
variant at every corner; 526.9 MHz with the wiring as extracted). Listed in
signoff/pending (a finding of this run, not a CI row). The noise at ff_hot
rises 3.6% to 0.730 mV, inside both the 0.8 mV row and the 0.78 mV target.

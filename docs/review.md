# Design review: findings and the runs that answer them

The findings R1-R8 of the plan's design review, each with the test or run
that answers it and its result so far. Figures are from `signoff sim` or
`signoff run` on the schematic (no layout is drawn yet), at the corner named.
The second review's cases are in doc/design_review.rst.

| # | finding | answered by | result so far |
|---|---|---|---|
| R1 | stage 1 had no DC load; V(X) and V(OP) ranges | preamp_ac prints vx_v, vop_v, vop_lo_v, vop_hi_v at every corner; sa_range runs the StrongARM and SR latch at latch-input common modes 1.05, 1.1, 1.3 and 1.5 V | RX loads carry the stage-1 current. vx_v = 1.19 V at tt (1.15 ss_cold, 1.03 ss_hot, 1.30 ff_hot, helper runs of preamp_ac); V(OP) 1.13-1.38 V over the four corners, inside 1.05-1.5 V, where sa_range decides right (row latch_cm_range: sa_ok = 1 at all four corners in CI's run; decision 0.43 ns tt, 0.58 ss_cold, 0.55 ss_hot, 0.35 ff_hot, within the 0.8 ns budget) |
| R2 | wake-up with VBN charged by the bench current alone | bias 1:8 mirror into one VBN diode; adc_wake at every corner; vbn_settle_ns printed beside cycles; bias_tran | adc_wake (CI's signoff run): 5 cycles tt, 3 ss_cold, 5 ss_hot, 3 ff_hot (limit 8). VBN within 2% after release (bias_tran, seven slices as load): 12.9 tt, 13.7 ss_cold, 13.3 ss_hot, 12.6 ff_hot ns, about 3.2-3.4 cycles against the 3-cycle budget; the limit is met all the same |
| R3 | ladder switch at the 0.9 V end; 50 ohm sources against a 4 kohm ladder | one wide pfet at the VREFP end; 20 kohm ladder; ladder_dc prints each tap pair's error at every corner; adc_ramp at ss_cold | ladder_dc: tap_err3_lsb = -0.024 at tt, -0.024 at ss_cold, -0.021 at ss_hot (after the switch was widened, docs/failures.md); -0.025 at ff_hot (stretch row ladder_tap_error, CI's run). adc_ramp at ss_cold: 0.030 LSB worst transition |
| R4 | comp_offset folded the distribution | comp_offset prints the signed k = +3 offset, one value a sample, and vos0_mv for the record; tests/test_measure.py::test_offset_keeps_sign_of_known_draws feeds 30 known signed draws and fails on a folded result | test passes; comp_offset, 30 samples a corner (CI's signoff run): sigma 6.46 tt, 6.60 ss_cold, 6.63 ss_hot, 6.50 ff_hot mV at k = +3 (limit 10); mean -2.2 to -2.5 mV; k = 0 sigma 6.5-7.3 mV |
| R5 | encoder cannot finish in the half cycle | pipelined RTL (falling-edge raw register, full-cycle encode, rising-edge retime, two cycles of latency); enc_spice runs the kit-cell netlist at tt, ss_cold, ss_hot, ff_hot; adc_ramp and adc_sine run it inside the whole ADC. The flow's slack rows come with enc_flow (pending) | enc_spice (row encoder_netlist): enc_ok = 1 at all four corners in CI's run, clock to D 0.28 ns tt, 0.40 ns ss_cold; enc_bench: 0 failures, 128 patterns |
| R6 | noise and offset budgeted at k = 0 without the tails | comp_noise at k = 0 and +3 at every corner (prints both and the worse), with the StrongARM's estimate added; contributors recorded below | comp_noise (CI's signoff run): vn_mv 0.793 tt, 0.727 ss_cold, 0.800 ss_hot, 0.946 ff_hot against 0.8: missed at ss_hot and ff_hot, pending (docs/failures.md). k = +3 is the worse slice at every corner; the latch adds 0.55 mV at its input at tt, 0.68 at ff_hot |
| R7 | CI time over budget | offset runs of 200 cycles of two slices; whole-ADC ramp of 296 cycles; core-minutes of each bench from CI's run below | 166 core-minutes in all (budget 240), 23 minutes of wall time for the spec check on 8 cores |
| R8 | grounding IBIAS in PD passes only if the bench gates its source | the macro opens its IBIAS path in PD; every whole-ADC bench feeds IBIAS from its own pfet_01v8 source on a supply of its own that stays on, counted in adc_pd's i_ua | adc_pd at ff_hot: i_ua = 1.95 uA (limit 5): macro VDD 1.95 uA, IBIAS source 0.3 nA once the path opens, VREFP 7 pA. The bench's flip-flop loads on D now have a supply of their own (docs/failures.md) |

## Deviation from the plan: one tail per stage-1 pair

The plan asks for split tails with source degeneration. The preamp has one
tail per stage-1 pair with each source reaching it through its own R_S/2
(1.35 kohm): the same differential transfer. In .noise the unit tail
device shows about twice the usual thermal noise, and split tails turn it
into input noise through R_S/2; a common tail makes it (and tail mismatch,
the plan's largest offset term) common mode. From runs of the preamp at
identical sizes, k = +3: 0.98 against 0.80 mV at tt, 1.14 against 0.97 mV at
ff_hot. The cost is headroom: the tail node sits at 0.18 V at ss_cold (87 mV
above its Vdsat; the plan's target was 0.2 V) and 0.21 V at ss_hot.

## Noise contributors, k = +3, ss_hot (preamp .noise, estimate)

From a copy of comp_noise's preamp run at ss_hot (total 0.78 mV): stage 2
0.39, R_S 0.34, reference pair 0.30, input pair 0.28, RX 0.25, ladder and
outside 0.23, tails 0.14 each pair, RL 0.10, RF 0.08 mV rms.

## Core-minutes (R7)

From the run folders of the last whole `signoff run signoff/bukflash.toml`
in a fresh clone (.ci/run, 8 cores, empty HOME): the time from each run's
start to the end of its log or post, summed over its runs. Runs shared the 8
cores, so each figure is an upper bound on one core's time. The spec check
took 1384 s of wall time, .ci/run about 32 minutes in all. enc_bench (Icarus,
seconds) leaves no run log and is not counted.

| bench | runs | core-minutes |
|---|---|---|
| preamp_ac | 4 | 0.0 |
| preamp_step | 4 | 0.3 |
| comp_noise | 4 | 0.3 |
| comp_offset | 120 | 96.4 |
| adc_ramp | 4 | 42.7 |
| adc_sine | 1 | 4.1 |
| adc_wake | 4 | 3.8 |
| adc_pd | 1 | 5.3 |
| adc_cin | 4 | 0.3 |
| ladder_dc | 4 | 0.0 |
| bias_tran | 4 | 1.8 |
| clkdrv_tran | 4 | 8.3 |
| sa_range | 4 | 0.3 |
| enc_spice | 4 | 2.7 |
| all | | 166.4 |

## Noted in the runs

- The clock gate is a plain NAND: PD released while CLK is high gives CLKI a
  shortened first pulse (1.45 ns in adc_wake, PD released 0.5 ns after a
  rising edge). The StrongARM decides within 0.6 ns and the encoder's
  release passes through a two-flop synchroniser, so adc_wake counts from
  the pin's clock and the first correct code comes one cycle earlier than
  the encoder's own four-edge count suggests (3 cycles at ss_cold, ff_hot).
- At tt the code after edge 3 is right and after edge 4 wrong (3 for 4),
  while VBN is still settling; from edge 5 on it stays right.

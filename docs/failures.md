# Design failures

Each design failure met while building bukflash: what failed, its cause and
its fix. A limit still missed after three recorded attempts is listed with
each attempt and stays in signoff/pending.

## Ladder: tap differences 0.04 LSB short at k = 3 (ladder_dc, tt, schematic)
- Seen: tap_err3_lsb = -0.039 at tt, -0.046 at ss_cold, against a budget of
  0.02 LSB for the ladder divider.
- Cause: the power-down pfet at the VREFP end, w = 40 um, l = 0.15 um, had
  about 160 ohm on: with the bench's 2 x 50 ohm, 1.3% of the 20 kohm ladder.
- Fix: w = 120 um (12 fingers): tap_err3_lsb = -0.023 at tt, -0.024 at
  ss_cold. The remaining 0.5% is the bench's 50 ohm sources, which the model
  takes from the simulated taps.

## SR latch: up to 5 mV of hysteresis at the StrongARM input (sa_range, tt, schematic)
- Seen: with the NAND SR latch driven straight from the StrongARM outputs,
  sa_range measured 1-5 mV of hysteresis at the latch input at 1.3-1.5 V
  common mode and 0.3-1 mV at 1.05-1.1 V; a run with equal fixed capacitors
  in place of the SR latch showed none down to 0.1 mV.
- Cause: the NAND whose output is low pulls its output up as its input falls;
  that Miller charge loads only one StrongARM output, so the latch favoured its
  last decision.
- Fix: two small inverters on each SR-latch input. Both first inverters sit in
  the same state through every reset, so both StrongARM outputs see the same
  load whatever Q holds. Hysteresis now under 0.1 mV at tt, ss_cold, ss_hot
  and ff_hot (sa_range, schematic); about 50 ps of decision time at tt.

## Power-down current 9.9 uA at ff_hot against 5 uA (adc_pd, ff_hot, schematic)
- Seen: i_ua = 9.92 at ff_hot in the first whole-ADC run.
- Cause, found by giving each block its own supply ammeter in a copy of the
  run: the blocks drew 2.3 uA in all (seven slices' tail leakage 1.3 uA, the
  clock driver 0.9 uA, bias and encoder under 0.1 uA). The other 8 uA were the
  bench's own flip-flop loads on D, clocked at 250 MHz from the macro's VDD.
  The clock driver's 0.9 uA was its NAND: with CLK next to the output, the
  inner node of the series pair was charged from VDD every cycle while PD held
  the other input low.
- Fix: the bench's load flip-flops get a supply of their own (they are the
  next stage's), and the NAND's PDB device now sits next to its output, so a
  clock running at the pin in PD swings only the inner node to VSS.

## Preamplifier gain 3.2 V/V in the first cut (preamp_ac, tt, schematic)
- Cause: stage 2 wide at L = 0.15 um with a high output conductance, and RX small.
- Fix: stage 2 w = 6 l = 0.25, a larger RF, RX set by V(X) headroom: gain 7.7 (k = 0) and 6.1 (k = +3) at tt.

## Preamplifier bandwidth 15% low with narrow resistors (preamp_ac, tt, schematic)
- Cause: resistors at w = 0.5 and 1 um carry more parasitic capacitance per ohm than needed, and those widths are not ones the kit's generator draws.
- Fix: resistors at drawable widths (RF 0.35, RL 0.69, R_S and RX 1.41 um): bw 699 MHz at tt.

## V(OP) under 1.1 V at ss_hot (preamp_ac, ss_hot, schematic)
- Cause: RL centred on tt; res_high_po's spread and the supply corner move the output common mode by about 0.25 V.
- Fix: RL = 14.2 kohm: V(OP) 1.13 V at ss_hot, 1.38 V at ff_hot, inside the StrongARM's working range (sa_range, 1.05-1.5 V).

## Comparator noise over 0.8 mV at ss_hot and ff_hot (comp_noise, schematic, .noise estimate) - still missed
Limit 0.8 mV rms. Attempts, each a run of comp_noise or of the preamp alone at k = +3:
1. Split tails, 100 uA a stage-1 pair: 1.5 mV at tt. Cause: the split tails' noise reaches the input through R_S/2, and the unit tail device shows about twice the usual thermal noise in .noise.
2. One tail per pair (tail noise and mismatch common mode) and 160 uA a pair: vn_mv 0.793 tt, 0.727 ss_cold, 0.800 ss_hot, 0.946 ff_hot (CI's signoff run). Kept.
3. More preamp current (runs of the preamp alone): 0.48 mA a preamp gave 0.78 mV at tt, 0.56 mA gave 0.72 mV at tt, putting the preamps alone at 7.1 mW against the 8 mW row; not adopted. ff_hot stays the worst corner (gain 5.3 against 6.1 at tt, and more thermal noise).
Best figure: 0.946 mV at ff_hot. Next step: more stage-1 gain (Gm1 x RF) so that stage 2, the largest contributor (0.39 mV), shrinks, and a look at the ladder's tap noise (0.23 mV), which a capacitor across each tap pair would filter at some cost in wake-up. Listed in signoff/pending.

## enc_spice stopped with "Timestep too small" (enc_spice, tt and ff_hot, schematic)
- Seen: the run stopped at 72 ns at the clock source's falling edge with a
  10 ps step, so the last code check never ran and enc_ok read 0 although
  every code was right.
- Cause: an ngspice step failure at the clock source's edge with a 10 ps
  step and pulse times computed from {1/fclk}; not fully explained.
- Fix: literal clock times and a 20 ps step; the run finishes at all four corners.

## enc_spice checked an edge past the end of its run (enc_spice, tt)
- Cause: a 75 ns run caught a 16th clock edge whose check fell after the end.
- Fix: the run ends at 73.8 ns and each edge is checked 3 ns after it.

## Whole-ADC runs too slow for CI (adc_wake, tt, schematic)
- Seen: adc_wake (110 ns) took 3 min 50 s on one core; the planned 444-cycle
  ramp would have taken about an hour a corner.
- Cause: a transient step of 10 ps caps ngspice's step (tmax = tstep) over
  about 1,500 transistors; the encoder's kit cells are about 40% of them.
- Fix: a 100 ps step in the whole-ADC decks (the simulator's error control
  still takes fine steps on edges; adc_wake gave the same 5 cycles at tt), the
  ramp cut to 296 cycles (0.031 LSB a sample), the bias block's repeated
  mirror devices merged into fingered devices (one mismatch draw over the
  whole area), and comp_offset reduced to the two slices it measures.

## Stage-1 pairs steered fully at the crossings (crossings, first cut, schematic)
- Seen: at ss, -40 C, 1.71 V, res and cap low the preamp's gain at k = +3 was
  3.12 V/V against 6.16 at k = 0 (preamp_ac), and comp_noise read 1.19 mV
  (review of the first cut, C1).
- Cause: with one tail per pair and legs of R_S/2 to it, a side starves at
  about I x R_S/2; the first cut's 160 uA x 1.35 kohm = 0.22 V, lower still
  with low resistors and the tail units' shortfall at low drain voltage
  (7.2 uA a unit at ss_cold against the bias diode's 10 uA).
- Fix: 22 units a tail (about 190 uA at tt) through 1.5 kohm legs, I x R_S/2
  = 0.28 V: the pair keeps 0.77 of its gain at k = +3 at that crossing (gain
  4.14 V/V, crossings.toml, extracted slice). More I x R_S would starve the
  tail node (0.13 V at ss_cold against a unit Vdsat of 0.10 V).

## Offset sigma 13-15 mV after the first re-centring (comp_offset, tt, extracted slice)
- Seen: 15.2 mV sigma over 27 samples at k = +3 (limit 10); a DC mismatch
  run of the preamp alone (100 samples, schematic) read 13.4 mV.
- Cause: for bandwidth, RX had gone to 0.69 um wide and stage 2 to
  L = 0.15 um (0.9 um2 of gate). Stage 2's Vt mismatch reaches the input about
  one to one (G_X/Gm1 is near 1, spice/preamp.spice), and res_high_po matches
  poorly: RX's mismatch moves the trip point by (dRX/RX) x 0.6 V.
- Fix: stage 2 at w=8 l=0.25 and RX at 1.41 um (DC run 8.1-8.5 mV), then the
  R_S legs at 2.85 um (DC run, 200 samples, schematic: 7.7 to 6.8 mV; the
  legs' capacitance sits on the sources and cost no bandwidth on the
  schematic, 18 MHz at ss_hot extracted through the longer X/XB risers).
  RF was cut from 150 to 120 kohm to win back bandwidth.

## Preamp output 1.047 V at the ff, 85 C, 1.71 V, res-high crossing (crossings.toml, schematic)
- Seen: preamp_out_cm_lo 1.0475 V against the latch's tested 1.05 V.
- Cause: RL 8.7 kohm at high resistors and 1.71 V.
- Fix: RL 8.5 kohm: 1.07 V at that crossing (extracted slice).

## comp_noise could not find the StrongARM with the extracted slice (comp_noise, tt, extracted)
- Seen: "unknown subckt ... strongarm": the latch part of the estimate
  instantiates the StrongARM on its own, and the extracted slice brings no
  subcircuits.
- Fix: the deck includes spice/strongarm.spice and spice/srlatch.spice, as
  sa_range does.

## A half-length RF is not caught by a row (preamp_ac, ff_hot, extracted)
- Seen while choosing the layout fault: RF drawn at half its length (LVS does
  not compare resistor bodies) leaves the gain at 4.34 V/V at ff_hot with
  stage 2 at L = 0.25, inside the 4 V/V row; with the earlier L = 0.15 it
  read 3.88. The planted layout fault is RX at twice its length instead,
  which every row notices (gain 1.3 V/V at tt).
- Not a design failure; noted because such a slip would pass sign-off.

## Layout: slips met while drawing the slice (make layout, signoff drc and lvs)
- Touching guard rings put contacts at two pitches on one edge (licon.2, 192
  errors): only one ring keeps its contacts on each shared edge.
- XM5's two fingers had separate gate nets at l = 0.25 and 0.15 (the
  generator puts the gate contact on opposite sides): both straps are joined.
- Snake resistors extract shorter than the sum of their segments: segment
  lengths come from a measured formula and a 10 nm step.
- A Magic script error left the previous GDS in place, and a check passed on
  it: `make layout` deletes the GDS first and fails if none is written.
- Stage-2 devices overlapped their load resistors when RL went straight and
  narrower than the device (39 rule kinds): each column takes the wider pitch.
- The 2.85 um R_S heads left 0.13 um to the X/XB risers between them (met1.2):
  the risers are 0.2 um wide there.

## Clock gate: runt first pulses (clkdrv_tran, tt and ss_cold, schematic)
- Seen: the plain NAND gate cut CLKI's first pulse when PD fell while CLK was
  high (review C5). A first latch-based gate, a NOR set-reset latch set and
  cleared while CLK is low with the output NAND on CLK itself, still gave
  1.879 and 1.975 ns pulses: PD reached the latch 280 ps after its edge.
  A second one, with a heavily loaded XB node, let EN fall 43 ps after the
  delayed clock rose at ss_cold (XB rising through series pfets).
- Fix: the output gate takes a delayed clock CKD, set and clear are gated by
  CLK and CKD, the enable is a cross-coupled inverter pair written by nfets,
  and the delay is 8 gate delays. Every CLKI pulse is now a whole high phase
  of CLK at twelve PD phases and four corners. Left: a metastability window
  under 0.1 ps wide at ss_cold (sweeps of the gate alone in 0.1 ps steps).

## ngspice traps met in the clock and wake benches (clkdrv_tran, adc_wake, schematic)
- `tran 2p` stopped with "Timestep too small" at PD's rising PWL breakpoint:
  a 5 ps step runs.
- `.option interp` with a 20 ps step under a 100 ps maximum step wrote a
  wrong waveform (tens of volts) with no ngspice error; the post refused it
  ("unknown logic level"). adc_wake writes the simulator's own points.
- A 20 ps maximum step read the clock delay 10 ps long: clkdrv_tran uses 10 ps.

## Comparator noise over 0.8 mV at ff_hot, three more attempts (comp_noise, extracted slice, .noise estimate) - still missed
With the C2 fix (antiphase drive, differential gain) the first cut read
0.818 mV at tt and about 0.98 at ff_hot; the preamp alone at ff_hot, k = +3,
0.96 mV (schematic), largest terms stage 2 0.50, reference pair 0.37, R_S
0.36, input pair 0.35, tails 0.33, RX 0.31, ladder and sources 0.25 mV.
4. Stage-1 current against degeneration (64 variants, random draw of tail
   units 18-22, legs 1.5-2.1 kohm, stage-1 width, RX, RF; preamp_ac and the
   preamp's .noise at tt, ss_hot, ff_hot and the ss, -40 C, res-low
   crossing, schematic with 15-18 fF on X): none met noise and 600 MHz at
   ss_hot together; the lowest noise, 0.79 mV, came at 480-520 MHz. Cause:
   linearity fixes I x R_S, so Gm1 is about I/0.56 V and every stage-1 and
   RX term falls only as the current rises.
5. Stage-2 current and length, narrow loads (RL and RF at 0.35 um, more
   stage-2 units, L = 0.15-0.25): adopted, with the offset fixes above:
   0.72 mV tt, 0.63 ss_cold, 0.77 ss_hot, 0.84 ff_hot (comp_noise, extracted
   slice before the R_S legs went to 2.85 um; CI's figures in docs/review.md).
   Largest terms at ff_hot, k = +3, extracted: stage 2 0.40, R_S 0.37,
   reference pair 0.33, input pair 0.31, RX 0.29, ladder and sources 0.24 mV.
6. Band-limiting: nfet gate capacitors of 17 and 26 fF on OP and ON (preamp
   .noise and preamp_ac, schematic with the C4 loads): ff_hot 0.89 ->
   0.76 and 0.71 mV, but ss_hot's bandwidth 643 -> 491 and 436 MHz, under the
   500 MHz row. Cause: the resistor corners spread the bandwidth by 1.39
   between ss_hot and ff_hot, and the noise follows the bandwidth, so a
   filter that brings ff_hot under 0.8 mV takes ss_hot under 500 MHz. Not
   adopted.
Analysis: at fixed linear range the input noise density falls as 1/sqrt(I);
0.8 mV at ff_hot needs about 25 % more preamp current, about 0.65 mA a preamp,
9.2 mW for the macro against the 8 mW row. Best figure: 0.84 mV at ff_hot
(met at tt, ss_cold, ss_hot and six of seven crossings; the ff, 85 C, 1.71 V,
res-low crossing reads 0.85). Listed in signoff/pending.

## Encoder flow: setup slack -1.06 ns at the slow corner (enc_flow, ss_100C_1v60, routed and extracted)
The platform's default ADDER_MAP_FILE mapped the ones count onto the kit's
full- and half-adder cells (fa_2 alone is 0.97 ns at ss), and timing repair
could not recover them. Fix: ADDER_MAP_FILE left empty (flow/config.mk), so
ABC maps the majority and the count as one cone: +0.009 ns. Synthesis
against the ss Liberty (with the PD fix below) gave +0.012 ns. Two further
tries changed nothing: larger clock-tree clusters (the tree stays a root and
two leaves, about 60 ps of skew on this path) and MAX_REPAIR_TIMING_ITER =
100. The margin is thin but repeatable (the same figures on every run) and
includes a 0.10 ns setup uncertainty beyond the 5% derate.

## Encoder flow: hold repair put two 1.17 ns delay cells on PD (enc_flow)
A removal check from PD into the synchroniser with a minimum input delay of
0 asked for hold repair on the power-down input. PD's release is
asynchronous by design and the synchroniser's second stage cannot go
metastable (its D is still 0 when it leaves reset). Fix: set_false_path
-hold -from PD (flow/encoder.sdc); recovery from PD and removal on the data
registers from rs2 stay timed.

## Encoder flow: no slack of each corner in the flow's metrics (enc_flow)
OpenROAD's final metrics carry only the worst slack over all corners. Fix:
flow/corner_report.tcl, a hook in the flow's last step, writes each
corner's worst setup and hold slack and worst path (6_corners.rpt), which
measure/flow_report.py reads and checks against the metrics.

## Model bench: slice_trip's inputs stuck at one level (model_tt, tt, extracted slice)
Braces around parameters inside a B-source expression made ngspice
evaluate the expression once, to a constant. Fix: plain parameter names in
the expression (benches/model/slice_trip.sp).

## Model bench: AC figures empty (model_tt, tt)
In the control language `xs$k.op` was read as a variable named `k.op`.
Fix: the differential output vectors dop1-dop7 are built before the loop.

## Model bench: one search round took 5 min 49 s (model_tt, tt)
Step caps of 20 and 5 ps and the encoder as the slices' load. Fix: a 100 ps
cap as in the whole-ADC decks and kit flip-flop inputs on Q; the deck now
runs in 40-64 s.

## Model bench: regeneration time constant 132 ps on one slice (model_sine, ss_cold)
Against 70-80 ps on the others: the 0.5 mV overdrive was only as exact as
the two-round search (+-0.31 mV). Fix: a third search round; 78-84 ps.

## Model bench: new vectors not made in the const plot; meas lines not parsed (model_tt)
`let const.x` does not create a new vector, and ladder_dc's meas lines carry
from=/to= after the value. Fix: `setplot const` before the let, and the taps
taken from the tap_errk_lsb lines.

## Model: open points (model_tt, model_sine)
- slice_trip's AC run reads the preamp's -3 dB frequency about 3% above
  preamp_ac's at every corner (677 against 653 MHz at tt). It drives all
  seven slices at once, as the ADC's input does, where preamp_ac drives two;
  not yet explained. On the slow ramp of model_tt the bandwidth has no
  effect; on model_sine's 120 MHz input it moves the phase of all seven
  slices alike.
- model_sine's mismatch sigma comes from 21 draws (three seeds, seven
  slices) with the same seeds at every corner: 5.7-6.5 mV for the
  comparator against comp_offset's 7.9-8.6 mV from 30 samples, within the
  spread of 21 draws but on the low side; ENOB's margin (2.94 against 2.7)
  is large against it.
- The model's wake-up reads 7 cycles against adc_wake's 6 at tt: it decides
  0 until VBN is within 2% of its settled value, which is pessimistic.

## comp_offset's search: a comparison in `let` gave no vector (comp_offset, tt, extracted slice)
`let out3 = (trip3 < a) | (trip3 > b)` failed with "vector out3 is not
available": in ngspice's control language `<` and `>` outside an `if` are
read as redirections. Fix: `lt`, `gt` and `or`. The window check was then
tried with a window that misses the trip point (a scratch copy with the
k = +3 window at 240-250 mV): the run stops on its failed measure and
prints no vos_mv.

## Datasheet script: slips met while writing it (make datasheet, scripts/datasheet.py)
- Only ff_hot was left of four preamp_ac runs: `signoff sim --out` empties
  its folder on every run. Fix: one `signoff sim` over the four corners; the
  script also takes several run roots.
- adc_wake's run.sp failed the one-value check on `.param vdd`: signoff
  writes the corner's .param lines twice. Fix: repeated lines must agree.
- `cycles` was not in run.log: a post's figures go to post.log. Fix: both
  logs are read, and exactly one line of the name is required.
- The netlist column of values.csv says "schematic" for runs on the
  extracted slice (ladder and bias stay schematic). Fix: the netlist is read
  from the run's cells.spice headers.
- The whole-ADC captions overflowed (fourteen kit cells by name). Fix: kit
  cells are counted by library.
- On CI's run (9f2db64) the table stopped twice: enc_bench's and sa_range's
  cells.spice hold only signoff's title line (a command bench with no cell;
  a deck that includes the latch's files itself), and slice.toml's spec
  check lists its corners as an item. Fix: a command bench with no cell is
  named by its command, a cell-less deck as "schematic (the deck's own
  includes; no cell)", and the corners item is not read as a row; each case
  has a test input (tests/cases/sheet_run/).

## Encoder setup slack at the slow corner after the E2 input delay (enc_flow, ss_100C_1v60, routed and extracted)
- Seen: with the T inputs' input delay raised from 0.80 to 1.05 ns
  (flow/encoder.sdc, from slice_tdec at ss_cold, extracted slice: 0.907 ns),
  setup_slow_ns read -0.0118 against 0 (the same flow with 0.80 ns gives
  +0.0124, CI's figure). The violating path is not a T path (those keep
  0.555 ns): it is the full-cycle count, t_q[7] to n_q[2], whose placement
  and clock-tree skew came out differently. SETUP_SLACK_MARGIN 0.20 gave
  -0.0060.
- Cause: the count path has about 10 ps of margin at ss_100C_1v60 in any
  placement; a change elsewhere in the constraints moves it either side of 0.
- Fix: PLACE_DENSITY 0.50 to 0.60 (flow/config.mk): setup_slow_ns +0.0048,
  hold 0.165 / 0.076 ns, no violation. Still thin: a shallower count, or the
  count split over the two half cycles, is the lasting fix.

## Latch-decision search: a figure per search step (slice_tdec, tt, extracted slice)
The successive-approximation steps' `meas` lines printed dq and vh, which
signoff read as figures of the bench. Fix: those measures go to /dev/null,
as in sa_range.

## Comparator noise at four more 85 C, res-low crossings (comp_noise, the whole ranges, extracted slice)
- Seen: `make ranges` (docs/ranges.md) reads vn_mv 0.885 mV at ss, 85 C,
  1.71 V, res and cap low (the worst of the 24), 0.869 at the same with
  1.89 V, 0.859 and 0.844 at tt, 85 C, res low (1.71 and 1.89 V), against
  0.8; signoff/crossings.toml held only ff_hot_lo_rlo (0.834) of them.
  Every 85 C, res-low corner misses; every other corner meets (0.565-0.765).
- Cause: the same as the pending comp_noise row: hot devices and low
  resistors (a smaller R_S at a fixed linear range) with the current the
  power row allows.
- Fix: open. The four crossings are rows in signoff/crossings.toml and
  listed in signoff/pending; the slices sized by threshold are to close them.

## Built-in offset of the drawn slice (comp_offset, tt, ss_cold, ss_hot, ff_hot, extracted, nominal sample; review E1)
Seen: with no mismatch the k = 0 slice tripped early by 1.96, 1.49, 1.67
and 2.84 mV (vos0_mv at tt, ss_cold, ss_hot, ff_hot; the schematic gives
0.03 mV at tt), the k = +3 slice by 1.6 to 3.1 mV. Cause: the latch's
halves were not mirror images. Rerunning the tt deck with each coupling
capacitor averaged with its mirror twin (XP <-> XN, OUTP <-> OUTN, OP <->
ON, X <-> XB and so on) gave 0.03 mV, so the devices were matched and the
wiring was not: CLKI to OUTP 0.33 fF against 0.17 to OUTN (0.8 mV of the
offset, from the OUTP/OUTN runs to the SR latch at different heights), CLKI
to ON 0.23 against 0.15 fF to OP (0.6 mV, the ON drop over the clock
column), XP 0.27 fF more to VSS than XN (0.6 mV: the ABBA pair put XP's
drains next to the dummies), the XP/XN crossing on met1 under met3. Fix:
layout/latch.tcl redrawn, the SR latch under the StrongARM on one axis and
every shape drawn as a mirror pair, the input pair as a mirror pair, OP and
ON dropping into their halves from above; vos0_mv 0.09 mV at all four
corners after the three steps below.

## Redrawn latch: the OP/ON feed coupled to the clock under it (comp_offset, tt, extracted, nominal sample)
Seen: the mirror-drawn latch read vos0_mv 0.97 mV at tt, with CLKI to ON
0.17 fF against 0.05 to OP. Cause: the kit's extraction couples facing
edges of one metal up to 8 um apart (sidehalo 8); the OP and ON feed (met2)
crosses above the latch's left half only, and ON, the lower line, faced the
tail's clock bus (met2) 2.5 um under it. Averaging that one capacitor with
its twin gave 0.03 mV. Fix: a VSS met2 shield over the latch's top rail,
the feed 2 um above the latch.

## Redrawn latch: the cross-coupling lines saw different neighbours (comp_offset, tt and ff_hot, extracted, nominal sample)
Seen: vos0_mv -0.15 mV at tt and -0.26 mV at ff_hot, with CLKI to OUTN
0.25 fF against 0.21 to OUTP. Cause: the cross-coupled inverters' two
lines run one above the other; the upper one (OUTN) faced the resets'
clock bus, the lower one the tail. Fix: a VDD met2 shield above and below
the two lines: CLKI to OUTP and OUTN 0.212 and 0.213 fF.

## Slice variants: the preamp's edge metal met the latch's left half (signoff extract, slice_k0 test variant)
Seen: XB to CLKI 0.034 fF and X to CLKI none; adding 0.1 fF from XB to
CLKI to the outer slice's tt run moves vos0_mv by 0.64 mV, so this would
have been 0.2 mV. Cause: XM6's gate join (met1) at the preamp's right edge
faced the latch's left clock column 7.2 um away with no met1 between (the
edge straps were met3 only). Fix: VSS guards on met1 and met2 along both
latch edges under the straps.

## Slice variants: DRC of the short R_S leg and the band caps (signoff run --only drc, slice_k0 test variant)
Seen: (1) Magic's P+ poly.1a on the 0.50 um R_S leg; (2) met1 spacing
between the X/XB risers' via1 and the R_S heads; (3) capm.2b_a and capm.11:
the band caps' bottom plates 0.6 um from the OP/ON drops. Cause: (1) the
generator's 0.50 um leg leaves a 10 nm sliver in the body (0.51 to 0.58 um
are clean); (2) with short legs the heads sit level with the stage-1
tracks, where the via1 no longer fits between two heads; (3) the kit keeps
other met3 1.2 um from a bottom plate. Fix: LRS at least 0.51 um (checked by
layout/preamp.tcl); the X/XB risers on met3; the caps above the OP/ON feed,
reached by the drops on met4.

## Redrawn slice: the band widened and the noise estimate rose (preamp_ac, comp_noise, four corners, extracted)
Seen: on the redrawn outer slice (no band caps) the bandwidth reads 693,
631, 585 and 779 MHz at tt, ss_cold, ss_hot and ff_hot against 653, 596,
552 and 732 MHz on the first drawing, and comp_noise 0.733, 0.637, 0.789
and 0.852 mV against 0.707, 0.616, 0.761 and 0.820 mV (both layouts run on
this machine with the same benches). Cause: OP and ON carry 10.2-10.4 fF of
wiring against 12.0-12.1 fF, and comp_noise integrates the preamp's output
noise over its whole band. Not fixed here: the outer variant keeps today's
sizes with no band cap; its band is to be held by CBW x CBL when the
variants are sized (review F1). The noise row at ff_hot, already pending,
moves further from its limit; ss_hot comes within 0.011 mV of it.

## Slice variants: X coupled to a reference input with short R_S legs (signoff extract, slice_k0 test variant)
Seen: X to RN 2.46 fF against 0.61 fF from XB to INN (0.64 fF on the outer
slice). Cause: the bus band sits over the R_S bank; with 0.51 um legs it
came down to the gate tracks, and X, its lowest bus, ran 0.32 um over RN
for about 24 um. Fix: the bus band at least 2.5 um over the gate tracks
(layout/preamp.tcl): X to RN 1.00 fF; the outer slice is unchanged (its
legs set the band higher).
## Decision times of the inner variants at 0.5 mV (model_sine and model_tt's slice_trip, tt, schematic)
- Seen: slice_trip's delay round (inputs alternating +-5 mV, then +-0.5 mV
  about each slice's trip point) failed on slice 2 (slice_k2): Q2 kept 1 at
  -0.5 mV after a 1 at +0.5 mV, so `meas tq` found no crossing and the bench
  exited 1. The preamp output V(OP)-V(ON) at CLKI's rising edge read +7.5 mV
  at +0.5 mV and +1.4 mV at -0.5 mV: the staircase search had placed the trip
  where it is about +4.4 mV, while the alternating pattern decides 1 at
  +1.4 mV. At each CLKI rise slice_k2's V(OP)-V(ON) kicks by about +5 mV
  whatever the input (slice's, the outer variant: +4.5 or -5.2 mV, with
  the input's sign). At +-1.5 mV every slice toggled, but slice_k01's
  decision at 1.5 mV then read 2.6 ps faster than at 5 mV (289.6 against
  287.0 ps), so no regeneration constant could be fitted.
- Cause: a decision-history dependence of the inner variants' threshold of
  about 0.5-1 mV at the input, from an asymmetric latch kickback on OP/ON,
  seen on the schematics without wiring; not yet seen extracted (their
  layouts are being drawn).
- Fix: open, for the variants' design: the kick on OP/ON made symmetric
  (as the outer slice's); slice_trip's delay round is left as it is, so that
  it keeps failing on it. The model figures of this branch were made on a
  scratch copy whose delay round used +-1.5 mV and a regeneration constant
  floored at 5 ps (docs/model.md says which). On that copy model_sine
  still stopped: in 12 of the 15 mismatch samples a slice's last round
  landed at the edge of its levels (a later round disagreeing with an
  earlier one by a level, as a history-dependent threshold does), and the
  wide re-search of seed 107 did the same on slices 5 and 6 (trips 0.106 and
  0.205 V, within 8 mV of nominal), which the script reports as "outside
  +-80 mV".

## Slices sized by threshold: sizing slips (preamp_ac, comp_noise, comp_offset; schematic, then extracted)
- The first sizing of the variants was made in a scratch sweep of ngspice
  decks that had no `set ngbehavior=hsa`: without it the kit's nfet reads w
  as the width of one finger, so every nf=2 device ran at twice its width.
  Seen: the outer variant's gain read 6.54 V/V in the sweep and 6.03 in
  `signoff sim preamp_ac --corner tt` on the same netlist. Cause: signoff
  writes `set ngbehavior=hsa` into the run's .spiceinit, as the kit asks.
  Fix: the sweep takes the same line; every size was fitted again (the
  first variant files were never committed).
- The outer variant at 1.4 x the current with RX still at w = 1.41 um read
  an offset sigma of 9.5 mV at k = +3 (comp_offset, tt, schematic, 30
  samples) against 10: the shorter RX of the larger current matches worse.
  Fix: RX at w = 2.85 um in the outer variant (6.1 mV, extracted).
- The inner variants at the first sizing missed the new 85 C, res-low
  crossings of docs/ranges.md (ss, 85 C, 1.71 V, res low: about 0.79 mV
  for k = +-2 and +-1 in the sweep, plus the latch term). Fix: the 10 kohm
  ladder (its tap noise is largest at k = +-2): 0.758 mV there, extracted.
- slice_k01 at NT1 15, NT2 9 could not be drawn (the tail row takes one odd
  tail only); at W1 = 4.8 um its stage-1 finger (2.4 um) did not span the
  row's six tracks; and the stage-1 row, wider than its tail row, ran into
  the latch (DRC at the latch's corner, VDD shorted to the substrate in
  LVS). Fix: NT1 14, NT2 9, W1 6.0 um, and the cell's width taken from its
  widest row (layout/preamp.tcl).
- slice_k2 and slice_k01: met3 spacing errors in the tail row, where the
  resistor row's VSS drop and a stage-2 source drop fell within 0.06 um of
  an R_S drop once the R_S bank moved. Fix: both drops step clear of the
  R_S drops and the X/XB risers (layout/preamp.tcl).
- A k = 0 variant of its own with the shortest R_S leg (l = 0.51 um,
  about 0.2 kohm) and 12 + 12 + 8 tail units needed RF of about 21 kohm to
  hold the common gain; its strong feedback tracked the corners unlike the
  outer variant: band 1.3 times the outer's and 42 ps ahead at ff, -40 C,
  1.89 V, res high, gain 3.98 V/V at ss, 85 C, 1.71 V, res low (preamp
  sweep, schematic with the extracted slice's wire loads). Dropped:
  slice_k0 takes slice_k1's sizes with a larger band cap.
- With equal 2 x 2 um band caps the inner variants ran up to 34 ps ahead
  of the outer one at 120 MHz (ff, -40 C, 1.71 V, res high; band ratio
  1.21), the outer variant's band falling more at the res-high corners
  (least feedback). Fix: 2.3 um (slice_k01) and 2.2 um (slice_k2) caps:
  within 20 ps at the corners and the crossings run, band ratio 1.14 at most.

## Bias wake generator: VBN stepped when the boost ended (bias_tran, tt, extracted slices, bias schematic)
Attempts on the way to spice/bias.spice's wake boost (issue part 5, the
bias lever), each a scratch run of bias_tran at tt unless named:
- Seen: +13 mV on VBN at the end of the boost, with the generator's pfet
  and its 28-unit diode both on VBN and switched off together. Cause: the
  two stop at different instants (the pfet's gate takes about 0.3 ns to
  rise, the diode stops at once), and 280 uA for a fraction of a ns is tens
  of fC on 3 pF. Fix: the generator drives a node of its own (Y) joined to
  VBN by a switch S; Y and VBN settle to the same voltage, so S opens with
  no current through it, and the generator stops behind the open switch.
- Seen: +3 to +4 mV after S opened. Cause, two of them: the generator was
  stopped while a slow edge still held S half on, so Y's rise leaked
  through it; and the generator was stopped by a switch in its 14-unit
  mirror's source, whose gate charge (about 13 fC) went onto NIB and was
  copied onto VBN by the rest chain. Fix: S and the generator stop at two
  thresholds of one timer ramp (T at 0.77-0.84 and 0.86-0.94 V over the
  four corners, the generator 0.9-5.6 ns after S), with a sharper edge on
  S's gate, and the mirror is stopped at its gate (a small switch from NIB,
  the gate then clamped).
- Seen: t98 43.9 ns at ss_cold against 18.2 for the old 1:8 mirror. Cause:
  at 1.71 V and -40 C an svt nfet with VDD on its gate hardly passes 0.8 V
  (about 12.7 kohm at w=2): the mirror's gate switch (w=0.42) stalled 0.1 V
  under NIB, and S (w=10) left VBN 20 mV behind Y. Fix: both lvt (2.6 kohm
  at w=2, ss_cold), the gate switch at w=2 and S at w=20: t98 14.7 ns at
  ss_cold.
- Seen: a +1.2 mV bump just before S opened. Cause: S's half-size dummy was
  driven from a node that switches before S's gate, so its channel formed
  before S's charge came out. Fix: the dummy's gate is S's gate inverted.
- Seen: t98 18.5 ns at tt with a 100 fF timer, which ended the boost 17 ns
  after the release with VBN still 2.5% low; the 20 uA rest chain then took
  over. Fix: 250 fF, about 40 ns.

## Band of the inner variants against the outer one over 1.15 at a cold, res-high crossing (preamp_ac, extracted slices) - still missed at one crossing
The project's row preamp_bw_spread holds each inner variant's -3 dB band at
most 1.15 times the outer variant's (review F2); preamp_delay_match holds
their delays at 120 MHz within 20 ps of it (F4). Attempts:
1. Equal 2 x 2 um band caps on every variant (outer at 1.4 x the first
   sizing's current): band ratio 1.21 and delays 34 ps apart at ff, -40 C,
   1.71 V, res high (preamp_ac, crossings.toml).
2. Caps 2.3 um (k = 0 and +-1 on one variant) and 2.2 um (k = +-2):
   delays within 19 ps at the corners and crossings run, but 1.158 at ff,
   -40 C, 1.89 V, res high in the whole ranges (make ranges), k = 0 about
   10 ps ahead of k = +1 on the same cell.
3. k = 0 on a variant of its own (slice_k0, 2.25 um), k = +-1 2.1 um,
   k = +-2 2.2 um, the outer variant at 1.5 x: delays within 16 ps over all
   24 corners of the ranges; band ratio 1.14 or under everywhere but 1.16 at
   ff, -40 C, 1.89 V, res high (slice_k0: 645 against 556 MHz).
Analysis: the inner variants run at about four times the outer's loop gain
(preamp_ac loop_gain1 0.6-0.8 against 0.17-0.25): less degeneration gives
them more Gm1 for their current, and RF is lowered to hold the common gain.
Their band then moves 25-30 ps against the outer's between the hot,
res-low corners (where they are slower) and the cold, res-high ones (where
they are faster); a band cap shifts that swing but does not narrow it, and
a sweep of the degeneration (I x R_S/2 at 0.35, 0.5 and 0.65 of the
outer's, preamp sweep, schematic with the extracted slice's wire loads) gave
the same 25-32 ps swing. The caps centre it on the delay row, which is what
a fast input sees (F4); the band ratio is left 0.01 over at one crossing.
Listed in signoff/pending. Next step: an outer variant with more feedback
of its own (lower RF at more Gm1), so that all four track the resistor
corner alike.

## Comparator noise met with the slices sized by threshold (comp_noise, extracted slices, .noise estimate)
The seventh attempt on the noise row (six above, the last in issue 6),
following the plan's "noise at the same power": slices in four variants by
threshold, the outer one at 1.5 x the first sizing's current with its band
held by 8 fF MIM capacitors (F1), the inner ones with less degeneration and
less current, their bands and delays held on the outer's (F2, F4); a 10 kohm
ladder (tap noise at k = +-2); the bias block's 0.48 mW moved to the slices.
The worst of every corner of the ranges is 0.757 mV (ss, 85 C, 1.71 V, res
low, k = +2, make ranges), 0.71 mV at ff_hot, against the 0.78 mV target
and the 0.8 mV row, with adc_sine at about 7.4 mW at tt; CI's figures are in
docs/review.md. The row is no longer pending.

## Bias block: VBN at 3 mV in two mismatch samples (comp_offset, ff_hot, samples 15 and 20, extracted slices, bias schematic)
- Seen: in CI's run every slice of those two samples kept one decision for
  all eleven steps of the search, and the deck stopped on a trip point at
  the end of its window (2 of 120 runs gave no value). The same samples'
  model_sine runs at tt and ff_hot (seed 105) failed their trip searches.
  In the operating point VBN was 3 mV, NIB 0.18 V and the wake timer's node
  T 0.87 V.
- Cause: with PD low from the start, T has no DC drive but leakage (its
  charging pfet mirrors a rest chain that was off), and the solver settled
  T half way: the generator's gate switch (XMG1) and its clamp (XMG2) both
  half on sank the bench current from NIB, so the rest chain stayed off and
  kept T where it was. A state of the bias block's own loop, not reached
  from a supply ramp (bias_start on a scratch copy without the fix).
- Fix: a keeper on T (XMTK, pfet w=0.42 l=20, about 0.65 uA, off in PD), so
  T rests at VDD whenever PD is low; the timer ends about a tenth sooner.
  The failing sample's deck then gives VBN 0.71 V; bias_tran's rows are
  unchanged (overshoot 0.05-0.06 mV, ripple 0.25-0.46 mV). bias_start (a
  supply ramp with PD low, every corner) shows the start-up.

## CI over its time with the four slice variants (.ci/run, fresh clone, 8 cores)
- Seen: the first whole run with the variants took 31.8 minutes of wall
  time for bukflash.toml's spec check alone and 236 minutes of CPU for
  .ci/run (stopped at the comp_offset miss above, before slice.toml and
  crossings.toml), against the aim of about 180 core-minutes that lets a
  2-core machine finish inside 120 minutes. comp_offset (four slices a run
  in place of two) read 47 core-minutes, model_sine (five seeds) 30,
  adc_ramp 68, and the new benches slice_tdec and adc_recover 10 each
  (each run's first to last file, with the 8 cores shared).
- Fix: comp_offset and slice_tdec take two clock cycles a search step in
  place of three (the same offsets and trips to 0.01 mV, 0.76 of the time);
  adc_ramp takes 200 cycles of ramp in place of 280 (0.044 LSB a step
  against 0.031; the row's limit is 0.35 LSB; 6.9 min of one core at tt);
  bias_tran, which carries no row at the crossings, runs there by `make
  bias-crossings` (recorded in docs/review.md) rather than in CI; slice_tdec
  searches and times its four slices in the same runs. CI's core-minutes
  after the fix: 206, still over the aim.
- Second fix (commit c587dfa): comp_offset takes one clock cycle a search
  step (its first decision from the operating point) in place of two;
  model_sine no longer runs bias_tran, whose VBN settling only the wake-up
  runs of model_tt use; adc_pd averages 200-400 ns in place of 800-1000 ns
  (its current has settled 100 ns into power-down); bias_tran clocks the
  latches for 50 ns in place of 100; adc_wake's releases run 11 cycles in
  place of 14; adc_ramp and adc_recover start from their settled operating
  point. Each was checked against the run before (docs/review.md,
  "Core-minutes"): CI's run of c587dfa took 163 minutes of CPU and 171
  core-minutes from the run folders, under the aim.

## enc_flow, slow corner (ss_100C_1v60), routed: the 3-bit count short with the 4-bit path on its registers
- Seen: the first flow run of the encoder with its 4-bit mode (one raw
  register t_q[15:1] read by both paths) gave setup slack -0.127 ns at
  ss_100C_1v60: raw register t_q[6] to n3_q[2], the 3-bit majority and
  count (fast corner +0.843 ns, hold met, no violation).
- Cause: each slice's raw register, a dfrtn_1 (the kit has no stronger
  falling-edge flop with reset), drove six majority gates, three of each
  path, in place of three: its clock-to-Q grew to 1.07 ns and the resizer
  put a buf_6 behind it (0.33 ns), where the 3-bit path had 5 ps to spare.
- Fix: the 3-bit path keeps its own raw register of the seven slices
  (encoder_path3, kept as a hierarchy in synthesis so that Yosys does not
  merge it with the 4-bit path's register of the same inputs), so each
  register drives three gates as before. enc_flow: setup slack +0.034 ns
  slow (the half-cycle mode select; the 3-bit count +0.049 ns), +0.828 ns
  fast, T inputs +0.548 ns slow.

  after the fix are in docs/review.md: 206, still over the aim (listed in
  signoff/pending).

## Extrapolated end thresholds over 0.25 LSB4 (end_trip, every corner and crossing, extracted slices, schematic interp_end)
- Seen: the extrapolating end latch (interp_end, spice/interp.spice: three
  w=0.5 units a side on the k = +3 preamp, one crossed on the k = +2 one)
  tripped 14.2-21.2 mV inside 350 mV: -0.284 LSB4 (ff_hot_lo_rhi) to
  -0.423 LSB4 (ss_cold_lo_rlo); -0.332 at tt, -0.386 at ss_cold, -0.306 at
  ss_hot, -0.314 at ff_hot. Review D5 allows 0.25 LSB4 anywhere.
- Cause: the k = +2 preamp, at 150 mV of overdrive, compresses: against
  the real taps' own extrapolation (3 d3 - d2)/2 the trip is still -0.218
  to -0.320 LSB4 inside. The ladder's scale error with the bench's 50 ohm
  references (-0.07 to -0.11 LSB4 at 350 mV) adds to it. The latch's own
  part, the weighted mean (3 dA - dB)/4 of its inputs at the trip, is
  within 3 mV at the latch (under 1 mV at the input) except at the ff,
  -40 C, res-high crossings (8.7 and 16.7 mV at the latch).
- Fix: direct ends (review D5). The ladder's end segments are split in half
  (taps TH and TL, spice/ladder.spice; each half two unit segments in
  parallel, so T1..T7 stay where they were) and a quarter-scale end slice
  (spice/slice_end.spice, spice/preamp_end.spice, tails off with MODE4 low)
  compares with TH - TL. In the same runs it trips -0.067 to -0.107 LSB4
  from 350 mV, all of it the ladder's scale error (within 0.003 LSB4 of
  V(TH) - V(TL)), the same scale error that the even thresholds carry.

## end_trip: the extrapolated latch's trip hung on the time step (end_trip, tt, extracted slices, schematic interp_end)
- Seen: the first runs, at ngspice's default step (the 50 ps output step,
  as benches/comp_offset.sp runs), read the extrapolated end at 339.6 mV
  at tt (-0.209 LSB4) and over 0.25 LSB4 at 7 of the 16 corners and
  crossings. Scratch copies of the tt deck moved it with things that should
  not matter: 50, 70 and 100 ps edges at the bench's clock source read
  -0.293, -0.209 and -0.373 LSB4, and one more latch on the bench clock
  -0.289. The 1:1 interpolating latches moved by under 0.3 mV.
- Cause: not converged. The extrapolated latch's B inputs sit 0.9 V apart
  at its trip, so its decision is set by the first tens of ps of
  integration, which a 50 ps maximum step samples coarsely. With the step
  held to 10 ps and to 5 ps the tt deck read -0.333 and -0.334 LSB4.
- Fix: benches/end_trip.sp holds the step to 10 ps (tran 50p 4.4n 0 10p);
  every figure in the section above is from that bench. The decision
  (direct ends) was the same at both steps; the first note to the lead
  carried the 50 ps figures and was replaced.

## end_trip: end slice current read at the operating point (end_trip, tt, schematic slice_end)
- Seen: slice_end drew 33 uA with MODE4 low at the operating point.
- Cause: the SR latch sits half way at the operating point (Q = QB =
  0.85 V) and conducts; the preamp drew nothing.
- Fix: the bench reads the current at 4.3 ns, in the reset phase after a
  decision: 11 nA at tt with MODE4 low (-0.03 to +0.20 uA over the
  corners and crossings), 166 uA with MODE4 high.

## 4-bit loads on the preamp outputs: band and delay match at the res-high crossings (preamp_ac, extracted slices, schematic interp halves)
- Seen: with the 4-bit mode's loads hung on every preamp output in
  preamp_ac and preamp_step (benches/preamp_load4.inc: the interpolating
  halves in reset, two on the inner variants and one on the outer, and
  2.5 fF of estimated wire a net; the slices' OP/ON pins add 1.0 fF,
  extracted), the variants' 120 MHz delays split: at ss_hot slice_k0 and
  slice_k1 read 22.6 and 21.4 ps behind the outer variant (row 20 ps), and
  the outer variant's band read 503.8 MHz at ss_hot and 489.8 MHz at ff,
  85 C, 1.71 V, res high (row 500; 512.5 before the mode).
- Cause: an inner preamp feeds two interpolating latches and the outer one
  only one, so the inner outputs carry one half more than the outer's;
  and the wire and pins add 3.5 fF a net where the worst crossing had 2.5%
  of band to spare (design review D3 foresaw it: 6 fF takes ss_hot to about
  500 MHz).
- Attempt 1: slice_k0 and slice_k1 band caps from 2.25 and 2.1 um to the
  kit's smallest MIM, 2 x 2 um. ss_hot: delays within 14.2 ps, band 503.8
  MHz; tt 5.4 ps; every corner met. Kept. At ff, -40 C, res high the inner
  variants now run ahead: delay 24.5 ps at 1.89 V, band spread 1.185 (1.16
  at 1.71 V).
- Attempt 2: the outer variant's main latch pair from w=3 to w=2 (under the
  gate budget, not at it). ff_hot_lo_rhi: the outer's band 494.8 MHz;
  ff_cold_hi_rhi: delay 21.1 ps, spread 1.174. Neither row met; reverted,
  so that the outer carries the plan's gate area and its latch keeps its
  offset and noise.
- Attempt 3: slice_k2's band cap from 2.2 to 2 um. ff_hot_lo_rhi: slice_k2
  493.3 to 510.3 MHz, the outer still 489.8 (with w=3). Reverted: it does
  not lift the row, and slice_k2 is the variant that sets the noise row at
  its worst crossing (0.777 mV against 0.8; a smaller band cap there was
  not run).
- Left: the outer variant's band cap is already the kit's smallest MIM, so
  the next lever is a smaller band capacitor than a MIM gives (a MOS or
  finger capacitor on the outer variant, with the inner ones' caps
  matched), more current in the outer preamp, or the drawn macro's real
  wire to the latches, which the 2.5 fF budget only estimates. The rows stay
  in signoff/pending.

## model_sine4: one mismatch draw refused (model_sine4, tt, extracted slices, schematic interp and slice_end)
- Seen: the first model_sine4 run stopped after its three mismatch samples
  with "the tap of T2 changes between rounds: not one mismatch draw".
- Cause: the check held every round's mean tap differences to 20 uV, as the
  3-bit search's rounds hold them (one input pattern). In 4-bit mode
  slice_trip has three phases with different inputs on the slices, which
  load the ladder differently: within a phase the taps held to 9-10 uV,
  across phases they moved 21-23 uV. One draw to the next moved the worst
  tap by 87-360 uV (the three seeds and the nominal run).
- Fix: measure/model_post.py holds the taps to 20 uV within a phase and to
  40 uV across phases (TAP_WITHIN, TAP_ACROSS); tests/test_model.py checks
  both.

## model_sine4: the draw check and the wide search failed again (CI's run of f3d3634; model_sine4, tt, extracted slices, schematic interp and slice_end)
- Seen: CI's run stopped model_sine4 with "the tap of T2 changes between
  rounds: not one mismatch draw". Run again at tt here (`signoff sim`, on
  a stale build/layout: the slices as drawn before a1f927c, with 2.25 um band
  caps and the unsplit latch pair; the search and its check are the same on
  either), the nominal search
  sent T12 to the +-80 mV search (its third round decided 0 at all nine
  levels), and that search's delay run stopped: the latch on T7 never
  toggled with +-0.5 mV about the trip point that the wide search found.
- Cause: three in one. (1) The +-80 mV search's inputs move the mean taps by
  21 uV within a phase and 41 uV across phases (kickback of the round's
  decisions), past the 20 and 40 uV the check allowed. (2) A latch's trip
  point moves with the inputs of the cycles before it by 0.1 to 0.3 mV (T12's
  third round at 0.1 mV steps, against the round before; T7's trip read
  -48.16 mV in the +-20 mV search and -48.43 in the +-80 mV one), so a last
  round at one edge is that memory, not a trip point far away. (3) The wide
  search ends 0.47 mV wide, so its trip point can sit 0.3 mV from where the
  delay run's alternating pattern trips, and 0.5 mV of overdrive then does
  not toggle the latch.
- Fix: slice_trip prints each tap difference at the run's operating point
  (optap_tj; no input level moves it) and measure/model_post.py holds those
  to 3 uV over every round: in that run and in CI's run of f13ad35 they
  were identical in all nine rounds of each draw and 150 to 440 uV apart
  from one draw to the next. A
  target outside its first round's levels is searched over +-80 mV without
  the delay and AC runs and then again over +-20 mV about what that found;
  a later round at one edge is accepted with a note (scripts/model_bench.py,
  search). CI's run of f13ad35 noted T5 in the nominal search and T13 in
  one mismatch sample, and model4_enob read 3.89 (limit 3.6).

## model: a parameter missing from bukflash_params.svh took a default (tests/test_model.py, model in Icarus)
- Seen: a 4-bit parameter file without BK_I_TAU4 compiled and ran.
- Cause: Icarus reads an undefined macro as nothing, with no warning unless
  it stops the parse; `.TAU(`BK_I_TAU4)` became `.TAU()`, which takes the
  parameter's default. The 3-bit model had the same hole (a missing
  BK_TAU3 took 0.02 ns). Only a missing file stopped the compile.
- Fix: the preamp's and latch's parameters have no defaults, so an empty
  override is an error; tests/test_model.py removes one 3-bit and three
  4-bit macros in turn and expects the compile to fail.

## A bench run on a stale slice layout (model_sine4, tt, `signoff sim` in a working tree)
- Seen: the slices that a `signoff sim` of model_sine4 extracted had 2.25 um
  band caps and the unsplit latch pair, where the tree draws 2 um and the
  split pair; CI's run of the same commit extracted the new ones.
- Cause: `signoff sim` extracts whatever build/layout/*.gds holds, and
  that folder had last been built before a1f927c (the layout changed in
  other working trees since). `make sim` and `make signoff` rebuild it
  first; a bare `signoff sim` does not.
- Fix: benches run through `make sim BENCH=... CORNER=...` (or after
  `make layout`); the stale run's figures are not quoted as the design's
  (docs/model.md quotes CI's run).

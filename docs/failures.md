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

## Preamplifier gain 3.2 V/V in the first cut (preamp_ac, tt, schematic; helper run)
- Cause: stage 2 wide at L = 0.15 um with a high output conductance, and RX small.
- Fix: stage 2 w = 6 l = 0.25, a larger RF, RX set by V(X) headroom: gain 7.7 (k = 0) and 6.1 (k = +3) at tt.

## Preamplifier bandwidth 15% low with narrow resistors (preamp_ac, tt, schematic; helper run)
- Cause: resistors at w = 0.5 and 1 um carry more parasitic capacitance per ohm than needed, and those widths are not ones the kit's generator draws.
- Fix: resistors at drawable widths (RF 0.35, RL 0.69, R_S and RX 1.41 um): bw 699 MHz at tt.

## V(OP) under 1.1 V at ss_hot (preamp_ac, ss_hot, schematic; helper run)
- Cause: RL centred on tt; res_high_po's spread and the supply corner move the output common mode by about 0.25 V.
- Fix: RL = 14.2 kohm: V(OP) 1.13 V at ss_hot, 1.38 V at ff_hot, inside the StrongARM's working range (sa_range, 1.05-1.5 V).

## Comparator noise over 0.8 mV at ss_hot and ff_hot (comp_noise, schematic, .noise estimate) - still missed
Limit 0.8 mV rms. Attempts, each a run of comp_noise or of the preamp alone at k = +3:
1. Split tails, 100 uA a stage-1 pair: 1.5 mV at tt. Cause: the split tails' noise reaches the input through R_S/2, and the unit tail device shows about twice the usual thermal noise in .noise.
2. One tail per pair (tail noise and mismatch common mode) and 160 uA a pair: vn_mv 0.793 tt, 0.727 ss_cold, 0.800 ss_hot, 0.946 ff_hot (CI's signoff run). Kept.
3. More preamp current (helper runs of the preamp alone): 0.48 mA a preamp gave 0.78 mV at tt, 0.56 mA gave 0.72 mV at tt, putting the preamps alone at 7.1 mW against the 8 mW row; not adopted. ff_hot stays the worst corner (gain 5.3 against 6.1 at tt, and more thermal noise).
Best figure: 0.946 mV at ff_hot. Next step: more stage-1 gain (Gm1 x RF) so that stage 2, the largest contributor (0.39 mV), shrinks, and a look at the ladder's tap noise (0.23 mV), which a capacitor across each tap pair would filter at some cost in wake-up. Listed in signoff/pending.

## enc_spice stopped with "Timestep too small" (enc_spice, tt and ff_hot, schematic; helper run)
- Seen: the run stopped at 72 ns at the clock source's falling edge with a
  10 ps step, so the last code check never ran and enc_ok read 0 although
  every code was right.
- Cause: an ngspice step failure at the clock source's edge with a 10 ps
  step and pulse times computed from {1/fclk}; not fully explained.
- Fix: literal clock times and a 20 ps step; the run finishes at all four corners.

## enc_spice checked an edge past the end of its run (enc_spice, tt; helper run)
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

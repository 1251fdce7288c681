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

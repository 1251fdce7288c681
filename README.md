# bukflash

A 3-bit, 250 MS/s flash ADC hard macro on SKY130 (1.8 V core devices) for the
wideband receive path of a baseband data chip: seven comparator slices, each
a differential Cherry-Hooper preamplifier, a StrongARM latch and a NAND SR
latch, on a res_high_po reference ladder, with a mirror bias that powers down,
a gated clock driver, and a bubble-correcting thermometer-to-binary encoder on
sky130_fd_sc_hd. Input: differential, 1.1 V common mode, 0.8 V peak-to-peak
differential full scale, 100 mV LSB (MODE4 low), or 4 bits, 50 mV LSB4, by
interpolating between the preamplifiers (MODE4 high). Output D[3:0],
MSB-aligned (3-bit mode: D[3:1], D0 = 0), registered, two cycles
of latency. PD = 1 powers the macro down and cuts every static current, the
ladder's included.

Status: every part of the specification is built, and every row of it is
met, the comparator noise included: the slices are sized by threshold in
four drawn variants (the outer slices k = +-3 with more current and their
band held by MIM capacitors, the inner ones with less degeneration and less
current), the ladder is 10 kohm and the bias block's two 160 uA branches are
gone, so the noise (.noise estimate) reads 0.52-0.72 mV at the four corners
and 0.78 mV at the worst crossing, at 7.85 mW. Every slice
variant is drawn (layout/, Magic Tcl on the kit's device generators),
extracted and placed back, so every row of the whole ADC runs on extracted
slices; the real-number model (model/) takes its parameters from the
bench's own slice runs and is compared with the transistors; the encoder
goes through the kit's stock OpenROAD flow (flow/); four planted faults are
caught. A 4-bit interpolating mode (MODE4) is built beside the 3-bit one.
Not met, each in signoff/pending with its best figure: the 4-bit mode's
power, 8.88 mW against 8 mW; and, with the 4-bit mode's loads on every
preamp output, three preamp rows at res-high crossings (the band spread
1.185 against the project's 1.15, the outer slice's band 489.8 MHz against
500, the delay match 24.5 ps against the project's 20). The datasheet is
docs/datasheet.md.

## Block diagram

```
 VINP/VINN --50R--+-------------------------------------------------+
                  |   slice k = -3..+3 (7x)                         |
 VREFP -50R- [ladder] --T(4+k),T(4-k)--> [preamp: Cherry-Hooper] -> [StrongARM] -> [NAND SR] --TH(k+4)--> [encoder] --> D[2:0]
 VREFN -50R-      ^ PD                         ^ VBN                  ^ CLKI                                ^ CLKI, PD
 IBIAS -------> [bias] --VBN--------------------+                     |                                     |
 CLK --50R----> [clkdrv] --CLKI (low in PD)---------------------------+-------------------------------------+
 PD ----------> bias, ladder switch, clkdrv, encoder reset
```

| block | file | what it is |
|---|---|---|
| preamp | spice/preamp.spice | stage 1: input pair and reference pair (degenerated, one tail each) summed on X/XB with res_high_po loads RX; stage 2: shunt-feedback pair (RF from OP/ON to X/XB, loads RL) |
| strongarm | spice/strongarm.spice | clocked NMOS-input latch, reset high while CLKI is low, no static current; one subcircuit a main input-pair width (strongarm_w3 in `slice`, strongarm_w2 in the inner variants: the pair shares the gate area of one w=4 l=0.2 pair on each preamp output with the 4-bit mode's interpolating halves) |
| srlatch | spice/srlatch.spice | two cross-coupled NAND2 behind matched input buffers (no state-dependent load on the latch) |
| slice | spice/slice*.spice, spice/preamp*.spice, layout/slice.tcl | preamp, StrongARM and SR latch joined: Q = 1 when VINP-VINN is above its tap difference; `slice VDD VSS INP INN RP RN VBN CLKI Q QB OP ON`, OP and ON the preamp's outputs for the 4-bit mode's latches (met4 pins on the top edge over the latch). Four variants by threshold, each its own cell: `slice` (k = +-3, spice/preamp.spice), `slice_k2` (k = +-2), `slice_k1` (k = +-1), `slice_k0` (k = 0); a slice k < 0 is its positive variant with RP and RN exchanged. Drawn: layout/preamp.tcl (common-centroid stage-1 pairs with dummies, mirror-symmetric X/XB, MIM band caps on OP/ON), layout/latch.tcl (StrongARM over the SR latch on one axis, every shape a mirror pair), layout/slice.tcl (the top), one variant a size file in layout/variants/; picture of the outer variant in docs/slice_layout.png |
| ladder | spice/ladder.spice | eight equal res_high_po segments, 10 kohm, pfet power-down switch at the VREFP end; the two end segments split in half (each half two unit segments in parallel) for the end taps TL, TH (+-175 mV from the middle) |
| interp | spice/interp.spice | 4-bit mode: `interp VDD VSS AP AN BP BN CLKI4 Q QB`, a StrongARM at half the main latch's width whose input pair is split into two halves (w=1 l=0.2) on two adjacent preamps' outputs, with its SR latch; trips where (AP-AN) + (BP-BN) = 0, half way between the two thresholds. interp_end (3:1, extrapolating) is kept for the record of the end decision only |
| slice_end | spice/slice_end.spice, spice/preamp_end.spice | 4-bit mode: the end slice at +-350 mV, the outer preamp at quarter scale (off with MODE4 low) on the ladder's end taps, with an interp latch on its outputs (design review D5: an extrapolating latch erred -0.28 to -0.42 LSB4 inward at every corner and crossing, benches/end_trip.sp) |
| bias | spice/bias.spice | 20 uA bench current copied 1:1 into a 2-unit VBN diode (60 uA at rest with the bench's 20 uA); for about 40 ns after PD falls a 28-unit generator behind a switch drives VBN, then lets go (a keeper holds its timer off at rest); PD opens the IBIAS path and clamps VBN |
| clkdrv | spice/clkdrv.spice | latch-based clock gate (its enable moves only while CLK and a delayed CLK are low, so no runt CLKI pulse at any phase of PD) and a tapered inverter chain into seven latches and the encoder; CLKI4 for the 4-bit mode's eight latches from a second gate of the same build (enabled by PD low and MODE4 high) on the same delayed clock, through a chain scaled to its load; CLKI4 stays low in 3-bit mode |
| encoder | rtl/encoder.sv, spice/encoder.spice | `encoder CLKI PD MODE4 T[15:1] D[3:0]`: falling-edge raw register; over a full cycle the 3-bit path (majority of three and ones count on the slices' even inputs T[2m]) and the 4-bit path (majority of three over the 15 bits, then a count of one half chosen by c[10:6]) side by side; the mode select in the half cycle before the rising-edge retime. D is MSB-aligned (3-bit mode: D[3:1] the code, D0 = 0); MODE4 and PD's release synchronised, the code valid from the fourth rising edge after a MODE4 change. The SPICE netlist of kit cells is generated by scripts/gen_encoder_spice.sh |
| top | spice/bukflash.spice | `bukflash VDD VSS VINP VINN VREFP VREFN IBIAS CLK PD MODE4 D0 D1 D2 D3`, a plain netlist of the blocks: seven slices, six interpolating latches on their OP/ON, two end slices, the encoder |

## Results

Every figure below is from `signoff` (ngspice; the model in Icarus; the
encoder flow in OpenROAD), at the corner named, in CI's run of .ci/run in a
fresh clone (commit f13ad35; 97 minutes of wall time and 547 minutes of CPU
on 8 cores, with every bench sharing the cores). The netlist column says what was simulated: "extracted" is the
four drawn slice variants (layout/, extracted by signoff, capacitance only)
with the ladder, bias, clock driver and encoder from their schematics.
Corners: tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C),
ff_hot (1.89 V, 85 C). A slice row is the worst over the four slices
k = 0..+3, one of each variant, unless it names one. The noise figure is a
.noise estimate (ngspice has no periodic noise analysis) and is labelled as
one; the offset is untrimmed (the macro has no trim).

| row (limit) | tt | ss_cold | ss_hot | ff_hot | bench, netlist | status |
|---|---|---|---|---|---|---|
| preamp -3 dB bandwidth into its latch (>= 500 MHz; stretch 750) | 603 | 540 | 504 | 689 | preamp_ac, extracted (slice.toml: each variant's own) | met; stretch missed |
| preamp gain (>= 4 V/V) | 6.08 | 6.44 | 5.94 | 5.32 | preamp_ac, extracted | met |
| preamp peaking (<= 1 dB) | 0 | 0 | 0 | 0 | preamp_ac, extracted | met (overdamped) |
| step overshoot, feedback stability (<= 15 %) | 0.27 | 0.38 | 0.25 | 0.15 | preamp_step, extracted | met |
| comparator noise, .noise estimate (<= 0.8 mV rms) | 0.611 | 0.519 | 0.648 | 0.723 | comp_noise, extracted | met; 0.777 at the worst crossing |
| inner variants' band over the outer's (<= 1.15, project row) | 1.10 | 1.12 | 1.08 | 1.07 | preamp_ac, extracted | met; 1.185 and 1.160 at two crossings (pending) |
| variants' delay at 120 MHz against the outer's (<= 20 ps, project row) | 5.4 | 7.9 | 14.2 | 10.0 | preamp_ac, extracted | met; 24.5 at one crossing (pending) |
| comparator offset sigma, k = +3, 30 fixed-seed samples (<= 10 mV) | 5.85 | 5.72 | 5.98 | 6.19 | comp_offset, extracted with mismatch | met |
| offset sigma, k = +2 / +1 / 0 slices (<= 10 mV, project rows) | 6.95 / 6.46 / 5.96 | 6.67 / 6.24 / 5.67 | 7.16 / 6.55 / 6.13 | 7.21 / 6.92 / 6.40 | comp_offset, extracted with mismatch | met |
| k = 0 slice's trip with no mismatch (+-0.3 mV, project row) | 0.029 | 0.029 | 0.029 | 0.088 | comp_offset nominal run, extracted | met |
| worst transition error, slow ramp (<= 0.35 LSB) | 0.041 | 0.041 | 0.041 | 0.043 | adc_ramp, whole ADC, extracted | met (resolution 0.044 LSB a step) |
| codes > 1 LSB off, 121 MHz full-scale sine (0) | 0 | | | | adc_sine, whole ADC, extracted | met |
| wrong codes after full-scale overdrive (0, project row) | 0 | 0 | 0 | 0 | adc_recover, whole ADC, extracted, 28 samples | met |
| active power (<= 8 mW) | 7.85 | | | | adc_sine, whole ADC, extracted | met |
| wake-up from a PD release, worst of four phases (<= 8 cycles) | 6 | 6 | 6 | 5 | adc_wake, whole ADC, extracted | met |
| power-down current, VDD + IBIAS source + VREFP (<= 5 uA) | | | | 4.07 | adc_pd, whole ADC, extracted | met |
| VBN overshoot after PD release (<= 5 mV, project row) | 0.05 | 0.06 | 0.06 | 0.05 | bias_tran, seven extracted slices | met |
| VBN ripple, clock running (<= 1 mV, project row) | 0.22 | 0.20 | 0.20 | 0.31 | bias_tran, seven extracted slices | met |
| VBN after a supply ramp with PD low (>= 0.6 V, project row) | 0.757 | 0.798 | 0.754 | 0.719 | bias_start, seven extracted slices | met |
| latch decision, CLKI to Q at 0.5 mV (<= 1.05 ns, the encoder's SDC) | 0.60 | 0.89 | 0.87 | 0.48 | slice_tdec, extracted, one slice of each variant | met |
| input capacitance, VINP with VINN at AC ground, single-ended drive (reported; more under differential drive) | 217 | 216 | 216 | 219 fF | adc_cin, whole ADC, extracted | reported |
| slice area (reported) | 4344 um2 (92.6 x 46.9 um); slice_k2 2790, slice_k1 and slice_k0 2834 | | | | slice.toml, drawn | reported |
| encoder bench: failures (0), patterns (>= 128) | 0, 128 | | | | enc_bench, RTL in Icarus | met |
| model against transistors, worst transition level (<= 0.1 LSB) | 0.044 | | | | model_tt: model, and whole ADC extracted | met (one ramp step) |
| model ENOB, 119.87 MHz full-scale sine (stretch >= 2.7 bits) | 2.94 | 2.95 | 2.96 | 2.94 | model_sine, model | met |
| encoder setup / hold slack, slow ss_100C_1v60 (>= 0 ns) | 0.034 / 0.597 | | | | enc_flow, routed and extracted, 5% derate | met |
| encoder setup / hold slack, fast ff_n40C_1v95 (>= 0 ns) | 0.828 / 0.156 | | | | enc_flow, routed and extracted, 5% derate | met |
| encoder routing and antenna violations (0) | 0 | | | | enc_flow | met |

The 4-bit mode (signoff/mode4.toml, rows of the project's own; the same
run of CI, tt, extracted slices): 0 codes more than
1 LSB4 off on the 121 MHz full-scale sine (adc_sine4), the new mode's code
at the third rising edge after a MODE4 change (adc_mode; limit 4), the
encoder exact on every thermometer code and single bubble of all 2^15
inputs (enc4_bench), the model's 4-bit ENOB 3.89 against 3.6
(model_sine4), and 8.88 mW against the 8 mW row (pending; the 3-bit mode
reads 7.85 mW). The 4-bit slow ramp runs outside CI (`make
ramp4-corners`, about 40 minutes of one core a run): 0.093 LSB4 worst at
tt, 0.125 at ss_cold, 0.093 at ss_hot and ff_hot, against 0.5. docs/datasheet.md has the mode's pins, thresholds and
figures.

The drawn slices (signoff/slice.toml): DRC 0 in KLayout and in Magic, LVS
match and an extracted bandwidth row for each of the four variants, met
(603-662 MHz tt, 504-542 ss_hot), SIGNOFF OPEN: the band rows carry the
interpolating halves from interp's schematic, as interp is not drawn yet
(pending). bukflash.toml: SIGNOFF PASS. mode4.toml: SIGNOFF OPEN on the
4-bit power.
At the crossings (signoff/crossings.toml, extracted slices) every row is met
but the band spread at ff_cold_hi_rhi and ff_cold_lo_rhi, the band at
ff_hot_lo_rhi and the delay match at ff_cold_hi_rhi (SIGNOFF OPEN, pending);
the noise reads 0.48-0.78 mV there;
the whole ranges (24 corners of process, supply, temperature and passives,
`make ranges`) are in docs/ranges.md. The ramp's transition levels are
read at 4.4 mV (0.044 LSB) a sample. comp_offset finds each sample's trip
point by successive approximation (eleven one-cycle steps, 0.06 mV). The
four planted faults (tests/faults/: the ladder's power-down gate tied to
VSS, RX of the outer variant drawn at twice its length, one ladder segment
typed with two digits swapped, the encoder's bubble correction made a
pass-through) are each caught by their row in CI's run. The design-review
findings and the runs that answer them are in docs/review.md; the
datasheet, with its plots and the table of every row, is docs/datasheet.md.

## Commands

Two commands set up a fresh machine and run; both install the Python packages
that measure/ and the datasheet script import (`make setup`: numpy, pytest,
matplotlib) and draw the slice (`make layout`). The EDA tools (ngspice,
Yosys, Icarus Verilog, Magic, KLayout, OpenROAD with OpenROAD-flow-scripts
in `$FLOW_HOME`, signoff) and the kit under `$PDK_ROOT` come with the
machine.

    make ramp     # the main job: the whole ADC at tt, extracted slice, converting a slow ramp; prints each transition's error
    make test     # the tests: measure/ unit tests, the generated-netlist check, the slice's layout, then `signoff run` on each configuration in signoff/

`make sim BENCH=preamp_ac CORNER=ss_cold` runs one bench at one corner;
`make layout` builds build/layout/<variant>.gds from layout/slice.tcl for
every size file in layout/variants/ (never committed; `slice` is the outer
variant, and how to add one is in the top comment of layout/slice.tcl), and
`make layout-png` redraws docs/slice_layout.png from build/layout/slice.gds.
`make flow` runs the encoder through the OpenROAD flow (build/flow).
`make capcorner` runs the extracted slices with their wiring capacitors
scaled to the cap corners (preamp_ac at ss_hot x1.19, comp_noise at ff_hot
x0.81, against the same runs unscaled; docs/review.md, E3), `make ranges`
runs comp_noise and preamp_ac at the 24 combinations of process, supply,
temperature and passive corner (at most RANGES_JOBS at once, default 2) and
writes docs/ranges.md, and `make noise-contrib` prints the comparator
noise by contributor at the worst corner (NC_CORNER, default
ss_hot_lo_rlo); none is in CI. They take the slice cells from SLICES
(default every variant in layout/variants/).
`make datasheet` redraws the datasheet's plots and table (docs/) from the
run folders that `make test` leaves under build/signoff/. `make
model-linearity` runs the model's long linearity record (200 mismatch
draws; not in CI), recorded in docs/datasheet.md.

## Sign-off

The project needs the sign-off command `signoff`, installed on the machine
(read `signoff help`); it is the project's sign-off and the project writes
no check of its own for what it checks. `make test` ends with its verdict:
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending` with its reason; it is not a sign-off.
The locked limits are in `signoff/bukflash.limits.toml`, an exact copy of the
specification's; `signoff/bukflash.toml` adds the cells (the four slice
variants, each from its layout, and the ladder, bias and clock driver), the
benches, the project's own rows and the planted faults. `signoff/slice.toml`
(kind analog) holds the drawn slice variants: DRC in KLayout and Magic, LVS,
extraction, and each variant's preamp bandwidth at every corner.
`signoff/crossings.toml` runs the slices' short benches at the crossings of
the ranges (transistors against passives, supply and temperature extremes;
each crossing where the whole ranges, docs/ranges.md, found a row missed or
the worst noise or bandwidth) with the specification's limits, a row at
each crossing.

## Layout of the repository

- spice/: one block a file, hand-written, except spice/encoder.spice (generated).
- benches/: plain ngspice decks, one a bench; adc_fixture.inc is the whole-ADC bench fixture.
- measure/: Python that turns waveforms and reports into figures (transitions, codes, recovery, wake-up cycles, ENOB and spectrum, noise contributors, the model bench's parameters, the flow's slacks, the datasheet's table); tests/ holds its tests and tests/cases/ their inputs.
- rtl/, tb/, scripts/: the encoder, its self-checking Icarus bench, and the scripts that build and check it; scripts/model_bench.py (the model's command benches), scripts/datasheet.py (`make datasheet`).
- model/: the real-number SystemVerilog model and its Icarus bench; docs/model.md gives its equations. benches/model/: the model bench's slice deck.
- flow/: the encoder's OpenROAD flow script, its configuration and SDC.
- layout/: the slice's Magic Tcl scripts and its variants' size files (layout/variants/); scripts/layout_png.py draws its picture through KLayout's Python module.
- docs/ranges.md: comp_noise and preamp_ac over the whole ranges (generated by scripts/ranges.py, `make ranges`).
- tests/faults/: the planted faults, patches that signoff applies to a copy (each says so in its first lines).
- docs/datasheet.md: the datasheet, with docs/datasheet_table.md (generated) and its plots.
- docs/review.md: the design-review findings and the runs that answer them; docs/failures.md: design failures, cause and fix; docs/design_review.rst: the second review's cases.

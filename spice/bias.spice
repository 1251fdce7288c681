* bukflash bias: VBN for every tail of the seven slices, from the bench's
* 20 uA into IBIAS, with a wake boost. Hand-written.
*
* At rest VBN comes from a 1:1 copy of the bench current: IBIAS into a
* 2-unit diode (NIB), a 2-unit nfet mirror into a pfet diode (NP), a pfet
* 1:1 mirror into a 2-unit VBN diode. 60 uA in all with the bench's 20 uA,
* against 340 uA for the 1:8 mirror it replaces (two 160 uA branches).
* Unit device of the whole macro: nfet w=2 l=0.5 at 10 uA (Vov about 0.2 V
* at tt); every diode and mirror here runs at that density, so VBN is the
* tails' own gate voltage for 10 uA a unit.
*
* Wake boost. A 2-unit VBN diode fed 20 uA charges VBN (the tails' gates
* about 3.2 pF, 4.6 pF with the decoupling below: an AC run of the node at
* 1 GHz, tt, seven extracted slices) in tens of ns. From PD's fall until a
* timer ends (about 40 ns), a generator copies the bench current 14 x 2 =
* 28 times into a 28-unit diode of its own (node Y, 280 uA, 1/gm about
* 0.35 kohm) and a switch S joins Y to VBN. Y and VBN settle to the same
* voltage (both diodes at 10 uA a unit), so S carries no current when the
* timer opens it: VBN is not stepped however far the two branches' currents
* differ, and the generator is switched off a few ns later behind the open
* switch. The ordering is by threshold on one timer ramp: S opens as T
* crosses 0.77-0.84 V, the generator stops at 0.86-0.94 V, 0.9-5.6 ns later
* (bias_tran, scratch runs at the four corners; 0.9 ns at ss_cold).
* No self-biased loop: every current is a copy of IBIAS, and PD clamps every
* node, so there is no start-up state.
*
* Power-down opens the IBIAS path, clamps NIB, VBN, Y and the timer to VSS
* and NP, NPB to VDD: no static current in PD. The timer's inverters sit at
* the rails in PD and at rest.
*
* Figures (signoff sim; seven extracted slices as load, this schematic):
*   bias_tran, tt / ss_cold / ss_hot / ff_hot: VBN settled 0.7574 / 0.7984 /
*   0.7539 / 0.7193 V (the 1:8 mirror's within 0.04%); within 2% 12.2 /
*   14.7 / 13.4 / 11.5 ns after the release (17.1-18.2 before); overshoot
*   0.04 mV; clocked ripple 0.55 / 0.42 / 0.50 / 0.73 mV peak-to-peak; VDD
*   at rest 3.47 mA at tt against 3.74.
*   adc_wake, worst of four PD phases: 5 / 6 / 6 / 5 cycles (6 / 7 / 6 / 6
*   before); adc_pd at ff_hot 2.33 uA; adc_sine at tt 7.30 mW (7.78 before).
*   Two slices more on VBN (29% more load, a scratch copy of bias_tran):
*   16.9 ns at ss_cold, 0.75 mV ripple at ff_hot.
* Attempts that failed on the way: docs/failures.md.
.subckt bias VDD VSS IBIAS PD VBN

* ---- PD inverter and the IBIAS switch (design review R8) ----
* PDB high when active.
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Series switch in the IBIAS path: on when active (gate at VDD, source near
* 0.75 V; w=4 drops under 20 mV at 20 uA); open in PD, so the bench's
* always-on source collapses to leakage.
XMS1 IBIAS PDB NIB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- Input diode ----
* Two unit fingers at 10 uA each. nf=2: drain strip shared in the middle.
XM0 NIB NIB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* PD clamp on NIB.
XMC0 NIB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Release kick: K is charged to VDD in PD (XMKP) and shared onto NIB at the
* release (XMKS), which 20 uA alone would take about 5 ns to charge (18
* unit gates). 40 fF (w=2.5 l=2 MOS cap) lands NIB below its settled value
* at the slow corners and about 20 mV above it for 1 ns at ff_hot, while
* VBN is still near VSS. XMKS stops conducting once NIB nears VDD - Vth.
XMKP K PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKS K PDB NIB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCK VSS K VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* ---- Rest chain: 1:1, 20 uA a branch ----
* nfet mirror, two unit fingers (20 uA into NP).
XM1A NP NIB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* pfet 1:1 mirror at the old mirror's density (5 uA/um, Vov about 0.3 V),
* so VBN's drain keeps the pfet in saturation down to 1.71 V.
XMP0A NP NP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1A VBN NP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBN diode: two unit fingers at 10 uA each (1/gm about 5 kohm at rest).
XMDA VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* PD clamps: NP to VDD, VBN to VSS (w=2: discharges 4 pF in a few ns).
XMCP NP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBN decoupling, about 1 pF (nfet MOS cap, 120 um2; l=1 in 24 fingers so
* the channel's resistance stays near 10 ohm): the tails' clock kickback is
* a charge, so its ripple falls as VBN's capacitance rises: 0.94 mV
* peak-to-peak at ff_hot without it (a scratch run of bias_tran), 0.73 with
* it, against the 1 mV limit.
XCD VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=1 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* ---- Wake generator: on from the release until the timer ends ----
* nfet mirror, 14 unit fingers (140 uA) whose gate G1B follows NIB through
* XMG1 while BST2 is high and is clamped to VSS by XMG2 at rest. A gate
* switch, not a source switch: opening M1B's source moved about 13 fC of
* its gate charge onto NIB, which the rest chain copied onto VBN (+4 mV,
* docs/failures.md). XMG1 is lvt, w=2: it passes NIB (0.72-0.80 V) with
* VDD on its gate at ss_cold (svt at w=0.42 stalled 0.1 V short).
XMG1 NIB BST2 G1B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG2 G1B CB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM1B NPB G1B VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64
* pfet 1:2 mirror at the same 5 uA/um: 140 uA in, 280 uA into Y.
XMP0B NPB NPB VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
XMP1B Y NPB VDD VDD sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
* NPB to VDD at rest (BST2 low) and in PD (PDB low): MP1B off.
XMCB1 NPB BST2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCB2 NPB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Generator diode: 28 unit fingers at 10 uA each, the tails' density, so Y
* settles where VBN does. At rest it only discharges Y (no supply into it).
XMDB Y Y VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=28 ad=8.12 as=8.70 pd=64.12 ps=68.7
XMCY Y PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Switch S, Y to VBN, gate BST. lvt, w=20: about 0.26 kohm at ss_cold and
* 0.1 kohm at tt with VBN near 0.8 V, under Y's own 0.35 kohm (an svt
* switch of w=10 was 2.5 kohm at ss_cold and left VBN lagging Y by 20 mV).
XMS VBN BST Y VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* Half-size dummy on VBN, channel formed by BSTX (BST inverted) just after
* S opens: takes back S's channel charge on the VBN side.
XMSX VBN BSTX VBN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- Timer ----
* T is charged from VDD by a pfet at the rest chain's density (w=0.6,
* about 5 uA, a copy of IBIAS) into about 250 fF (pfet MOS cap, in
* inversion while T is under 1.1 V), and clamped to VSS in PD. S opens as T
* crosses about 0.8 V, about 40 ns after the release at tt; at rest T sits
* at VDD and the pfet carries nothing.
XMT T NP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=2.38 ps=2.38
XCT VDD T VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCT T PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Keeper: a weak pull-up of T (w=0.42 l=20, about 0.65 uA at tt), off in PD.
* Without it a macro that never sees PD has no DC state for T but the
* leakage's: a DC operating point with T half way (0.87 V) kept the
* generator's gate switch and its clamp both half on, which sank the bench
* current from NIB and held VBN at 3 mV (comp_offset, ff_hot, mismatch
* samples 15 and 20; docs/failures.md). With it T rests at VDD; it shortens
* the timer by about a tenth.
XMTK T PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* S's gate: T -> A -> AB -> BST. XI1 is long and narrow (l=1, w=0.42): T
* ramps through its threshold for a few ns, and the small device keeps the
* crowbar current of that time small. XI3's weak pull-down (w=0.42 l=0.5)
* turns S off slowly enough for most of its channel charge to leave
* through Y: BST falls 90-10% in 0.38-0.64 ns over the four corners.
XI1P A T VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1N A T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2P AB A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N AB A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI3P BST AB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3N BST AB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI7P BSTX BST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI7N BSTX BST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Generator enable: T -> C -> CB -> BST2. XI4 is skewed (pfet w=1 l=0.5,
* nfet l=2) to a threshold above XI1's, so the generator stops after S has
* opened (T at 0.86-0.94 V against 0.77-0.84 V).
XI4P C T VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4N C T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI5P CB C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI5N CB C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI6P BST2 CB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI6N BST2 CB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Estimated wire load: VBN runs the length of seven slices.
CwVBN VBN VSS 50f
CwNP NP VSS 10f
.ends bias

# encoder.sdc: timing constraints of the encoder (rtl/encoder.sv) in the
# stock OpenROAD flow (flow/config.mk). Units are those of the Liberty read
# first: ns and pF. Read at every step of the flow, with the slow
# (ss_100C_1v60) and fast (ff_n40C_1v95) sky130_fd_sc_hd corners loaded in
# one session.
#
# Port delays count from the CLKI edge at the encoder's CLKI port. The SR
# latches that drive T[15:1] and the flip-flops that read D[3:0] hang on the
# same CLKI net from the clock driver, so the port is their common clock
# point; the encoder's own clock tree is then timed as it is built (its
# latency delays the capture of T and the launch of D alike).

current_design encoder

# ---- clock: CLKI at 250 MHz ----
set clk_period 4.0
create_clock -name CLKI -period $clk_period [get_ports CLKI]
# Jitter of the gated clock driver and the skew between the slices' latch
# clock pins and this port, a margin of its own on top of the derate.
set_clock_uncertainty -setup 0.10 [get_clocks CLKI]
set_clock_uncertainty -hold 0.05 [get_clocks CLKI]

# ---- on-chip variation: 5% on cells and nets, early and late ----
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- drivers: the transition that each input really gets ----
# CLKI: the clock driver's last inverter (spice/clkdrv.spice, XMN3/XMP3:
# nfet 10 um, pfet 20 um), about the size of the kit's inv_16.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_16 -pin Y [get_ports CLKI]
# T[15:1]: each SR latch's output NAND (spice/srlatch.spice: pfet 1 um, two
# series nfets 1 um), about the kit's nand2_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports {T[*]}]
# PD: a plain logic output of the chip, a buf_2.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports PD]

# ---- T[15:1]: decisions of the comparator slices and the 4-bit mode's latches ----
# T changes after each rising CLKI edge by the slice's decision time, CLKI
# (at the latch pin) to Q of the SR latch. The slowest is 0.907 ns at
# ss_cold (slice_tdec.slice_tdec_ns: the extracted k = 0 slice with its
# ladder and bias, 0.5 mV past its own trip point, Q falling, Q loaded by
# 8 fF and a dfrtn_1 D input; 0.838 ss_hot, 0.601 tt, 0.500 ff_hot). The
# constraint takes that figure plus 0.1 ns for the wire from the slices to
# this block and a slice re-drawn a little slower, rounded up to 0.05 ns:
# 1.05 ns (design review E2; the schematic latch alone, sa_range, gave 0.52).
# The earliest change: the fastest decision at 0.5 mV is 0.40 ns (ff_hot,
# Q rising, slice_tdec); a large input decides sooner, so 0.1 ns is taken.
# T is read on the falling edge, half a cycle away, so the hold check barely
# depends on it.
set_input_delay -clock CLKI -max 1.05 [get_ports {T[*]}]
set_input_delay -clock CLKI -min 0.10 [get_ports {T[*]}]

# ---- PD: asynchronous power-down ----
# PD resets every register at once (assertion, no clock needed); its release
# reaches the synchroniser rs1/rs2 (rtl/encoder.sv), whose recovery and
# removal checks are timed with this input delay as if PD came from a
# register on CLKI's rising edge with a wire behind it. The data registers
# leave reset on rs2, a register on CLKI, so their recovery and removal are
# timed inside the block. PD's assertion also clears D through the reset
# arcs: that path is timed to D's output delay as well (D reads 0 at the
# next rising edge after PD).
set_input_delay -clock CLKI -max 1.00 [get_ports PD]
set_input_delay -clock CLKI -min 0.00 [get_ports PD]
# No hold or removal check from PD: its release is asynchronous to CLKI by
# design, and the synchroniser is what makes it safe. rs1 may go metastable
# and rs2 resolves it; rs2 itself leaves reset with rs1 still 0 on its D, so
# it cannot. Without this, hold repair delays PD by two 1.2 ns delay cells
# (a first flow run), which also slows its assertion. Setup and recovery from
# PD, and removal on the data registers (from rs2), stay timed.
set_false_path -hold -from [get_ports PD]

# ---- MODE4: asynchronous mode pin ----
# MODE4 may change at any time and reaches only the first flop of its
# two-flop synchroniser (ms1, rtl/encoder.sv), like PD's release: timed for
# setup as if it came from a register on CLKI's rising edge with a wire
# behind it, with no hold check (the synchroniser makes its release safe, and
# hold repair would only delay it).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports MODE4]
set_input_delay -clock CLKI -max 1.00 [get_ports MODE4]
set_input_delay -clock CLKI -min 0.00 [get_ports MODE4]
set_false_path -hold -from [get_ports MODE4]

# ---- D[3:0]: into the next stage's flip-flop, clocked by CLKI's rising edge ----
# Load: one sky130_fd_sc_hd__dfxtp_1 D input. Its capacitance is 0.001578 pF
# in sky130_fd_sc_hd__ss_100C_1v60.lib and 0.001765 pF in
# sky130_fd_sc_hd__ff_n40C_1v95.lib (cell sky130_fd_sc_hd__dfxtp_1, pin D,
# "capacitance", $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib); the larger
# is taken. The wire to that flip-flop belongs to the chip's floorplan and is
# not in this load.
set_load 0.001765 [get_ports {D[*]}]
# Output delay: the next stage's setup and hold, dfxtp_1's setup_rising and
# hold_rising tables (index_1 the clock's transition, index_2 D's). Setup at
# ss_100C_1v60: 0.26 ns (fall_constraint) and 0.12 ns (rise_constraint) with
# 10 ps on both, about 0.3 ns with 0.2 ns on both; 0.40 ns is taken. Hold
# with 10 ps on both: -0.10 and -0.07 ns at ss_100C_1v60, -0.035 and
# -0.016 ns at ff_n40C_1v95, whose table reaches 0.014 ns at most; a hold of
# 0.05 ns is taken.
set_output_delay -clock CLKI -max 0.40 [get_ports {D[*]}]
set_output_delay -clock CLKI -min -0.05 [get_ports {D[*]}]

# config.mk: the encoder (rtl/encoder.sv, top encoder) in the stock
# OpenROAD-flow-scripts Makefile on sky130hd. Read by flow/enc_flow.sh, which
# sets BUKFLASH_ROOT (the project's root) and WORK_HOME (build/flow, or the
# bench's run folder under signoff), so that everything the flow writes lands
# there and nothing in $FLOW_HOME or the repository.
export DESIGN_NAME     = encoder
export DESIGN_NICKNAME = encoder
export PLATFORM        = sky130hd

# SystemVerilog through Yosys's built-in slang frontend.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(BUKFLASH_ROOT)/rtl/encoder.sv
export SDC_FILE           = $(BUKFLASH_ROOT)/flow/encoder.sdc
# No full-adder mapping of the ones count: ABC then sees the majority and the
# count as one cone of logic.
export ADDER_MAP_FILE :=

# Two corners in one session, so that repair sees setup at the slow corner
# and hold at the fast one: the kit's own Liberty, not the platform's copy.
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
# Synthesis (Yosys and ABC) maps for the slow corner, where the setup paths
# bind; the platform sets LIB_FILES to its typical copy, hence override.
override export LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Repair aims past zero, so that the routed and extracted design, timed again
# with the derate, keeps its slack.
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10
export TNS_END_PERCENT    = 100

# Floorplan: an 80 x 80 um die with a 69 x 68 um core (25 rows), wide enough
# for two met4 and two met5 straps of the platform's grid (pitch 27.1 um).
# The 3-bit encoder alone placed about 100 standard cells, taps and buffers
# included, of 895 um2 in a 49 x 49 um core; with the 4-bit path beside it
# Yosys maps 122 cells before the flow's buffers (scripts/encoder_synth.tcl).
# Density 0.60: with the T inputs' delay at 1.05 ns (flow/encoder.sdc, design
# review E2) the 3-bit flow at 0.50 placed the full-cycle count path (t_q to
# n_q) 12 ps short at ss_100C_1v60; at 0.60 it met by 5 ps (docs/failures.md).
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.98 73.44
export PLACE_DENSITY = 0.60

# Bounded by count: detailed-routing iterations, antenna repair rounds and
# timing-repair passes; one or two threads.
export DETAILED_ROUTE_END_ITERATION = 64
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
export MAX_REPAIR_ANTENNAS_ITER_GRT = 5
export MAX_REPAIR_TIMING_ITER       = 20
export NUM_CORES = 2

# The final session (after extraction) writes each corner's worst slacks and
# paths to reports/.../6_corners.rpt, read by measure/flow_report.py.
export POST_FINAL_REPORT_TCL = $(BUKFLASH_ROOT)/flow/corner_report.tcl

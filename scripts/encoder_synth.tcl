# encoder_synth.tcl: Yosys synthesis of rtl/encoder.sv onto sky130_fd_sc_hd (tt, 25 C, 1.80 V).
# Run by scripts/gen_encoder_spice.sh as: yosys -c scripts/encoder_synth.tcl
# Needs PDK_ROOT and ENC_JSON (the netlist written for the SPICE writer) in the environment.
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $lib
# --keep-hierarchy, as the OpenROAD flow reads it: slang otherwise inlines
# encoder_path3 and its keep_hierarchy with it
read_slang rtl/encoder.sv --keep-hierarchy
hierarchy -check -top encoder
synth -top encoder -flatten
# flip-flops: plain and async-reset, both clock edges, onto the kit's dfrtp/dfrtn/dfxtp
dfflibmap -liberty $lib
# dfflibmap puts one inverter on PD for each active-high-reset flop: share it
opt_merge
# no multi-power-domain (lpflow) or probe cells, as the OpenROAD platform's DONT_USE_CELLS
abc -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*
opt_clean -purge
# the 3-bit path (encoder_path3, keep_hierarchy) was mapped on its own, so
# that its raw register is not merged with the 4-bit path's: flatten it now,
# with no merging pass after
setattr -mod -unset keep_hierarchy
flatten
opt_clean -purge
# constants, if any are left, come from conb_1 tie cells rather than from a rail
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
# a port driven straight from another net gets a buffer, so every net has one name
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
stat -liberty $lib
write_json $::env(ENC_JSON)
if {[info exists ::env(ENC_V)]} { write_verilog -noattr $::env(ENC_V) }

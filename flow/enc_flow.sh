#!/usr/bin/env bash
# enc_flow: the encoder (rtl/encoder.sv) through the stock OpenROAD-flow-scripts
# Makefile on sky130hd, synthesis to the routed, extracted and timed layout
# (make flow; the command bench enc_flow). The flow stays where it lies
# ($FLOW_HOME); its configuration is flow/config.mk with flow/encoder.sdc, and
# everything it writes goes under build/flow (WORK_HOME; under signoff, the
# bench's run folder $SIGNOFF_DIR/flow, itself under build/). Then
# measure/flow_report.py reads the flow's own reports and prints
#   setup_slow_ns, hold_slow_ns, setup_fast_ns, hold_fast_ns   (6_corners.rpt)
#   t_setup_slow_ns, t_setup_fast_ns   (6_corners.rpt: T inputs to their registers)
#   drc_violations, antenna_violations, violations             (5_route_drc.rpt, drt_antennas.log, 5_2_route.json)
#   cells, area_um2, wirelength_um                             (6_report.json, 5_2_route.json)
# A flow that fails, a missing report or a line it cannot read exits non-zero.
set -u
cd "$(dirname "$0")/.."
root=$PWD

for v in FLOW_HOME PDK_ROOT; do
    if [ -z "${!v:-}" ]; then echo "enc_flow: $v is not set" >&2; exit 1; fi
done
if [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "enc_flow: no Makefile in FLOW_HOME=$FLOW_HOME" >&2; exit 1
fi

# Run by signoff (a command bench), the flow works in the bench's own run
# folder, so that parallel runs and copies of the project never share one.
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/flow
else
    work=$root/build/flow
fi
rm -rf "$work"
mkdir -p "$work" && work=$(cd "$work" && pwd) || exit 1   # make -C needs it absolute

start=$(date +%s)
# The flow runs from its own folder; WORK_HOME sends its logs, objects,
# reports and results to $work.
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    BUKFLASH_ROOT="$root" \
    WORK_HOME="$work" \
    FLOW_VARIANT=base \
    finish > "$work/flow.log" 2>&1
rc=$?
end=$(date +%s)
if [ "$rc" -ne 0 ]; then
    tail -n 40 "$work/flow.log" >&2
    echo "enc_flow: the flow failed (make exit $rc); log in $work/flow.log" >&2
    exit 1
fi

reports=$work/reports/sky130hd/encoder/base
logs=$work/logs/sky130hd/encoder/base
python3 measure/flow_report.py \
    --corners "$reports/6_corners.rpt" \
    --drc "$reports/5_route_drc.rpt" \
    --antenna "$reports/drt_antennas.log" \
    --route-metrics "$logs/5_2_route.json" \
    --final-metrics "$logs/6_report.json" || exit 1
echo "enc_flow: the flow ran $(( end - start )) s" >&2

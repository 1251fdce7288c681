#!/usr/bin/env bash
# enc4_bench: the encoder's 4-bit mode, exhaustive, in Icarus (make enc4-bench).
# Compiles rtl/encoder.sv with tb/enc4_tb.sv, runs it, and ends with exactly
#   therm_failures = N     thermometer codes not giving their value (of 16)
#   single_failures = N    single bubbles not giving the middle of their nearest codes
#   double_err_max = N     worst error of a double bubble, codes (printed, not judged)
#   double_patterns = N    double bubbles checked
#   rule_failures = N      codes unlike the stated bubble rule's reference
#   mode_failures = N      codes of neither mode after a MODE4 change
#   mode_edges_max = N     rising edge after a MODE4 change from which the code is the new mode's
#   failures = N           all failures, reset checks included
#   patterns = N           distinct 15-bit inputs checked in 4-bit mode (32768)
# A test failure prints failures > 0 and exits 0; a bench that cannot be
# compiled, crashes, hangs into its watchdog or prints a figure short exits 1.
set -u
cd "$(dirname "$0")/.."

work=$(mktemp -d "${TMPDIR:-/tmp}/enc4_bench.XXXXXX") || exit 1
trap 'rm -rf "$work"' EXIT

if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/enc4_tb.vvp" -s enc4_tb \
        rtl/encoder.sv tb/enc4_tb.sv; then
    echo "enc4_bench: compile failed" >&2
    exit 1
fi

vvp -n "$work/enc4_tb.vvp" > "$work/out.txt" 2>&1
rc=$?
names="therm_failures single_failures double_err_max double_patterns rule_failures mode_failures mode_edges_max failures patterns"
# the bench's own lines (failures, checks) first, the figures last
grep -v -E "^($(echo $names | tr ' ' '|')) = " "$work/out.txt" | grep -v '\$finish called'

out=""
for n in $names; do
    v=$(sed -n "s/^$n = \([0-9][0-9]*\)$/\1/p" "$work/out.txt" | tail -n 1)
    if [ -z "$v" ]; then
        echo "enc4_bench: no figure $n (vvp exit $rc)" >&2
        exit 1
    fi
    out="$out$n = $v"$'\n'
done
if [ "$rc" -ne 0 ]; then
    echo "enc4_bench: simulation did not finish (vvp exit $rc)" >&2
    exit 1
fi
printf '%s' "$out"

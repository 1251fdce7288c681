#!/usr/bin/env bash
# enc_bench: the encoder's self-checking bench in Icarus (make enc-bench).
# Compiles rtl/encoder.sv with tb/enc_tb.sv, runs it, and ends with exactly
#   failures = N
#   patterns = N
# A test failure prints failures > 0 and exits 0; a bench that cannot be
# compiled, crashes, hangs into its watchdog or prints no figures exits 1.
set -u
cd "$(dirname "$0")/.."

work=$(mktemp -d "${TMPDIR:-/tmp}/enc_bench.XXXXXX") || exit 1
trap 'rm -rf "$work"' EXIT

if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/enc_tb.vvp" -s enc_tb \
        rtl/encoder.sv tb/enc_tb.sv; then
    echo "enc_bench: compile failed" >&2
    exit 1
fi

vvp -n "$work/enc_tb.vvp" > "$work/out.txt" 2>&1
rc=$?
grep -v -e '^failures = ' -e '^patterns = ' -e '\$finish called' "$work/out.txt"

fail=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/out.txt" | tail -n 1)
pats=$(sed -n 's/^patterns = \([0-9][0-9]*\)$/\1/p' "$work/out.txt" | tail -n 1)
if [ "$rc" -ne 0 ] || [ -z "$fail" ] || [ -z "$pats" ]; then
    echo "enc_bench: simulation did not finish (vvp exit $rc)" >&2
    exit 1
fi
echo "failures = $fail"
echo "patterns = $pats"

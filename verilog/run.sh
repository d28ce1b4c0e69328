#!/bin/sh
# Usage: verilog/run.sh <incdir-with-timing.vh> [extra iverilog args, e.g. -Ptb_slice.WPULSE_PS=5000]
# Env VVP_OUT overrides the compiled output (default $NUDREL_BUILD/verilog/tb_slice.vvp, the
# flow's build folder: build/ unless NUDREL_BUILD names another, as in nudrel/core/tools.py);
# env SLICE_V the slice model (default verilog/slice.v).
# Exit 0 only if the simulation prints PASS and no FAIL.
set -u
[ $# -ge 1 ] || { echo "usage: $0 <incdir> [iverilog args]" >&2; exit 2; }
INC=$1; shift
HERE=$(cd "$(dirname "$0")" && pwd)
ROOT=$(dirname "$HERE")
BUILD=${NUDREL_BUILD:-build}
case $BUILD in /*) ;; *) BUILD=$ROOT/$BUILD ;; esac
OUT=${VVP_OUT:-$BUILD/verilog/tb_slice.vvp}
# SLICE_V: another slice model (make faults plants a slowed copy under build/faults/)
SLICE=${SLICE_V:-$HERE/slice.v}
mkdir -p "$(dirname "$OUT")"
iverilog -g2012 -Wall -I "$INC" "$@" -o "$OUT" "$SLICE" "$HERE/tb_slice.v" || exit 3
LOG=$(vvp -n "$OUT") ; rc=$?
printf '%s\n' "$LOG"
[ $rc -eq 0 ] || exit 4
printf '%s\n' "$LOG" | grep -q '^PASS$' || exit 1
printf '%s\n' "$LOG" | grep -q 'FAIL' && exit 1
exit 0

#!/bin/sh
# ============================================================================
#  ctrl.sh                 word register bench and reset test
# ============================================================================

set -u

work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
mkdir -p "$work"

# Prints the last "name = value" line of a log, or fails.
figure() {
    line=$(grep -E "^$1 = [0-9]+$" "$2" | tail -n 1)
    if [ -z "$line" ]; then
        echo "ctrl: no figure $1 in $2" >&2
        exit 1
    fi
    echo "$line"
}

# ----------------------------------------------------------------------------
#  Self-checking bench, Verilator
# ----------------------------------------------------------------------------
# The chain model behind the register takes its two-ports from block runs
# of the bits made here, at the typical corner.

if ! .venv/bin/python -m lasquad_measure.model --blocks "$work/blocks.txt" > "$work/blocks.log" 2>&1; then
    cat "$work/blocks.log" >&2
    echo "ctrl: block runs for the model failed" >&2
    exit 1
fi

rm -rf "$work/ctrl_bench"
if ! verilator --binary --timing -j 1 -Wall --timescale 1ns/1ps \
        --top-module ctrl_bench --Mdir "$work/ctrl_bench" -o ctrl_bench \
        rtl/lasquad_ctrl.sv model/lasquad_complex.sv model/lasquad_model.sv benches/ctrl_bench.sv > "$work/verilator.log" 2>&1; then
    cat "$work/verilator.log" >&2
    echo "ctrl: Verilator build failed" >&2
    exit 1
fi

if ! "$work/ctrl_bench/ctrl_bench" "+blocks=$work/blocks.txt" > "$work/ctrl_bench.log" 2>&1; then
    cat "$work/ctrl_bench.log" >&2
    echo "ctrl: bench stopped with an error" >&2
    exit 1
fi
grep -E "^FAIL|^word|checks$" "$work/ctrl_bench.log"

# ----------------------------------------------------------------------------
#  Reset test, Icarus
# ----------------------------------------------------------------------------

if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/ctrl_reset.vvp" \
        rtl/lasquad_ctrl.sv benches/ctrl_reset.sv > "$work/iverilog.log" 2>&1; then
    cat "$work/iverilog.log" >&2
    echo "ctrl: Icarus build failed" >&2
    exit 1
fi

if ! vvp -n "$work/ctrl_reset.vvp" > "$work/ctrl_reset.log" 2>&1; then
    cat "$work/ctrl_reset.log" >&2
    echo "ctrl: reset test stopped with an error" >&2
    exit 1
fi
grep -E "^b\[|samples of b$" "$work/ctrl_reset.log"

# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

failures=$(figure failures "$work/ctrl_bench.log") || exit 1
unknowns=$(figure reset_unknowns "$work/ctrl_reset.log") || exit 1
echo "$failures"
echo "$unknowns"

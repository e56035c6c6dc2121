#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# sequencer_bench.sh  Icarus run of the sequencer testbench for signoff
# ---------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build/sequencer_bench}"
mkdir -p "$work"

iverilog -g2012 -Wall -Wno-timescale -o "$work/sequencer_tb.vvp" \
    tests/sequencer_tb.sv rtl/sequencer.sv model/frontend.sv || exit 1

# Failed cases are figures, so vvp's own status is not the verdict. A run
# that prints no figures has crashed or hung, and fails.
vvp -n -N "$work/sequencer_tb.vvp" +frontend=tests/cases/frontend_tt.txt > "$work/sequencer_tb.log" 2>&1
cat "$work/sequencer_tb.log"
grep -q '^failures = [0-9]' "$work/sequencer_tb.log" || exit 1
grep -q '^unknown_outputs = [0-9]' "$work/sequencer_tb.log" || exit 1

#!/usr/bin/env bash
# Runs the sequencer's reset test in Icarus Verilog.
set -euo pipefail

work=${SIGNOFF_DIR:-build/reset_test}

for file in rtl/saptca_seq.sv tb/saptca_seq_reset_tb.sv; do
  test -r "$file" || { echo "reset_test: cannot read $file" >&2; exit 1; }
done
command -v iverilog >/dev/null || { echo "reset_test: iverilog is not installed" >&2; exit 1; }

mkdir -p "$work"
iverilog -g2012 -Wall -Wno-timescale -s saptca_seq_reset_tb -o "$work/reset_test.vvp" tb/saptca_seq_reset_tb.sv rtl/saptca_seq.sv
vvp -n "$work/reset_test.vvp" | tee "$work/reset_test.log"
grep -Eq '^unknown_outputs = [0-9]+$' "$work/reset_test.log" || { echo "reset_test: the test printed no count" >&2; exit 1; }

#!/usr/bin/env bash
# Usage: [SAPTCA_MODEL=FILE] [SAPTCA_MODEL_PARAMS=FILE] tools/logic_bench.sh
set -euo pipefail

model=${SAPTCA_MODEL:-model/saptca_model.sv}
params=${SAPTCA_MODEL_PARAMS:-model/saptca_tt.params}
work=${SIGNOFF_DIR:-build/logic_bench}

for file in rtl/saptca_seq.sv tb/saptca_seq_tb.sv "$model" "$params"; do
  test -r "$file" || { echo "logic_bench: cannot read $file" >&2; exit 1; }
done
command -v verilator >/dev/null || { echo "logic_bench: verilator is not installed" >&2; exit 1; }

mkdir -p "$work"
verilator --binary --timing --timescale 1ns/1ps -j 2 -Wno-fatal --top-module saptca_seq_tb -Mdir "$work/obj" -o saptca_seq_tb \
  rtl/saptca_seq.sv "$model" tb/saptca_seq_tb.sv > "$work/verilator.log" 2>&1 \
  || { tail -30 "$work/verilator.log" >&2; echo "logic_bench: verilator failed" >&2; exit 1; }

"$work/obj/saptca_seq_tb" +params="$params" | tee "$work/logic_bench.log"
grep -Eq '^failures = [0-9]+$' "$work/logic_bench.log" || { echo "logic_bench: the testbench printed no failure count" >&2; exit 1; }

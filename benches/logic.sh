#!/usr/bin/env bash
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# bench around the model
iverilog -g2012 -o "$out/bench.vvp" -s logic_bench \
  benches/logic_bench.sv benches/logic_case.sv model/kostep_model.sv rtl/kostep_cal.sv
vvp -n "$out/bench.vvp" | tee "$out/bench.log"
grep -q "^failures = " "$out/bench.log" || { echo "bench printed no failures" >&2; exit 1; }

# reset test
iverilog -g2012 -o "$out/reset.vvp" -s logic_reset benches/logic_reset.sv rtl/kostep_cal.sv
vvp -n "$out/reset.vvp" | tee "$out/reset.log"
grep -q "^unknown_outputs = " "$out/reset.log" || { echo "reset test printed no count" >&2; exit 1; }

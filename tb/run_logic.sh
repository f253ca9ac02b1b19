#!/usr/bin/env bash
# Logic bench

set -u

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
root=$(pwd)

fail() {
  echo "logic bench failed: $1" >&2
  exit 1
}

# Lint
echo "lint: verilator --lint-only -Wall"
verilator --lint-only -Wall -f rtl/files.f --top-module mpclk_logic || fail "lint"

# Verilator bench around the plant
echo "building the Verilator bench in $out/verilated"
verilator --cc --exe --build -j 1 -O2 --top-module mpclk_logic -f rtl/files.f \
  -CFLAGS "-I$root/tb" -MAKEFLAGS "OPT_FAST=-O2" -Mdir "$out/verilated" -o logic_bench "$root/tb/logic_bench.cpp" \
  > "$out/verilator_build.log" 2>&1 || { tail -20 "$out/verilator_build.log"; fail "Verilator build"; }
"$out/verilated/logic_bench" | tee "$out/logic_bench.log"
[ "${PIPESTATUS[0]}" -eq 0 ] || fail "Verilator bench run"
grep -q "^failures = [0-9]*$" "$out/logic_bench.log" || fail "no failures figure"

# Icarus reset test
echo "building the Icarus reset test"
iverilog -g2012 -Wall -o "$out/reset_test.vvp" -c rtl/files.f tb/reset_test.sv || fail "Icarus build"
vvp -n "$out/reset_test.vvp" | tee "$out/reset_test.log"
[ "${PIPESTATUS[0]}" -eq 0 ] || fail "Icarus run"
grep -q "^unknown_outputs = [0-9]*$" "$out/reset_test.log" || fail "no unknown_outputs figure"

# CPU time of this bench and its children
times > "$out/times.log"
cpu=$(awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/);
                   printf "%.3f", (u[1] * 60 + u[2] + s[1] * 60 + s[2]) / 60 }' "$out/times.log")
echo "cpu_min = $cpu"

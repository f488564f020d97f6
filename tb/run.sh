#!/usr/bin/env bash
# Logic bench and reset test under Icarus Verilog
set -uo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=${LOGIC_DIR:-$ROOT/build/logic}
PYTHON=${PYTHON:-python3}
export TMPDIR=/tmp
mkdir -p "$OUT"
cd "$ROOT"

total_passed=0
total_failed=0
broken=0

# Figures mode: failed checks are printed as figures, and only a bench that cannot run fails
figures=0
[ "${1:-}" = "--figures" ] && figures=1

# Read a bench's verdict line and figures from its log
tally() {
  local name=$1 log=$2
  local verdict
  verdict=$(grep -E "^[0-9]+ passed, [0-9]+ failed$" "$log" | tail -1)
  if [ -z "$verdict" ]; then
    tail -20 "$log"
    echo "run.sh: ERROR: $name gave no verdict"
    total_failed=$((total_failed + 1))
    broken=$((broken + 1))
    return
  fi
  grep -E "^[a-z_0-9]+ = " "$log"
  echo "run.sh: $name: $verdict"
  total_passed=$((total_passed + $(echo "$verdict" | cut -d' ' -f1)))
  total_failed=$((total_failed + $(echo "$verdict" | cut -d' ' -f3)))
}

# Compile and run one Verilog bench
run_bench() {
  local name=$1
  shift
  echo "run.sh: compiling $name"
  if ! iverilog -g2012 -Wall -Wno-timescale -o "$OUT/$name.vvp" "$@" > "$OUT/$name.compile.log" 2>&1; then
    cat "$OUT/$name.compile.log"
    echo "run.sh: ERROR: $name did not compile"
    total_failed=$((total_failed + 1))
    broken=$((broken + 1))
    return
  fi
  echo "run.sh: running $name"
  vvp -n "$OUT/$name.vvp" > "$OUT/$name.log" 2>&1
  grep -E "^(case|reset test|  )" "$OUT/$name.log" || true
  tally "$name" "$OUT/$name.log"
}

# Run the cocotb bench, which closes the logic around the plant
run_cocotb() {
  echo "run.sh: running the cocotb logic bench"
  "$PYTHON" tb/cocotb/run_bench.py --rtl "$ROOT/rtl" --out "$OUT/cocotb" \
    > "$OUT/cocotb.log" 2>&1
  local status=$?
  grep -E "^(case|  miss|run_bench)" "$OUT/cocotb.log" || true
  if [ "$status" -ne 0 ]; then
    tail -20 "$OUT/cocotb.log"
    echo "run.sh: ERROR: the cocotb bench could not run (exit $status)"
    total_failed=$((total_failed + 1))
    broken=$((broken + 1))
    return
  fi
  tally cocotb "$OUT/cocotb.log"
}

run_cocotb
run_bench reset_tb rtl/isletclk_*.sv rtl/isletclk_cosim.v tb/isletclk_reset_tb.sv

# Report the CPU minutes of the processes that the bench waited for
# times runs in this shell, since a pipeline's subshell has no children of its own
times > "$OUT/times.txt"
tail -1 "$OUT/times.txt" | awk '{ total = 0; for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] }
  printf "cpu_minutes = %.4g\n", total / 60 }'

echo "$total_passed passed, $total_failed failed"
if [ "$figures" -eq 1 ]; then
  [ "$broken" -eq 0 ]
else
  [ "$total_failed" -eq 0 ]
fi

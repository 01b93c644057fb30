#!/usr/bin/env bash
# Runs one Icarus bench with the timed model and the controller: icarus_bench.sh BENCH FIGURE
# Prints "FIGURE = nan" and exits non-zero when the bench cannot compile or run.
set -u
bench=$1
figure=$2
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/$bench}
mkdir -p "$work"

broken() {
  echo "$bench: $1"
  echo "$figure = nan"
  exit 1
}

sources=("$root/benches/$bench.sv" "$root/model/sram16x16_model.sv" "$root/rtl/sram_ctrl.sv")
for source in "${sources[@]}"; do
  [ -f "$source" ] || broken "missing $source"
done

if ! iverilog -g2012 -Wall -Wno-timescale -s "$bench" -o "$work/$bench.vvp" "${sources[@]}" > "$work/compile.log" 2>&1; then
  cat "$work/compile.log"
  broken "iverilog failed"
fi
cat "$work/compile.log"

# Icarus exits 0 after $finish, so a run that ends early shows only as a missing figure
(cd "$work" && vvp -n "$bench.vvp") > "$work/run.log" 2>&1
status=$?
cat "$work/run.log"
[ $status -eq 0 ] || broken "vvp exit $status"
grep -q "^$figure = " "$work/run.log" || broken "no $figure in the log"
grep -Eq "^$figure = [0-9]+$" "$work/run.log" || { echo "$bench: no count of $figure"; exit 1; }

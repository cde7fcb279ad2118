#!/bin/sh
# Logic bench: the sequence sweep, the bench around the model and the reset test, in Icarus
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
model=${MODEL_SOURCE:-$root/model/readout_model.sv}
params=${MODEL_PARAMS:-$root/tests/cases/readout_model_tt.params}

if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$(cd "$SIGNOFF_DIR" && pwd)/logic
else
  work=$root/build/logic
fi
rm -rf "$work"
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
for file in "$model" "$params"; do
  [ -f "$file" ] || { echo "missing $file" >&2; exit 1; }
done

rtl="$root/rtl/readout_ctrl.sv $root/tb/readout_rules.sv"
iverilog -g2012 -I "$root/tb" -o "$work/sweep.vvp" "$root/tb/readout_sweep_tb.sv" $rtl
iverilog -g2012 -o "$work/reset.vvp" "$root/tb/readout_reset_tb.sv" $rtl
iverilog -g2012 -I "$root/tb" -DMODEL_PARAMS="\"$params\"" -o "$work/bench.vvp" "$root/tb/readout_tb.sv" "$model" $rtl

# figure NAME LOG: sets the count that a bench printed as a variable
figure() {
  value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1)
  if [ -z "$value" ]; then
    tail -n 20 "$2" >&2
    echo "$2 holds no $1" >&2
    exit 1
  fi
  eval "$1=$value"
}

# run NAME COUNT...: runs one bench and reads its counts. A bench prints them and
# then exits non-zero when one is above zero, so a non-zero exit without a count,
# or with every count zero, is a crash.
run() {
  name=$1
  shift
  start=$(date +%s)
  status=0
  vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 || status=$?
  echo "$name took $(( $(date +%s) - start )) s, log in $work/$name.log"
  counted=0
  for count in "$@"; do
    figure "$count" "$work/$name.log"
    counted=$(( counted + value ))
  done
  if [ "$status" -ne 0 ] && [ "$counted" -eq 0 ]; then
    tail -n 20 "$work/$name.log" >&2
    echo "the $name run failed with nothing counted" >&2
    exit 1
  fi
}

run sweep sweep_failures
run bench bench_failures
figure bits_counted "$work/bench.log"
run reset reset_failures unknown_outputs

echo "bits_counted = $bits_counted"
echo "failures = $(( sweep_failures + bench_failures + reset_failures ))"
echo "unknown_outputs = $unknown_outputs"

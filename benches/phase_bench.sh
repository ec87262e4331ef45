#!/bin/sh
# Icarus benches of the phase logic, built and run in the bench's own folder
set -u
root=$(pwd)
params=${MODEL_PARAMS:-doc/results/model_params_slow.txt}
case $params in /*) ;; *) params=$root/$params ;; esac
cd "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

status=0
failures=0
unknowns=0

# Runs one bench into NAME.log and shows its failed checks and summary. A bench that ends
# without its summary shows its whole log.
run() {
  name=$1
  top=$2
  plusarg=$3
  shift 3
  if iverilog -g2012 -o "$name.vvp" -s "$top" "$@" > "$name.log" 2>&1; then
    vvp -n "$name.vvp" ${plusarg:+"$plusarg"} >> "$name.log" 2>&1 || true
  fi
  if grep -q -e ' checks, [0-9]* failures, ' "$name.log"; then
    grep -e '^FAIL ' -e '^UNKNOWN ' -e ' checks, [0-9]* failures, ' "$name.log" || true
  else
    cat "$name.log" >&2
  fi
}

# A bench stops with $fatal after its summary when a check failed, so its counts are the
# figures and the stop stays in its log. One that ends without its summary (a build error,
# a bad parameter file, a crash) counts as one failure and fails the run.
add() {
  if [ $# -eq 2 ]; then
    failures=$((failures + $1))
    unknowns=$((unknowns + $2))
  else
    failures=$((failures + 1))
    status=1
  fi
}

# Reset test of the phase generator
run reset_tb phasegen_reset_tb "" "$root/tb/phasegen_reset_tb.sv" "$root/rtl/phasegen.sv"
add $(sed -n 's/^phasegen reset test: [0-9]* checks, \([0-9]*\) failures, \([0-9]*\) unknown outputs$/\1 \2/p' reset_tb.log)

# Phase bench around the model
run phase_bench phase_bench "+params=$params" "$root/tb/phase_bench.sv" "$root/rtl/oshtrim_model.sv" "$root/rtl/phasegen.sv"
add $(sed -n 's/^phase bench: [0-9]* checks, \([0-9]*\) failures, \([0-9]*\) unknown outputs$/\1 \2/p' phase_bench.log)

echo "failures = $failures"
echo "unknown_outputs = $unknowns"
exit $status

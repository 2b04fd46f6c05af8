#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# build_cosim.sh
# Builds the Verilator d_cosim libraries of the logic
# ---------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
output=$root/build/cosim
sources=(
  "$root/rtl/cosim/kloramp_row.sv"
  "$root/rtl/kloramp_ctrl.sv"
  "$root/rtl/kloramp_seq.sv"
  "$root/rtl/kloramp_column.sv"
)

if [ $# -eq 0 ]; then
  set -- 1 2 3 5
fi

for columns in "$@"; do
  name=kloramp_row$columns
  top=$root/rtl/cosim/$name.v
  work=$output/$name

  if [ ! -f "$top" ]; then
    echo "build_cosim: no top $top" >&2
    exit 1
  fi

  # Fresh folder per library
  # vlnggen names the library after the first .v argument and refuses to
  # run beside a stale inputs.h, so each build starts from an empty folder.
  rm -rf "$work" "$output/$name.so"
  mkdir -p "$work"

  # vlnggen ends with status 0 even when Verilator fails, so the library
  # itself is the test of success.
  (cd "$work" && ngspice vlnggen "$top" "${sources[@]}" > build.log 2>&1) || true
  if [ ! -s "$work/$name.so" ]; then
    tail -n 30 "$work/build.log" >&2
    echo "build_cosim: $name.so was not built" >&2
    exit 1
  fi

  cp "$work/$name.so" "$output/$name.so"
  echo "build_cosim: $output/$name.so"
done

#!/usr/bin/env bash
# Generation speed: the whole library (every cell, its sign-off contexts, GDS, .mag, LEF)
# against the brief's goal of one second, drawing one cell at a time (--jobs 1) and side by
# side on every CPU the script may use (run it under `taskset -c C` for one core, `taskset -c
# A,B` for the 2-core CI machine).  Prints the ratio goal/actual; not a test.
set -euo pipefail
cd "$(dirname "$0")/.."
make -s program
out=$(mktemp -d); trap 'rm -rf "$out"' EXIT
runs=${RUNS:-10}
cpus=$(nproc)
for jobs in 1 "$cpus"; do
  s=$(date +%s.%N)
  for i in $(seq "$runs"); do build/rudet gen --all --jobs "$jobs" --out "$out" >/dev/null; done
  e=$(date +%s.%N)
  awk -v s="$s" -v e="$e" -v n="$runs" -v j="$jobs" -v c="$cpus" 'BEGIN{t=(e-s)/n; printf "library generation, --jobs %d on %d CPU(s): %.3f s per run (mean of %d); goal 1 s; ratio goal/actual = %.2f\n", j, c, t, n, 1/t}'
  [ "$cpus" -gt 1 ] || break
done

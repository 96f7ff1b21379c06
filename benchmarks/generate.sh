#!/usr/bin/env bash
# Generation speed: the whole library (every cell, its sign-off contexts, GDS, .mag, LEF)
# against the brief's goal of one second.  Prints the ratio; not a test.
set -euo pipefail
cd "$(dirname "$0")/.."
make -s program
out=$(mktemp -d); trap 'rm -rf "$out"' EXIT
runs=20
s=$(date +%s.%N)
for i in $(seq $runs); do build/rudet gen --all --out "$out" >/dev/null; done
e=$(date +%s.%N)
awk -v s="$s" -v e="$e" -v n="$runs" 'BEGIN{t=(e-s)/n; printf "library generation: %.4f s per run (mean of %d); goal 1 s; ratio goal/actual = %.0fx\n", t, n, 1/t}'

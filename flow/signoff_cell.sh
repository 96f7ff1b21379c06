#!/usr/bin/env bash
# Sign off one cell: Magic + KLayout DRC on <cell>__ctx and <cell>__array,
# Magic LVS extraction of <cell> and netgen against cells/<cell>/<cell>.cdl,
# and the yield audit.
# usage: flow/signoff_cell.sh CELL
# Outputs in build/signoff/<cell>/; row.csv holds this cell's row of the summary:
# cell,magic_drc,klayout_drc,lvs,single_cuts,avoidable_single_cuts,relaxed_misses
# (DRC = sum over ctx and array; lvs = match|mismatch).  The Makefile gathers the rows.
# Exit 0 clean and matching, 1 if any DRC count > 0 or LVS mismatch, 2 on error.
set -euo pipefail
die() { echo "signoff_cell.sh: $*" >&2; exit 2; }
[ $# -eq 1 ] || die "usage: signoff_cell.sh CELL"
cell=$1
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here"); cd "$root"
for f in build/gds/$cell.gds build/gds/${cell}__ctx.gds build/gds/${cell}__array.gds cells/$cell/$cell.cdl; do
    [ -f "$f" ] || die "missing input $f"
done
out=${SIGNOFF_DIR:-build/signoff}/$cell; mkdir -p "$out"   # SIGNOFF_DIR: tests sign off into their own folder
rm -f "$out/row.csv" "$out/$cell.lvs_mismatch.txt"   # nothing stale survives a failed run

# The four DRC runs are independent: run them side by side, check each status.
pids=()
for t in ${cell}__ctx ${cell}__array; do
    "$here/drc_magic.sh" build/gds/$t.gds $t "$out/$t.magic_drc.txt" >/dev/null & pids+=($!)
    "$here/drc_klayout.sh" build/gds/$t.gds $t "$out" >/dev/null & pids+=($!)
done
fail=0; for p in "${pids[@]}"; do wait "$p" || fail=1; done
[ $fail -eq 0 ] || die "a DRC run failed for $cell"
magic=0; klay=0
for t in ${cell}__ctx ${cell}__array; do
    magic=$(( magic + $(sed -n 's/^MAGIC_DRC_COUNT //p' "$out/$t.magic_drc.txt") ))
    klay=$(( klay + $(sed -n 's/^KLAYOUT_DRC_COUNT //p' "$out/$t.klayout_drc.txt") ))
done

"$here/extract.sh" lvs build/gds/$cell.gds "$cell" "$out/$cell.lvs.spice"
# lvs.sh: 0 pass, 1 fail, anything else is a tool/input error.
set +e; "$here/lvs.sh" "$out/$cell.lvs.spice" cells/$cell/$cell.cdl "$cell" "$out/$cell.lvs.rpt" >/dev/null; rc=$?; set -e
case $rc in 0) lvs=match;; 1) lvs=mismatch
    /usr/bin/python3 "$here/lvs_mismatch.py" "$out/$cell.lvs.rpt" >"$out/$cell.lvs_mismatch.txt" || true;;
    *) die "LVS did not run for $cell";; esac

# Yield audit of the signed-off GDS (single cuts, relaxed-rule misses); CSV in $out/reports/.
set +e; build/rudet audit --gds "build/gds/$cell.gds" "$cell" --out "$out" >"$out/audit.txt"; arc=$?; set -e
[ $arc -le 1 ] || die "yield audit did not run for $cell"
aline=$(grep "^AUDIT $cell " "$out/audit.txt")
field() { echo "$aline" | tr ' ' '\n' | sed -n "s/^$1=//p"; }
single=$(field single_cuts); avoid=$(field avoidable); misses=$(field relaxed_misses); below=$(field below_minimum)

row="$cell,$magic,$klay,$lvs,$single,$avoid,$misses"
echo "$row" >"$out/row.csv.tmp" && mv "$out/row.csv.tmp" "$out/row.csv"
echo "signed off $cell: magic_drc=$magic klayout_drc=$klay lvs=$lvs single_cuts=$single avoidable=$avoid relaxed_misses=$misses"
[ "$magic" -eq 0 ] && [ "$klay" -eq 0 ] && [ $lvs = match ] && [ "$avoid" -eq 0 ] && [ "$below" -eq 0 ]

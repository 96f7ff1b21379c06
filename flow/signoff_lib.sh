# Shared tail of a sign-off (sourced by flow/signoff_cell.sh and flow/signoff_part.sh; they
# define die, here, out, magic and klay first).
# lvs_audit_row NAME LAYOUT_SPICE SCHEMATIC GDS: netgen LVS, the yield audit of GDS, then the
# summary row (out/row.csv) and the verdict as the return status.
lvs_audit_row() {
    local name=$1 lay=$2 sch=$3 gds=$4 rc arc aline
    # lvs.sh: 0 pass, 1 fail, anything else is a tool/input error.
    set +e; "$here/lvs.sh" "$lay" "$sch" "$name" "$out/$name.lvs.rpt" >/dev/null; rc=$?; set -e
    case $rc in 0) lvs=match;; 1) lvs=mismatch
        /usr/bin/python3 "$here/lvs_mismatch.py" "$out/$name.lvs.rpt" >"$out/$name.lvs_mismatch.txt" || true;;
        *) die "LVS did not run for $name";; esac
    # Yield audit of the signed-off GDS (single cuts, relaxed-rule misses); CSV in $out/reports/.
    set +e; build/rudet audit --gds "$gds" "$name" --out "$out" >"$out/audit.txt"; arc=$?; set -e
    [ $arc -le 1 ] || die "yield audit did not run for $name"
    aline=$(grep "^AUDIT $name " "$out/audit.txt")
    field() { echo "$aline" | tr ' ' '\n' | sed -n "s/^$1=//p"; }
    single=$(field single_cuts); avoid=$(field avoidable); misses=$(field relaxed_misses); below=$(field below_minimum)
    local row="$name,$magic,$klay,$lvs,$single,$avoid,$misses"
    echo "$row" >"$out/row.csv.tmp" && mv "$out/row.csv.tmp" "$out/row.csv"
    echo "signed off $name: magic_drc=$magic klayout_drc=$klay lvs=$lvs single_cuts=$single avoidable=$avoid relaxed_misses=$misses"
    [ "$magic" -eq 0 ] && [ "$klay" -eq 0 ] && [ $lvs = match ] && [ "$avoid" -eq 0 ] && [ "$below" -eq 0 ]
}

"""reports/tile_parts.md: the test tile's parts with their sizes and sign-off, and the results of the
checks that `make tile` ran (issue 5).

  /usr/bin/python3 flow/tile_report.py [--out FILE]

Reads the part list (`build/rudet parts`), each part's boundary from build/gds/<part>.gds
(prBoundary, 235/4), its sign-off row from build/signoff/<part>/row.csv (flow/signoff_part.sh),
and the check reports reports/tile_ring.md and reports/tile_array.md.  A part without a GDS or
a sign-off row is listed as such; exit 1 if any part is missing or not clean, 2 on bad input.
"""
import argparse, os, subprocess, sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "spice"))
import benches as B  # noqa: E402  (write_report)
BUILD = os.path.join(ROOT, "build")


def boundary(gds, top):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    if cell is None:
        return None
    box = kdb.Box()
    for s in cell.shapes(ly.layer(235, 4)).each():
        box += s.bbox()
    if box.empty():
        return None
    return box.width() / 1000.0, box.height() / 1000.0


def table_rows(path):
    """The first Markdown table of a report: (header and |---| lines, body lines), or None."""
    if not os.path.isfile(path):
        return None
    head, rows, inside, prev = [], [], False, None
    for line in open(path):
        line = line.rstrip("\n")
        if line.startswith("|---") and not inside:
            inside, head = True, [prev, line]
        elif inside and line.startswith("|"):
            rows.append(line)
        elif inside:
            break
        prev = line
    return (head, rows) if inside else None


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=os.path.join(ROOT, "reports", "tile_parts.md"))
    a = ap.parse_args()
    p = subprocess.run([os.path.join(BUILD, "rudet"), "parts"], stdout=subprocess.PIPE, text=True)
    if p.returncode != 0:
        print("tile_report.py: 'build/rudet parts' failed (run make gen)", file=sys.stderr)
        return 2
    parts = [(l.split("\t")[0], l.split("\t")[1]) for l in p.stdout.splitlines() if "\t" in l]
    bad = 0
    lines = ["# The test tile (issue 5): parts, sign-off and checks", "",
             "Written by `flow/tile_report.py` (`make tile`). Parts and pins: `docs/tile.md`. Sign-off "
             "(`flow/signoff_part.sh`): Magic full DRC, the kit KLayout deck (feol + beol), netgen LVS "
             "against the hand netlist `tile/<part>.cdl`, the yield audit (single cuts, and those where "
             "a second cut would fit).", "",
             "| part | what | size (um) | area (um^2) | Magic DRC | KLayout DRC | LVS | single cuts | avoidable |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, what in parts:
        gds = os.path.join(BUILD, "gds", name + ".gds")
        size = boundary(gds, name) if os.path.isfile(gds) else None
        row_csv = os.path.join(BUILD, "signoff", name, "row.csv")
        row = open(row_csv).read().strip().split(",") if os.path.isfile(row_csv) else None
        if size is None or row is None or len(row) != 7:
            bad += 1
            lines.append(f"| `{name}` | {what} | {'-' if size is None else '%.2f x %.2f' % size} | - | "
                         f"{'no sign-off row' if row is None else 'bad sign-off row'} | | | | |")
            continue
        clean = row[1:4] == ["0", "0", "match"] and row[5] == "0"
        bad += not clean
        lines.append(f"| `{name}` | {what} | {size[0]:.2f} x {size[1]:.2f} | {size[0] * size[1]:.0f} | "
                     f"{row[1]} | {row[2]} | {row[3]} | {row[4]} | {row[5]} |")
    lines += ["", "## Ring oscillator against the stage delay", ""]
    ring = table_rows(os.path.join(ROOT, "reports", "tile_ring.md"))
    if ring:
        lines += ["From `reports/tile_ring.md` (`spice/ring.py`):", ""] + ring[0] + ring[1]
        bad += sum(not r.rstrip(" |").endswith("ok") for r in ring[1])
    else:
        bad += 1
        lines.append("No `reports/tile_ring.md`.")
    lines += ["", "## The array: write through the addressing, read through the scan chain", ""]
    agds = os.path.join(BUILD, "gds", "rudet_tile__array.gds")
    asize = boundary(agds, "rudet_tile__array") if os.path.isfile(agds) else None
    if asize:
        lines += [f"`rudet_tile__array`: 8 x 8 proposed DETFFs with scan muxes and one clock gate per row, "
                  f"{asize[0]:.2f} x {asize[1]:.2f} um = {asize[0] * asize[1]:.0f} um^2, "
                  f"{asize[0] * asize[1] / 64:.0f} um^2 per bit (routing channels and tap columns included).", ""]
    arr = table_rows(os.path.join(ROOT, "reports", "tile_array.md"))
    if arr:
        lines += ["From `reports/tile_array.md` (`spice/array_scan.py`, C-extracted netlists of one full row "
                  "and one full column drawn by the array generator; bits in the order SO gives them):", ""]
        lines += arr[0] + arr[1]
        bad += sum("| none |" not in r for r in arr[1])
    else:
        bad += 1
        lines.append("No `reports/tile_array.md`.")
    g = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "array_gatesim.py")],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    gl = [l.split() for l in g.stdout.splitlines() if l.startswith("ARRAYV ")]
    lines += ["", "The whole 8 x 8 array at gate level (`flow/array_gatesim.py`: the hand netlist "
              "`tile/rudet_tile__array.cdl` over the cells' Verilog models, in iverilog, same protocol):", "",
              "| pattern | expected (SO order, 64 bits) | read | wrong chain bits |", "|---|---|---|---|"]
    for w in gl:
        kv = dict(x.split("=", 1) for x in w if "=" in x)
        lines.append(f"| {w[2]} | `{kv['expect']}` | `{kv['read']}` | {kv['wrong'].replace('-', 'none')} |")
    if g.returncode != 0 or len(gl) != 2:
        bad += 1
        lines.append(f"Gate-level run failed (exit {g.returncode}).")
    B.write_report(a.out, lines)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

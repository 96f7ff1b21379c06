#!/usr/bin/env python3
"""A plot of each DETFF's characterisation for its datasheet: clock-to-Q against output load at
the middle input slew, one line per arc (launching CLK edge x Q direction), both corners, as
build/pictures/<cell>_char.svg (not committed).  Plain SVG, no plotting library needed.
usage: flow/plot_char.py CELL [CELL...]"""
import csv, os, sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
COLOURS = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd"]

def series(path):
    rows = [r for r in csv.DictReader(l for l in open(path) if not l.startswith("#")) if r["quantity"] == "delay"]
    slews = sorted({float(r["slew_ns"]) for r in rows})
    mid = slews[len(slews) // 2]
    out = {}
    for r in rows:
        if float(r["slew_ns"]) != mid:
            continue
        out.setdefault((r["edge"], r["dir"]), []).append((float(r["load_pf"]) * 1000, float(r["value"]) * 1000))
    return mid, {k: sorted(v) for k, v in out.items()}

def main():
    if len(sys.argv) < 2:
        sys.exit("plot_char.py: usage: plot_char.py CELL [CELL...]")
    os.makedirs(os.path.join(ROOT, "build", "pictures"), exist_ok=True)
    for cell in sys.argv[1:]:
        data = {}
        for c in CORNERS:
            p = os.path.join(ROOT, "cells", cell, f"char_{c}.csv")
            if not os.path.exists(p):
                sys.exit(f"plot_char.py: missing {p}")
            data[c] = series(p)
        pts = [xy for c in data for s in data[c][1].values() for xy in s]
        if not pts:
            sys.exit(f"plot_char.py: no delay rows for {cell}")
        x1, y1 = max(x for x, _ in pts), max(y for _, y in pts) * 1.1
        W, H, L, B = 640, 400, 60, 40
        sx = lambda x: L + x / x1 * (W - L - 20)
        sy = lambda y: H - B - y / y1 * (H - B - 30)
        svg = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" font-family="sans-serif" font-size="11">',
               f'<text x="{L}" y="18">{cell}: clock-to-Q (ps) against load (fF); solid tt_025C_1v80, dashed ss_100C_1v60</text>',
               f'<line x1="{L}" y1="{H - B}" x2="{W - 20}" y2="{H - B}" stroke="black"/>',
               f'<line x1="{L}" y1="{H - B}" x2="{L}" y2="30" stroke="black"/>',
               f'<text x="{W - 60}" y="{H - 10}">{x1:.1f} fF</text><text x="5" y="35">{y1:.0f} ps</text>']
        for ci, c in enumerate(CORNERS):
            for k, ((edge, d), s) in enumerate(sorted(data[c][1].items())):
                path = " ".join(f"{sx(x):.1f},{sy(y):.1f}" for x, y in s)
                dash = "" if ci == 0 else ' stroke-dasharray="5,3"'
                svg.append(f'<polyline fill="none" stroke="{COLOURS[k % 4]}"{dash} points="{path}"/>')
                if ci == 0:
                    svg.append(f'<text x="{W - 200}" y="{50 + 14 * k}" fill="{COLOURS[k % 4]}">CLK {edge}, Q {d}</text>')
        svg.append("</svg>")
        out = os.path.join(ROOT, "build", "pictures", cell + "_char.svg")
        with open(out + ".tmp", "w") as f:
            f.write("\n".join(svg) + "\n")
        os.replace(out + ".tmp", out)
        print(f"plotted {out}")

if __name__ == "__main__":
    main()

#!/usr/bin/python3
"""Rewrite the specparam lines of cells/CELL/CELL.v from cells/CELL/char_tt_025C_1v80.csv.

usage: flow/specify.py [--check] CELL...
  --check   write nothing; exit 1 if a file differs from what would be written

The block from the line after `specify` down to the last `specparam` line is regenerated (a
comment naming the source, then one specparam per value); the path and timing-check lines after
it are kept.  Values (ns) at tt (1.8 V, 25 C), CLK slew and Q load at the CSV's middle point
(53.1 ps, 3.43 fF), CLK slew 53.1 ps for the constraints:
  tcq_rise / tcq_fall  the larger of the rising- and falling-edge CLK->Q delays for Q rise / fall
  tsu_r, th_r          worst (largest) setup / hold over both D directions, rising CLK
  tsu_f, th_f          the same for falling CLK
  tce                  (cells with ERR) CLK->ERR rise, the larger of the two edges: late data is
                       flagged this long after the edge
Cells with ERR also get the default of their `parameter real TD` (the model's window length):
the larger of th_r and th_f, i.e. the characterised shadow window, so that the model flags the
same late D the circuit does (the circuit's window differs a little between the two edges).
$setup and $hold take no negative limit: a negative measured value is written as 0 and the
measured value is named in the comment.  Running it twice gives the same file.
"""
import argparse, os, re, sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "spice"))
from charlib import read_csv, pick, one, CharError, MID_SLEW, MID_LOAD  # noqa: E402

CORNER = "tt_025C_1v80"


def values(rows, has_err):
    d = lambda e, q: one(rows, "delay", "Q", e, q, MID_SLEW, MID_LOAD)
    out = [("tcq_rise", max(d("rise", "rise"), d("fall", "rise")), "CLK (either edge) -> Q rising"),
           ("tcq_fall", max(d("rise", "fall"), d("fall", "fall")), "CLK (either edge) -> Q falling")]
    for nm, kind, e, what in (("tsu_r", "setup", "rise", "D setup to rising CLK"),
                              ("th_r", "hold", "rise", "D hold after rising CLK"),
                              ("tsu_f", "setup", "fall", "D setup to falling CLK"),
                              ("th_f", "hold", "fall", "D hold after falling CLK")):
        v = max(one(rows, kind, "D", e, dd, MID_SLEW) for dd in ("rise", "fall"))
        if has_err and kind == "hold":
            what += " (the shadow window: later D raises ERR)"
        out.append((nm, v, what))
    if has_err:
        v = max(one(rows, "delay", "ERR", e, "rise", MID_SLEW, MID_LOAD) for e in ("rise", "fall"))
        out.append(("tce", v, "CLK -> ERR rising (late data flagged after the window)"))
    return out


def rewrite(text, cell, vals):
    lines = text.split("\n")
    try:
        i0 = next(i for i, l in enumerate(lines) if l.strip() == "specify")
    except StopIteration:
        raise CharError(f"{cell}.v has no specify block")
    sp = [i for i, l in enumerate(lines) if l.strip().startswith("specparam")]
    if not sp or sp[0] <= i0:
        raise CharError(f"{cell}.v has no specparam lines inside specify")
    i1 = sp[-1]
    names = [re.match(r"\s*specparam\s+(\w+)", lines[i]).group(1) for i in sp]
    if names != [n for n, _, _ in vals]:
        raise CharError(f"{cell}.v specparams {names} differ from {[n for n, _, _ in vals]}")
    ind = re.match(r"(\s*)", lines[sp[0]]).group(1)
    new = [f"{ind}// Values (ns) written by flow/specify.py from char_{CORNER}.csv: tt, 1.8 V, 25 C,",
           f"{ind}// CLK slew {MID_SLEW * 1000:.1f} ps, Q load {MID_LOAD * 1000:.2f} fF (tables: the .lib files)."]
    w = max(len(n) for n, _, _ in vals)
    for n, v, what in vals:
        note = ""
        if n.startswith(("tsu", "th")) and v < 0:
            note = f" (measured {v:.4f}; no negative limit in $setup/$hold)"
            v = 0.0
        num = f"{v:.4f}"
        new.append(f"{ind}specparam {n.ljust(w)} = {num};".ljust(len(ind) + 30) + f" // {what}{note}")
    out = lines[:i0 + 1] + new + lines[i1 + 1:]
    td = [v for n, v, _ in vals if n in ("th_r", "th_f")]
    if any(n == "tce" for n, _, _ in vals):
        k = [i for i, l in enumerate(out) if re.match(r"\s*parameter\s+real\s+TD\s*=", l)]
        if len(k) != 1:
            raise CharError(f"{cell}.v has ERR but not exactly one 'parameter real TD' line")
        ind_td = re.match(r"(\s*)", out[k[0]]).group(1)
        out[k[0]] = (f"{ind_td}parameter real TD = {max(td):.4f}".ljust(len(ind_td) + 35) +
                     "// window length (ns): max(th_r, th_f) at tt, flow/specify.py")
    return "\n".join(out)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args()
    rc = 0
    for cell in a.cells:
        vpath = os.path.join(ROOT, "cells", cell, f"{cell}.v")
        try:
            rows = read_csv(os.path.join(ROOT, "cells", cell, f"char_{CORNER}.csv"))
            text = open(vpath).read()
            new = rewrite(text, cell, values(rows, bool(pick(rows, "delay", "ERR"))))
        except (CharError, OSError) as e:
            print(f"specify.py: {cell}: {e}", file=sys.stderr)
            rc = 1
            continue
        if a.check:
            if new != text:
                print(f"specify.py: {cell}.v differs from its CSV")
                rc = 1
        elif new != text:
            with open(vpath + ".tmp", "w") as f:
                f.write(new)
            os.replace(vpath + ".tmp", vpath)
            print(f"specify: rewrote cells/{cell}/{cell}.v")
        else:
            print(f"specify: cells/{cell}/{cell}.v unchanged")
    return rc


if __name__ == "__main__":
    sys.exit(main())

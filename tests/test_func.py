"""Every DETFF and the timing monitor work as their Verilog models say, after extraction with R
and C: spice/detff_func.py drives the same pseudo-random D (one new bit per half clock period)
and clock into the extracted cell in ngspice and into cells/<cell>/<cell>.v in Icarus, samples
Q (and ERR) just before every next edge, and must print FUNC PASS at tt (1.8 V, 25 C) and
ss (1.6 V, 100 C)."""
import os, sys
from concurrent.futures import ThreadPoolExecutor
from common import ROOT, run, tmpdir, cells

SCRIPT = os.path.join(ROOT, "spice", "detff_func.py")
CORNERS = [("tt", "1.8", "25"), ("ss", "1.6", "100")]
WORKERS = int(os.environ.get("RUDET_TEST_WORKERS", "4"))  # parallel ngspice runs


def _one(job):
    cell, (corner, vdd, temp) = job
    out = tmpdir(f"func_{cell}_{corner}")
    r = run(["/usr/bin/python3", SCRIPT, cell, corner, vdd, temp, out])
    lines = [l for l in r.stdout.splitlines() if l.startswith("FUNC ")]
    return cell, corner, r.returncode, lines, r.stderr.strip(), out


def test_detff_func_tt_ss():
    dets = [c for c in cells() if c.startswith(("rudet_sl__detff_", "rudet_sc__detff_"))]
    assert len(dets) >= 9, dets           # five DETFFs and the monitor, and the row DETFFs
    jobs = [(c, k) for c in dets for k in CORNERS]
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        res = list(ex.map(_one, jobs))
    bad = []
    for cell, corner, rc, lines, err, out in res:
        ok = (rc == 0 and len(lines) == 1
              and lines[0].startswith(f"FUNC PASS {cell} {corner} n="))
        if ok:
            n = int(lines[0].split("n=")[1].split()[0])
            ok = n >= 70
        if not ok:
            bad.append(f"{cell} {corner}: rc={rc} {' '.join(lines) or err} (run folder {out})")
    assert not bad, "\n".join(bad)

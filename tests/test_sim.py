"""The slice inverter works after extraction with R and C: ngspice at tt (1.8 V, 25 C) and
ss (1.6 V, 100 C) switches it rail to rail with measured delays."""
import os
from common import ROOT, run, tmpdir

def test_inverter_rail_to_rail_tt_ss():
    d = tmpdir("sim")
    rep = os.path.join(d, "inv_delay.md")
    r = run(["bash", os.path.join(ROOT, "spice", "inv_report.sh"), "rudet_sl__inv", rep])
    assert r.returncode == 0, r.stdout + r.stderr
    rows = [l for l in open(rep) if l.startswith("| tt") or l.startswith("| ss")]
    assert len(rows) == 2, rows
    for row in rows:
        f = [x.strip() for x in row.strip().strip("|").split("|")]
        corner, vdd, temp, tphl, tplh, vmin, vmax, rr, status = f
        assert status == "ok" and rr == "yes", row
        assert 1 < float(tphl) < 1000 and 1 < float(tplh) < 1000, row

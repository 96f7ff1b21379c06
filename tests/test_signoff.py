"""Every cell signs off: Magic full DRC and the kit KLayout deck report zero on the cell between
tap slices and in a 3 x 3 mirrored abutment array, netgen LVS matches the hand CDL uniquely,
and the yield audit finds no avoidable single cut."""
import os
import subprocess
from common import ROOT, cells, tmpdir

def _signoff(cell):
    d = tmpdir("signoff")
    env = dict(os.environ, SIGNOFF_DIR=d)
    r = subprocess.run(["bash", "flow/signoff_cell.sh", cell], cwd=ROOT,
                       env=env, capture_output=True, text=True)
    with open(os.path.join(d, cell, "row.csv")) as f:
        row = f.read().strip().split(",")
    name, magic, klay, lvs, single, avoid, misses = row
    assert (magic, klay, lvs, avoid) == ("0", "0", "match", "0"), f"{cell}: {row}"
    assert r.returncode == 0, r.stdout + r.stderr

def test_signoff_every_cell():
    failures = []
    for c in cells():
        try:
            _signoff(c)
        except AssertionError as e:
            failures.append(str(e))
    assert not failures, failures

"""Every cell signs off: Magic full DRC and the kit KLayout deck report zero on the cell between
tap slices and in a 3 x 3 mirrored abutment array, netgen LVS matches the hand CDL uniquely,
and the yield audit finds no avoidable single cut.

When `make` has signed a cell off in this build (build/signoff/<cell>/row.csv) and every input of
that run still has the hash it recorded (build/signoff/<cell>/inputs.sha256: the cell's layouts,
its hand CDL, the flow's scripts and the program), the test judges that row instead of signing
the same bytes off again: CI runs `make` then `make check`, and the sign-off is the costliest
part of both.  Any changed input, a missing row or hash file, means a fresh sign-off here."""
import os
import subprocess
from common import ROOT, cells, made_signoff_row, tmpdir

def _signoff(cell):
    made = made_signoff_row(cell)
    if made is not None:
        name, magic, klay, lvs, single, avoid, misses = made
        assert name == cell and (magic, klay, lvs, avoid) == ("0", "0", "match", "0"), f"{cell}: {made}"
        return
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


def test_made_row_is_refused_when_an_input_changed():
    """The reuse of make's sign-off row holds only for unchanged inputs: a layout changed after
    the sign-off, or a missing hash file, means the row is not taken."""
    root = tmpdir("made_row")
    d = os.path.join(root, "build", "signoff", "c")
    os.makedirs(d)
    lay = os.path.join(root, "build", "c.gds")
    with open(lay, "w") as f:
        f.write("layout one")
    with open(os.path.join(d, "row.csv"), "w") as f:
        f.write("c,0,0,match,3,0,0\n")
    subprocess.run(f"sha256sum build/c.gds > build/signoff/c/inputs.sha256", shell=True, cwd=root, check=True)
    assert made_signoff_row("c", root) == ["c", "0", "0", "match", "3", "0", "0"]
    with open(lay, "w") as f:
        f.write("layout two")
    assert made_signoff_row("c", root) is None
    os.remove(os.path.join(d, "inputs.sha256"))
    assert made_signoff_row("c", root) is None

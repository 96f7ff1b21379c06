"""The block (flow/block/run.sh): every row cell with kit logic through OpenROAD-flow-scripts,
route DRC 0, OpenSTA on both clock edges meeting the clock at tt, Magic DRC 0 and netgen LVS
unique match of the merged GDS against OpenROAD's CDL.  About 10 minutes since it holds the two
double-height timing monitors (benchmarks/ci-times.md)."""
import os
from common import ROOT, run, tmpdir


def test_block_routes_and_signs_off():
    out = tmpdir("block")
    r = run(["bash", os.path.join(ROOT, "flow", "block", "run.sh"), out])
    md = os.path.join(out, "block.md")
    assert os.path.exists(md), r.stdout[-2000:] + r.stderr[-2000:]
    text = open(md).read()
    assert r.returncode == 0 and "| all checks pass | yes |" in text, text + r.stderr[-2000:]
    for line in ("| detailed-route DRC (5_2_route.json) | 0 |", "| Magic full DRC of the merged GDS | 0 |"):
        assert line in text, text
    assert "| match |" in text, text

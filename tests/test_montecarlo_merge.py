"""spice/montecarlo.py --merge: the rows of the committed report for the cells not run now are
kept as they are, and the new cell's rows (functional yield, set-up and hold) are added.

Input: tests/cases/montecarlo_samples_row.csv, three hand-written samples of
rudet_sc__detff_proposed_1 at tt (two pass, one FAIL; hold 10, 20, 30 ps in every case), and a
copy of the committed reports/montecarlo.md/.csv as the earlier report.  No simulation.

Damage: --merge without an earlier report must fail with one line and write nothing."""
import os, shutil
from common import ROOT, run, tmpdir

SCRIPT = os.path.join(ROOT, "spice", "montecarlo.py")
SAMPLES = os.path.join(ROOT, "tests", "cases", "montecarlo_samples_row.csv")


def table_lines(path):
    return [l for l in open(path).read().splitlines() if l.startswith("| ") and not l.startswith("| cell")]


def test_merge_keeps_earlier_rows_and_adds_hold():
    out = tmpdir("mc_merge")
    for ext in ("md", "csv"):
        shutil.copy(os.path.join(ROOT, "reports", f"montecarlo.{ext}"), out)
    before = [l for l in table_lines(os.path.join(out, "montecarlo.md")) if not l.startswith("| proposed_1 |")]
    r = run(["/usr/bin/python3", SCRIPT, "--from-samples", SAMPLES, "--merge", "--out", out])
    assert r.returncode == 0, r.stderr
    after = table_lines(os.path.join(out, "montecarlo.md"))
    lost = [l for l in before if l not in after]
    assert not lost, f"earlier rows changed or lost: {lost[:3]}"
    mine = [l for l in after if l.startswith("| proposed_1 | tt |")]
    assert "| proposed_1 | tt | 1.8 | 25 | 3 | 2 | 1 | 0 | 66.7% |" in mine[0], mine
    # hold: mean 20, sigma 10, worst 30, mean + 3 sigma 50 ps in each of the four cases
    hold = [l for l in mine if "| 20.0 | 10.0 | 30.0 | 50.0 |" in l]
    assert len(hold) == 4, mine
    csvrows = [l for l in open(os.path.join(out, "montecarlo.csv")) if l.startswith("rudet_sc__detff_proposed_1,tt,")]
    assert len(csvrows) == 1 and ",ho_" not in csvrows[0], csvrows


def test_merge_without_earlier_report_fails():
    out = tmpdir("mc_merge_none")
    r = run(["/usr/bin/python3", SCRIPT, "--from-samples", SAMPLES, "--merge", "--out", out])
    assert r.returncode == 2 and "--merge: no earlier report" in r.stderr, (r.returncode, r.stderr)
    assert not os.listdir(out), os.listdir(out)

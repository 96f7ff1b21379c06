"""The program's command line: bad input gives one clear line, a non-zero exit and no output;
good input gives byte-identical views on every run."""
import filecmp, os
from common import RUDET, ROOT, run, tmpdir

CASES = os.path.join(ROOT, "tests", "cases")

def _refused(args, expect, env=None):
    out = tmpdir("cli")
    r = run([RUDET, *args, "--out", out], env=env)
    assert r.returncode != 0, f"{args} was accepted"
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and expect in lines[0], f"stderr: {r.stderr!r}"
    written = [f for _, _, fs in os.walk(out) for f in fs]
    assert written == [], f"half-written output left behind: {written}"

def test_unknown_cell():
    _refused(["gen", "rudet_sl__nosuch"], "unknown cell 'rudet_sl__nosuch'")

def test_bad_option():
    _refused(["gen", "--all", "--fast"], "unknown option '--fast'")

def test_missing_rule_table():
    _refused(["gen", "--all", "--rules", os.path.join(CASES, "nope.csv")], "cannot be read")

def test_malformed_rule_tables():
    for case, expect in [("rules_relaxed_below_min.csv", "m1.2 relaxed value must be larger"),
                         ("rules_missing_rule.csv", "rule via.2 is missing"),
                         ("rules_off_grid.csv", "off the 0.005 um grid"),
                         ("rules_cut_not_fixed.csv", "fixed cut size"),
                         ("rules_bad_number.csv", "bad value")]:
        _refused(["gen", "--all", "--rules", os.path.join(CASES, case)], expect)

def test_missing_pdk_root():
    _refused(["gen", "--all"], "PDK_ROOT is not set", env={"PDK_ROOT": ""})

def test_bad_jobs():
    for bad in ("0", "two", "-1", ""):
        _refused(["gen", "--all", "--jobs", bad], "--jobs needs a whole number")

def test_deterministic_output():
    """Two runs give the same bytes, one drawing a cell at a time and one three side by side."""
    a, b = tmpdir("detA"), tmpdir("detB")
    for d, jobs in ((a, "1"), (b, "3")):
        run([RUDET, "gen", "--all", "--jobs", jobs, "--out", d], check=True)
    for sub in ("gds", "mag", "lef"):
        files = sorted(os.listdir(os.path.join(a, sub)))
        assert files, f"no {sub} written"
        assert files == sorted(os.listdir(os.path.join(b, sub))), f"{sub}: different files written"
        match, mismatch, errors = filecmp.cmpfiles(os.path.join(a, sub), os.path.join(b, sub), files, shallow=False)
        assert not mismatch and not errors, f"{sub} differs between --jobs 1 and --jobs 3: {mismatch + errors}"

def test_list_names_every_cell():
    out = run([RUDET, "list"], check=True).stdout
    assert "rudet_sl__inv\t" in out and "rudet_sl__tap\t" in out

def test_rules_the_slice_cannot_meet_fail_with_rule_and_location():
    """A relaxed value the slice pitch cannot hold stops the build with the rule id and where;
    nothing is drawn at the minimum instead."""
    _refused(["gen", "--all", "--rules", os.path.join(CASES, "rules_too_relaxed_for_pitch.csv")],
             "difftap.9 relaxed not met at y=")

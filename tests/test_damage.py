"""Planted damage, made by the program on copies under build/: each check must catch what it
should, and name the specific failure (rule id, pin or net, connection)."""
import os, re, shutil
from common import ROOT, RUDET, flow, run, tmpdir
from test_views import check_lef_pins_on_layout

CELL = "rudet_sl__inv"
CDL = os.path.join(ROOT, "cells", CELL, CELL + ".cdl")

def _damage(kind, d):
    gds = os.path.join(d, f"{CELL}__{kind}.gds")
    r = run([RUDET, "damage", CELL, kind, gds], check=True)
    return gds, r.stdout

def _drc_both(gds, d):
    m = os.path.join(d, "magic.txt")
    assert flow("drc_magic.sh", gds, CELL, m).returncode == 0
    assert flow("drc_klayout.sh", gds, CELL, d).returncode == 0
    with open(m) as f:
        magic = f.read()
    with open(os.path.join(d, CELL + ".klayout_drc.txt")) as f:
        klayout = f.read()
    return magic, klayout

def _spacing(kind, magic_rule, klayout_rule):
    d = tmpdir("dmg_" + kind)
    gds, _ = _damage(kind, d)
    magic, klayout = _drc_both(gds, d)
    assert re.search(r"MAGIC_DRC_RULE [1-9]\d* :: .*\(" + re.escape(magic_rule) + r"\)", magic), magic
    assert re.search(r"^" + re.escape(klayout_rule) + r" [1-9]", klayout, re.M), klayout

def test_met1_spacing_below_rule_fails_both_decks():
    _spacing("met1_spacing", "met1.2", "m1.2")

def test_li1_spacing_below_rule_fails_both_decks():
    _spacing("li1_spacing", "li.3", "li.3")

def _lvs(gds, d):
    spice = os.path.join(d, "lay.spice")
    assert flow("extract.sh", "lvs", gds, CELL, spice).returncode == 0
    rpt = os.path.join(d, "lvs.rpt")
    r = flow("lvs.sh", spice, CDL, CELL, rpt)
    return r, rpt

def test_only_contact_of_a_node_removed_fails_lvs_on_that_net():
    d = tmpdir("dmg_contact")
    gds, _ = _damage("poly_contact", d)
    r, rpt = _lvs(gds, d)
    assert r.returncode == 1 and "LVS FAIL" in r.stdout, r.stdout + r.stderr
    mm = run(["/usr/bin/python3", os.path.join(ROOT, "flow", "lvs_mismatch.py"), rpt]).stdout
    assert re.search(r"^PIN layout=none schematic=A$", mm, re.M), mm

def test_one_cut_of_a_pair_removed_lvs_clean_audit_fails_there():
    d = tmpdir("dmg_onecut")
    gds, out = _damage("one_cut", d)
    m = re.search(r"mcon removed at ([\d.]+),([\d.]+) um", out)
    assert m, out
    r, _ = _lvs(gds, d)
    assert r.returncode == 0, "a missing second cut must not change the netlist"
    a = run([RUDET, "audit", "--gds", gds, CELL, "--out", d])
    assert a.returncode == 1, a.stdout
    assert "avoidable=1 " in a.stdout, a.stdout
    # The remaining cut of that pair is the one reported: same column, one pitch from the removed one.
    x, y = float(m.group(1)), float(m.group(2))
    rep = re.findall(r"avoidable single mcon at ([\d.]+),([\d.]+) um", a.stdout)
    assert len(rep) == 1, a.stdout
    rx, ry = map(float, rep[0])
    assert abs(rx - x) < 1e-6 and abs(abs(ry - y) - 0.39) < 1e-6, (rep, x, y)

def test_undamaged_cell_passes_the_same_checks():
    """The control: the same checks on the undamaged cell pass, so each failure above is the damage's."""
    d = tmpdir("dmg_none")
    gds = os.path.join(ROOT, "build", "gds", CELL + ".gds")
    magic, klayout = _drc_both(gds, d)
    assert "MAGIC_DRC_COUNT 0" in magic and "KLAYOUT_DRC_COUNT 0" in klayout
    r, _ = _lvs(gds, d)
    assert r.returncode == 0
    assert run([RUDET, "audit", "--gds", gds, CELL, "--out", d]).returncode == 0

def test_lef_pin_moved_off_its_shape_is_caught():
    d = tmpdir("dmg_lef")
    src = os.path.join(ROOT, "cells", CELL, CELL + ".lef")
    bad = os.path.join(d, CELL + ".lef")
    text = open(src).read()
    # Move the first RECT of pin A up by 1 um.
    i = text.index("PIN A")
    j = text.index(" RECT ", i) + 1
    k = text.index(";", j)
    f = text[j:k].split()
    moved = f"RECT {f[1]} {float(f[2]) + 1:.3f} {f[3]} {float(f[4]) + 1:.3f} "
    open(bad, "w").write(text[:j] + moved + text[k:])
    gds = os.path.join(ROOT, "build", "gds", CELL + ".gds")
    assert check_lef_pins_on_layout(src, gds, CELL) == []
    errs = check_lef_pins_on_layout(bad, gds, CELL)
    assert len(errs) == 1 and errs[0].startswith("A met2"), errs

def _lvs_cell(cell, gds, d):
    spice = os.path.join(d, "lay.spice")
    assert flow("extract.sh", "lvs", gds, cell, spice).returncode == 0
    rpt = os.path.join(d, "lvs.rpt")
    r = flow("lvs.sh", spice, os.path.join(ROOT, "cells", cell, cell + ".cdl"), cell, rpt)
    mm = run(["/usr/bin/python3", os.path.join(ROOT, "flow", "lvs_mismatch.py"), rpt]).stdout if r.returncode else ""
    return r, mm

def test_d_and_clk_swapped_fails_lvs_on_those_pins():
    cell = "rudet_sl__detff_proposed"
    d = tmpdir("dmg_swap")
    gds = os.path.join(d, cell + ".gds")
    run([RUDET, "damage", cell, "swap_pins:D:CLK", gds], check=True)
    r, mm = _lvs_cell(cell, gds, d)
    assert r.returncode == 1, r.stdout
    assert re.search(r"^PIN layout=CLK schematic=D$", mm, re.M) and re.search(r"^PIN layout=D schematic=CLK$", mm, re.M), mm

def test_shadow_latch_output_cut_fails_lvs_on_that_net():
    cell = "rudet_sl__detff_monitor"
    d = tmpdir("dmg_shadow")
    gds = os.path.join(d, cell + ".gds")
    run([RUDET, "damage", cell, "cut_net:SB", gds], check=True)
    r, mm = _lvs_cell(cell, gds, d)
    assert r.returncode == 1, r.stdout
    assert re.search(r"^NET \S+ schematic=SB ", mm, re.M), mm

def test_d_and_clk_swapped_fails_the_extracted_simulation():
    """The same swapped copy, simulated after extraction against the Verilog model: must fail."""
    cell = "rudet_sl__detff_proposed"
    d = tmpdir("dmg_swap_sim")
    gds = os.path.join(d, cell + ".gds")
    run([RUDET, "damage", cell, "swap_pins:D:CLK", gds], check=True)
    r = run(["/usr/bin/python3", os.path.join(ROOT, "spice", "detff_func.py"), cell, "tt", "1.8", "25",
             os.path.join(d, "sim"), "--damaged-gds", gds])
    assert r.returncode == 1, r.stdout + r.stderr
    assert re.search(r"FUNC FAIL " + cell + r" tt first mismatch at sample k=\d+", r.stdout), r.stdout

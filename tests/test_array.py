"""The test tile's addressable DETFF array (issue 5): a checkerboard and its inverse are written
through the addressing (WE<r>, DATA<c>) and read back through the scan chain, bit exact
  - in ngspice on the extracted netlists of one full row and one full column, drawn by the array
    generator (spice/array_scan.py), and
  - for the whole 8 x 8 array at gate level in iverilog, on a model built from the hand netlist
    tile/rudet_tile__array.cdl and the cells' Verilog (flow/array_gatesim.py).
The array options (every slice DETFF with pins D, CLK, Q as the flip-flop): each option's hand
netlists are the default's circuit with that flip-flop, its 8 x 8 runs the same gate-level check,
and one option's row (nand) the extracted write/scan at tt.  (Each option's row signs off in
test_tile; the options' 8 x 8 arrays sign off in `make array-options`.)
Damage: a scan link broken in a copy (the met1 hop of one column removed from the row's layout;
one mux's SI cut in the netlist) must make the read-back fail on exactly the bits that pass
through the broken link."""
import os, re
from common import BUILD, ROOT, RUDET, cells, run, tmpdir

PY = "/usr/bin/python3"


def _lines(out, tag):
    rows = []
    for l in out.splitlines():
        if l.startswith(tag + " "):
            w = l.split()
            kv = dict(x.split("=", 1) for x in w if "=" in x)
            wrong = [] if kv["wrong"] == "-" else [int(b) for b in kv["wrong"].split(",")]
            rows.append({"words": w, "expect": kv["expect"], "read": kv["read"], "wrong": wrong, "ok": w[-1] == "ok"})
    return rows


def test_array_scan_extracted_row_and_column():
    d = tmpdir("array_scan")
    r = run([PY, os.path.join(ROOT, "spice", "array_scan.py"), "--out", d, "--report", os.path.join(d, "r.md")])
    rows = _lines(r.stdout, "ARRAY")
    assert [(x["words"][1], x["words"][3]) for x in rows] == [
        ("rudet_tile__array_row", "checkerboard"), ("rudet_tile__array_row", "inverse"),
        ("rudet_tile__array_col", "checkerboard"), ("rudet_tile__array_col", "inverse")], r.stdout + r.stderr
    for x in rows:
        assert len(x["expect"]) == 8 and x["read"] == x["expect"] and x["ok"], x
    assert r.returncode == 0, r.stdout + r.stderr


def _cut_hop(gds_in, gds_out, top, column):
    """Removes the met1 bridge of the scan hop in front of the given column (the link from chain
    bit column-1 to bit column) from a copy of the part."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(gds_in)
    cell = ly.cell(top)
    met1 = ly.layer(68, 20)
    # The bridges: top-level met1 as wide as three tracks, one wire high, on row 0's data track.
    bridges = sorted((s for s in cell.shapes(met1).each()
                      if s.bbox().width() == 1020 and s.bbox().height() == 290 and s.bbox().center().y == 2040),
                     key=lambda s: s.bbox().left)
    assert len(bridges) == 8, len(bridges)
    cell.shapes(met1).erase(bridges[column])
    ly.write(gds_out)


def test_array_scan_extracted_broken_link_fails_on_its_bits():
    """A copy of the row with the hop into column 4 removed: mux 4's SI floats (held at 0 V),
    so chain bits 4..7 still read back and bit 3 (the first that must cross the cut, a one in
    the checkerboard) does not.  The checkerboard alone (half the simulated time)."""
    d = tmpdir("array_cut")
    top = "rudet_tile__array_row"
    gds = os.path.join(d, top + ".gds")
    _cut_hop(os.path.join(BUILD, "gds", top + ".gds"), gds, top, 4)
    r = run([PY, os.path.join(ROOT, "spice", "array_scan.py"), "--part", top, "--gds", gds, "--out", d,
             "--pattern", "checkerboard", "--report", os.path.join(d, "r.md")])
    rows = _lines(r.stdout, "ARRAY")
    assert len(rows) == 1 and rows[0]["words"][3] == "checkerboard", r.stdout + r.stderr
    assert 3 in rows[0]["wrong"] and all(b < 4 for b in rows[0]["wrong"]), rows
    assert r.returncode == 1, r.stdout + r.stderr


def test_array_gate_level_8x8():
    d = tmpdir("array_gatesim")
    r = run([PY, os.path.join(ROOT, "flow", "array_gatesim.py"), "--out", d])
    rows = _lines(r.stdout, "ARRAYV")
    assert [x["words"][2] for x in rows] == ["checkerboard", "inverse"], r.stdout + r.stderr
    for x in rows:
        assert len(x["expect"]) == 64 and x["read"] == x["expect"] and x["ok"], x
    # chain order is row-major: the checkerboard's first bit out (chain bit 63, row 7 column 7) is 0
    assert rows[0]["expect"][0] == "0" and rows[1]["expect"][0] == "1"
    assert r.returncode == 0, r.stdout + r.stderr


def test_array_gate_level_broken_link_fails_on_its_bits():
    """A copy of the netlist whose mux (3,4) takes its SI from an open net: every chain bit that
    must pass that link (0..27) reads wrong, every later bit (28..63) still reads back."""
    d = tmpdir("array_gatesim_cut")
    src = open(os.path.join(ROOT, "tile", "rudet_tile__array.cdl")).read()
    cut, n = re.subn(r"^XM3_4 Q3_3 ", "XM3_4 OPEN_LINK ", src, flags=re.M)
    assert n == 1
    cdl = os.path.join(d, "rudet_tile__array.cdl")
    with open(cdl, "w") as f:
        f.write(cut)
    r = run([PY, os.path.join(ROOT, "flow", "array_gatesim.py"), "--cdl", cdl, "--out", d])
    rows = _lines(r.stdout, "ARRAYV")
    assert len(rows) == 2, r.stdout + r.stderr
    for x in rows:
        assert x["wrong"] == list(range(28)), x
    assert r.returncode == 1, r.stdout + r.stderr


def test_array_gate_level_bad_netlist_refused():
    d = tmpdir("array_gatesim_bad")
    cdl = os.path.join(d, "bad.cdl")
    with open(cdl, "w") as f:
        f.write(".subckt rudet_tile__array SI SO\nXM0 SI SO rudet_sl__no_such_cell\n.ends\n")
    r = run([PY, os.path.join(ROOT, "flow", "array_gatesim.py"), "--cdl", cdl, "--out", d])
    assert r.returncode == 2 and "rudet_sl__no_such_cell" in r.stderr and r.stderr.count("\n") == 1, r.stderr


DETFF = "rudet_sl__detff_"


def _names(cmd):
    return [l.split("\t")[0] for l in run(cmd, check=True).stdout.splitlines() if l.strip()]


def _options():
    """The array options from the program: {option: (8x8 part, row part)}."""
    arrays = _names([RUDET, "parts", "--array-options"])
    rows = [p for p in _names([RUDET, "parts"]) if p.startswith("rudet_tile__array_row_")]
    opts = {p[len("rudet_tile__array_"):]: p for p in arrays}
    assert sorted(opts) == sorted(r[len("rudet_tile__array_row_"):] for r in rows), (arrays, rows)
    return {o: (p, "rudet_tile__array_row_" + o) for o, p in opts.items()}


def _subckt(path):
    """(name, ports, instance lines) of the one .subckt in a hand netlist; + lines joined."""
    lines = []
    for l in open(path):
        l = l.rstrip("\n")
        if l.startswith("+") and lines:
            lines[-1] += " " + l[1:].strip()
        elif l.strip() and not l.startswith("*"):
            lines.append(l.strip())
    heads = [l.split() for l in lines if l.lower().startswith(".subckt")]
    assert len(heads) == 1, path
    return heads[0][1], heads[0][2:], [l.split() for l in lines if l[0] in "Xx"]


def test_array_options_are_every_plain_detff_slice():
    """The options are every slice DETFF whose hand CDL has the ports D CLK Q (and power) only
    (so not the monitor, which has ERR), less the default (proposed, rudet_tile__array)."""
    plain = set()
    for c in cells():
        if c.startswith(DETFF):
            name, ports, _ = _subckt(os.path.join(ROOT, "cells", c, c + ".cdl"))
            if ports == ["D", "CLK", "Q", "VPWR", "VGND"]:
                plain.add(c[len(DETFF):])
    assert "monitor" not in plain and len(plain) >= 9, plain
    assert sorted(_options()) == sorted(plain - {"proposed"}), (sorted(_options()), sorted(plain))


def test_array_option_netlists_are_the_array_with_their_flip_flop():
    """Each option's hand netlists (8 x 8 and row) are the default's, instance for instance, with
    that option's flip-flop in every flip-flop instance and nothing else changed."""
    default = {"array": _subckt(os.path.join(ROOT, "tile", "rudet_tile__array.cdl")),
               "row": _subckt(os.path.join(ROOT, "tile", "rudet_tile__array_row.cdl"))}
    for o, parts in _options().items():
        for kind, part in zip(("array", "row"), parts):
            _, dports, dinst = default[kind]
            name, ports, inst = _subckt(os.path.join(ROOT, "tile", part + ".cdl"))
            assert name == part and ports == dports, (part, name, ports)
            ffs = [x for x in inst if x[-1].startswith(DETFF)]
            assert ffs and all(x[-1] == DETFF + o for x in ffs), (part, {x[-1] for x in ffs})
            swapped = [x[:-1] + [DETFF + "proposed"] if x[-1] == DETFF + o else x for x in inst]
            assert swapped == dinst, part


def test_array_options_gate_level_8x8():
    """Every option's 8 x 8 hand netlist writes and reads back a checkerboard and its inverse at
    gate level (the option's Verilog model)."""
    d = tmpdir("array_options_gatesim")
    bad = []
    for o, (part, _) in sorted(_options().items()):
        r = run([PY, os.path.join(ROOT, "flow", "array_gatesim.py"),
                 "--cdl", os.path.join(ROOT, "tile", part + ".cdl"), "--out", os.path.join(d, o)])
        rows = _lines(r.stdout, "ARRAYV")
        if ([x["words"][1:3] for x in rows] != [[part, "checkerboard"], [part, "inverse"]] or r.returncode != 0
                or not all(len(x["expect"]) == 64 and x["read"] == x["expect"] and x["ok"] for x in rows)):
            bad.append((o, r.returncode, r.stdout[-400:], r.stderr[-400:]))
    assert not bad, bad


def test_array_option_nand_row_scan_extracted_tt():
    """One non-default option on its extracted netlist: the nand array's row (1 x 8) at tt."""
    part = _options()["nand"][1]
    d = tmpdir("array_option_scan")
    r = run([PY, os.path.join(ROOT, "spice", "array_scan.py"), "--part", part, "--corner", "tt",
             "--out", d, "--report", os.path.join(d, "r.md")])
    rows = _lines(r.stdout, "ARRAY")
    assert [(x["words"][1], x["words"][2], x["words"][3]) for x in rows] == [
        (part, "tt", "checkerboard"), (part, "tt", "inverse")], r.stdout + r.stderr
    for x in rows:
        assert len(x["expect"]) == 8 and x["read"] == x["expect"] and x["ok"], x
    assert r.returncode == 0, r.stdout + r.stderr

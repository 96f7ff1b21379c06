"""The test tile's parts (issue 5): each signs off (both DRC decks 0, netgen LVS against the
hand-written structural netlist in tile/, no avoidable single cut); the ring oscillator's period
on its RC-extracted netlist agrees within 10% with 2 x stages x the stage delay of the extracted
delay chain at tt and ss; a ring with its feedback wire cut and a monitor row with its shadow
latch output cut fail LVS."""
import os, re
from common import BUILD, ROOT, RUDET, made_signoff_row, run, tmpdir

def parts():
    out = run([RUDET, "parts"], check=True).stdout
    return [l.split("\t")[0] for l in out.splitlines() if l.strip()]

def _signoff(part, gds=None):
    d = tmpdir("part")
    r = run(["bash", os.path.join(ROOT, "flow", "signoff_part.sh"), part] + ([gds] if gds else []),
            env={"SIGNOFF_DIR": d})
    with open(os.path.join(d, part, "row.csv")) as f:
        return r, f.read().strip().split(","), os.path.join(d, part)

def test_tile_parts_sign_off():
    """Every part and the top tile sign off.  A part that `make` signed off in this build with
    unchanged inputs is judged on that row (CI runs `make` then `make check`)."""
    ps = parts()
    assert "rudet_tile__ring" in ps and "rudet_tile__chain" in ps, ps
    bad = []
    for p in ps:
        made = made_signoff_row(p)
        if made is not None:
            if made[0] != p or made[1:4] != ["0", "0", "match"] or made[5] != "0":
                bad.append((made, "from make's sign-off"))
            continue
        r, row, _ = _signoff(p)
        if row[1:4] != ["0", "0", "match"] or row[5] != "0" or r.returncode != 0:
            bad.append((row, r.stdout[-500:], r.stderr[-500:]))
    assert not bad, bad

def test_tile_ring_period_tt_ss():
    d = tmpdir("ring")
    rep = os.path.join(d, "tile_ring.md")
    r = run(["/usr/bin/python3", os.path.join(ROOT, "spice", "ring.py"), "--report", rep, "--out", d])
    lines = [l for l in r.stdout.splitlines() if l.startswith("RING ")]
    assert [l.split()[1] for l in lines] == ["tt", "ss"], r.stdout + r.stderr
    for l in lines:
        kv = dict(x.split("=") for x in l.split()[2:-1])
        assert abs(float(kv["dev"])) <= 0.10 and l.endswith(" ok"), l
        assert 100 < float(kv["period_ps"]) < 100000 and 5 < float(kv["stage_ps"]) < 500, l
    assert r.returncode == 0, r.stdout + r.stderr

def test_tile_ring_feedback_cut_fails_lvs():
    """A copy of the ring with the met2 turn through column S removed (the feedback to the
    nand2 and the tap to the buffers): DRC stays clean, LVS must fail."""
    import klayout.db as kdb
    d = tmpdir("ringcut")
    ly = kdb.Layout()
    ly.read(os.path.join(BUILD, "gds", "rudet_tile__ring.gds"))
    top = ly.cell("rudet_tile__ring")
    met2 = ly.layer(69, 20)
    # the vertical of column S: the tallest top-level met2 shape that is not a power strap
    shapes = sorted((s for s in top.shapes(met2).each() if s.bbox().height() > s.bbox().width()),
                    key=lambda s: s.bbox().left)
    col_s = [s for s in shapes if s.bbox().bottom > 0]  # the power straps and EN start at the bottom edge
    assert col_s, "no turn vertical found"
    top.shapes(met2).erase(col_s[0])
    gds = os.path.join(d, "rudet_tile__ring.gds")
    ly.write(gds)
    r, row, out = _signoff("rudet_tile__ring", gds)
    assert row[1:3] == ["0", "0"], row
    assert row[3] == "mismatch", row
    assert r.returncode == 1, r.stdout + r.stderr

def _damaged_monrow(d):
    """A copy of the monitor row whose monitors have the shadow latch output (SB) cut: the
    monitor cell drawn by `rudet damage ... cut_net:SB`, put in place of the monitor cell."""
    import klayout.db as kdb
    dmg = os.path.join(d, "monitor_sb_cut.gds")
    run([RUDET, "damage", "rudet_sl__detff_monitor", "cut_net:SB", dmg], check=True)
    ly = kdb.Layout()
    ly.read(os.path.join(BUILD, "gds", "rudet_tile__monrow.gds"))
    src = kdb.Layout()
    src.read(dmg)
    mon, cut = ly.cell("rudet_sl__detff_monitor"), src.cell("rudet_sl__detff_monitor")
    assert mon is not None and cut is not None
    mon.clear_shapes()
    for li in src.layer_indexes():
        mon.shapes(ly.layer(src.get_info(li))).insert(cut.shapes(li))
    out = os.path.join(d, "rudet_tile__monrow.gds")
    ly.write(out)
    return out

def test_tile_monrow_shadow_cut_fails_lvs():
    """Issue 7, fault 2 on the tile part: the shadow latch output cut in a copy of the monitor
    row: LVS of the part fails on net SB; DRC stays clean."""
    d = tmpdir("monrow_cut")
    r, row, out = _signoff("rudet_tile__monrow", _damaged_monrow(d))
    assert row[1:3] == ["0", "0"], row
    assert row[3] == "mismatch", row
    mm = open(os.path.join(out, "rudet_tile__monrow.lvs_mismatch.txt")).read()
    assert "SB" in mm, mm

def test_tile_top_tapd_cut_fails_lvs():
    """The top tile's own wiring: a copy with the TAPD bus (data tap line TAP -> monitor row D,
    the channel's third met1 track) removed must fail LVS, and the mismatch must name TAPD.
    LVS only (LVS_ONLY=1 in flow/signoff_part.sh): the clean tile's DRC runs in the sign-off test."""
    import klayout.db as kdb
    d = tmpdir("top_tapd_cut")
    ly = kdb.Layout()
    ly.read(os.path.join(BUILD, "gds", "rudet_tile__top.gds"))
    top = ly.cell("rudet_tile__top")
    met1 = ly.layer(68, 20)
    # the channel's buses: the long horizontal met1 shapes of the top cell, nearest the parts
    # first (docs/tile.md: VGND, VPWR, TAPD, TAPC)
    buses = sorted((s for s in top.shapes(met1).each() if s.bbox().width() > 20 * s.bbox().height()),
                   key=lambda s: -s.bbox().top)
    assert len(buses) == 4, [str(s.bbox()) for s in buses]
    top.shapes(met1).erase(buses[2])
    gds = os.path.join(d, "rudet_tile__top.gds")
    ly.write(gds)
    r = run(["bash", os.path.join(ROOT, "flow", "signoff_part.sh"), "rudet_tile__top", gds],
            env={"SIGNOFF_DIR": d, "LVS_ONLY": "1"})
    assert r.returncode == 1 and "lvs=mismatch" in r.stdout, r.stdout + r.stderr
    mm = open(os.path.join(d, "rudet_tile__top", "rudet_tile__top.lvs_mismatch.txt")).read()
    assert re.search(r"\bTAPD\b", mm), mm

_CASES = ["fall/fall", "fall/rise", "rise/fall", "rise/rise"]

def _sweep(d, *extra):
    rep = os.path.join(d, "tile_err_sweep.md")
    r = run(["/usr/bin/python3", os.path.join(ROOT, "spice", "err_sweep.py"), "--corner", "tt", "-j", "2",
             "--out", d, "--report", rep, *extra])
    lines = [l for l in r.stdout.splitlines() if l.startswith("ERRSWEEP tt ")]
    assert len(lines) == 1, r.stdout + r.stderr
    return r, lines[0], open(rep).read()

def test_tile_err_sweep_tt():
    """Issue 5, the monitor: the data arrival swept with the two tap lines across the window on
    the extracted tile parts (tt, 15 runs); the window's start from Q, its end from the shadow
    latch node, ERR = 1 inside and 0 outside beyond a one-tap guard, >= 5 arrivals each side."""
    r, line, rep = _sweep(tmpdir("errsweep"))
    assert line.split()[2] == "pass" and r.returncode == 0, r.stdout + r.stderr
    kv = dict(w.split("=", 1) for w in line.split()[3:])
    assert 20 < float(kv["step_ps"]) < 80, line
    for c in _CASES:
        w = [x for x in line.split() if x.startswith(c + ":")]
        assert len(w) == 1, (c, line)
        parts = dict(x.split("=") for x in w[0][len(c) + 1:].split(","))
        l_lo, l_hi = (float(x) for x in parts["L"].split(".."))
        u_lo, u_hi = (float(x) for x in parts["U"].split(".."))
        below, inside, above = (int(x) for x in parts["n"].split("/"))
        assert l_hi < u_lo and u_lo - l_hi > 100, (c, line)
        assert min(below, inside, above) >= 5, (c, line)
    assert "## tt (1.8 V, 25 C): pass" in rep

def test_tile_monrow_shadow_cut_fails_err_sweep():
    """Issue 7, fault 2: the monitor row with its monitors' shadow latch output (SB) cut: the ERR
    sweep (3 runs) must fail for that reason: the shadow node no longer holds what it took (its
    closing is not bracketed in some case) and ERR fires on edges with no D transition (the
    compare reads a floating SB).  ERR does fire inside the window in some runs, so "ERR never
    fires inside the window" is not what this cut gives; the test asserts what it gives."""
    d = tmpdir("errsweep_cut")
    r, line, rep = _sweep(d, "--monrow", _damaged_monrow(d), "--u=-3,1,5")
    assert line.split()[2] == "FAIL" and r.returncode == 1, r.stdout + r.stderr
    assert re.search(r"ERR 1 on CLK (rise|fall) edge \d+, which has no D transition", r.stdout), r.stdout
    assert "the shadow latch's closing (S1) is not bracketed" in r.stdout, r.stdout

def test_tile_top_pins_at_edges_match_netlist():
    """Every pin of the top tile is a met2 shape touching the tile's bottom or top edge, and the
    pin names are exactly the ports of the hand netlist tile/rudet_tile__top.cdl; a copy of the
    tile with one pin moved inside must be caught."""
    import klayout.db as kdb
    ports = []
    for line in open(os.path.join(ROOT, "tile", "rudet_tile__top.cdl")):
        if line.startswith(".subckt") or (ports and line.startswith("+")):
            ports += line.split()[2 if line.startswith(".subckt") else 1:]
        elif ports:
            break

    def pins(layout):
        top = layout.cell("rudet_tile__top")
        box = kdb.Box()
        for s in top.shapes(layout.layer(235, 4)).each():
            box += s.bbox()
        shapes = [s.bbox() for s in top.shapes(layout.layer(69, 16)).each() if not s.is_text()]
        found, off_edge = set(), []
        for t in top.shapes(layout.layer(69, 5)).each():
            if not t.is_text():
                continue
            at = [b for b in shapes if b.contains(kdb.Point(t.text.x, t.text.y))]
            if not at or not any(b.bottom == box.bottom or b.top == box.top for b in at):
                off_edge.append(t.text.string)
            found.add(t.text.string)
        return found, off_edge

    ly = kdb.Layout()
    ly.read(os.path.join(BUILD, "gds", "rudet_tile__top.gds"))
    found, off_edge = pins(ly)
    assert found == set(ports) and len(ports) == 63, (sorted(found ^ set(ports)), len(ports))
    assert not off_edge, off_edge
    # damage: the RING_EN pin shape and label moved 5 um up into the tile
    top = ly.cell("rudet_tile__top")
    label = [t for t in top.shapes(ly.layer(69, 5)).each() if t.is_text() and t.text.string == "RING_EN"][0]
    p = kdb.Point(label.text.x, label.text.y)
    shape = [s for s in top.shapes(ly.layer(69, 16)).each() if not s.is_text() and s.bbox().contains(p)][0]
    top.shapes(ly.layer(69, 16)).replace(shape, shape.bbox().moved(0, 5000))
    top.shapes(ly.layer(69, 5)).replace(label, kdb.Text("RING_EN", kdb.Trans(p.x, p.y + 5000)))
    found, off_edge = pins(ly)
    assert off_edge == ["RING_EN"], off_edge

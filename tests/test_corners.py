"""The corner Liberty views (`make corners`): a quick consistency check.

- At every corner but tt (tt is test_liberty's) one cell is re-simulated with test_liberty's own
  bench: the proposed DETFF slice, or Blair's where the proposed cell has no Liberty (at
  ss_n40C_1v60 it does not capture a 1 through its NMOS pass gates, see reports/corners.md).
  Its four CLK->Q delays at the middle table point must agree within 10% with that corner's
  committed .lib; a corner without either view fails.  A copy of one corner's .lib with one
  delay halved must fail on exactly that arc and that corner, and nowhere else.
- OpenSTA reads every committed corner view (sta_check: no warning, both CLK edges timed).
"""
import os
from concurrent.futures import ThreadPoolExecutor
from common import ROOT, tmpdir

import test_liberty as TL
import charlib      # noqa: E402  (test_liberty put spice/ and flow/ on the path)

CELL = "rudet_sl__detff_proposed"
FALLBACK = "rudet_sl__detff_blair"
CORNERS = ["ss_100C_1v60"] + list(charlib.EXTRA_CORNERS)
DAMAGED = ("ff_n40C_1v95", "fall", "rise")      # corner, CLK edge, Q direction
WORKERS = 3


def lib(cell, corner):
    return os.path.join(ROOT, "cells", cell, f"{cell}__{corner}.lib")


def test_corner_arcs_agree_and_a_halved_delay_is_caught():
    pick = {c: next((x for x in (CELL, FALLBACK) if os.path.exists(lib(x, c))), None) for c in CORNERS}
    missing = [c for c, x in pick.items() if x is None]
    assert not missing, f"no Liberty of {CELL} or {FALLBACK} at {missing} (run make corners)"
    assert pick[DAMAGED[0]] == CELL, pick
    base = tmpdir("corner_resim")
    pex = {x: charlib.extract(x, os.path.join(base, x)) for x in set(pick.values())}

    def one(corner):
        x = pick[corner]
        return corner, TL.resim(x, os.path.join(base, x), corner=corner, pex=pex[x])
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        sims = dict(ex.map(one, CORNERS))

    def check(libs):
        return [f"{c}: {b}" for c in CORNERS for b in TL.compare(pick[c], libs[c], sims[c])]
    libs = {c: lib(pick[c], c) for c in CORNERS}
    bad = check(libs)
    assert not bad, "\n".join(bad)

    # damage: one corner's falling-edge Q-rise delay halved at the middle point
    corner, edge, qd = DAMAGED
    assert (edge, qd) == ("fall", "rise")    # TL.halve edits the falling_edge cell_rise table
    txt = open(libs[corner]).read()
    tv = TL.table_value(txt, CELL, "Q", "falling_edge", "cell_rise", charlib.MID_SLEW, charlib.MID_LOAD)
    dmg = os.path.join(base, f"{CELL}__{corner}__damaged.lib")
    open(dmg, "w").write(TL.halve(txt, tv))
    found = check(dict(libs, **{corner: dmg}))
    assert len(found) == 1 and found[0].startswith(f"{corner}: Q fall-edge cell_rise"), found


def test_opensta_reads_every_corner_view():
    jobs = [(c, k) for c in TL.detffs() for k in charlib.EXTRA_CORNERS if os.path.exists(lib(c, k))]
    assert any(c == CELL for c, _ in jobs), "no corner Liberty of the proposed slice"
    TL.sta_all(jobs, "sta_corners", WORKERS)

"""No cell of ours is a copy of a kit standard cell (tests/kit_xor.py), and the check can fail:
a renamed, moved and mirrored kit cell is caught, while the same copy with a 10 nm hole in one
met1 shape (same bounding box and shape counts, so only the XOR tells them apart) is not."""
import os
import klayout.db as kdb
from common import cells, tmpdir
import kit_xor

KIT_CELL = "sky130_fd_sc_hd__inv_1"
OURS = "rudet_sl__inv"


def _kit_copy(path, orient, hole=False):
    """Writes KIT_CELL renamed to OURS (all layers), moved by an odd offset and transformed by
    orient; with hole, a 10 nm square is cut out of the middle of its largest met1 polygon."""
    src = kdb.Layout()
    src.read(kit_xor.KIT_GDS)
    kc = src.cell(KIT_CELL)
    assert kc is not None, f"{KIT_CELL} not in {kit_xor.KIT_GDS}"
    out = kdb.Layout()
    out.dbu = src.dbu
    top = out.create_cell(OURS)
    t = kdb.ICplxTrans(kdb.Trans(kdb.Vector(12345, -6789)) * orient)
    for li in src.layer_indexes():
        dst = out.layer(src.get_info(li))
        top.shapes(dst).insert(kc.begin_shapes_rec(li), t)
    if hole:
        met1 = out.layer(68, 20)
        reg = kdb.Region(top.shapes(met1)).merged()
        big = max(reg.each(), key=lambda p: p.area())
        c = big.bbox().center()
        cut = kdb.Region(kdb.Box(c.x - 5, c.y - 5, c.x + 5, c.y + 5))
        assert (cut - reg).is_empty(), "hole not inside met1"
        top.shapes(met1).clear()
        top.shapes(met1).insert(reg - cut)
    out.write(path)


def test_every_cell_unique_vs_kit():
    ours = cells()
    assert ours, "no cells listed"
    results = kit_xor.check(ours)
    n_kit = len(kit_xor.kit())
    assert n_kit > 400, f"only {n_kit} kit cells read"
    for c, eq, n in results:
        assert eq is None, f"{c} equals kit cell {eq}"
        assert n == n_kit


def test_control_renamed_mirrored_kit_cell_is_caught():
    d = tmpdir("kitxor")
    for name, orient in (("mx", kdb.Trans.M90), ("my", kdb.Trans.M0), ("r180", kdb.Trans.R180)):
        gds = os.path.join(d, f"{OURS}_{name}.gds")
        _kit_copy(gds, orient)
        eq, _ = kit_xor.compare(gds, OURS)
        assert eq is not None, f"{name}: renamed copy of {KIT_CELL} not caught"
        # another kit cell drawn identically on these four layers would also do
        assert eq == KIT_CELL or _same(eq), f"{name}: reported {eq}"


def test_control_near_copy_is_unique():
    d = tmpdir("kitxor")
    gds = os.path.join(d, f"{OURS}_hole.gds")
    _kit_copy(gds, kdb.Trans.M0, hole=True)
    eq, _ = kit_xor.compare(gds, OURS)
    assert eq is None, f"copy with a 10 nm met1 hole reported equal to {eq}"


def _same(other):
    k = kit_xor.kit()
    a, b = k[KIT_CELL], k[other]
    return a.key() == b.key() and all((x ^ y).is_empty() for x, y in zip(a.regions, b.regions))

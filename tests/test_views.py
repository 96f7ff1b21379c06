"""Views agree with each other: KLayout reads back exactly the shapes written, the Magic .mag
view extracts to the same netlist as the GDS, the committed LEF is the generated one and its
pins lie on drawn pin shapes."""
import os
import klayout.db as kdb
from common import BUILD, ROOT, RUDET, cells, flow, run, tmpdir

def _klayout_shapes(gds, top):
    ly = kdb.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    assert cell is not None, f"{top} not in {gds}"
    dbu_nm = round(ly.dbu * 1000)
    shapes = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_polygon() or s.is_box() or s.is_path():
                poly = s.polygon.transformed(it.trans())
                pts = sorted((p.x * dbu_nm, p.y * dbu_nm) for p in poly.each_point_hull())
                shapes.append((f"{info.layer}/{info.datatype}", tuple(pts)))
            it.next()
    return shapes

def test_klayout_reads_back_exactly_the_shapes_written():
    for c in cells():
        # Row cells' arrays hold the kit's tap cells (flow/row_context.py): only slices here.
        for top in (c, c + "__array") if c.startswith("rudet_sl__") else (c,):
            dump = run([RUDET, "dump", c], check=True).stdout if top == c else None
            got = _klayout_shapes(os.path.join(BUILD, "gds", top + ".gds"), top)
            if dump is None:
                # The array holds nine copies of the cell's shapes.
                one = _klayout_shapes(os.path.join(BUILD, "gds", c + ".gds"), c)
                drawn = [s for s in one if not s[0].endswith(("/16", "/4"))]
                arr = [s for s in got if not s[0].endswith(("/16", "/4"))]
                assert len(arr) == 9 * len(drawn) + 0, f"{top}: {len(arr)} shapes, expected {9 * len(drawn)}"
                continue
            want = []
            for line in dump.splitlines():
                f = line.split()
                pts = sorted((int(f[i]), int(f[i + 1])) for i in range(1, len(f), 2))
                want.append((f[0], tuple(pts)))
            drawn = sorted(s for s in got if not s[0].endswith(("/16", "/4")))
            assert drawn == sorted(want), f"{c}: KLayout read {len(drawn)} drawn shapes, program wrote {len(want)}"

def test_mag_view_extracts_like_gds():
    d = tmpdir("magvsgds")
    for c in cells():
        # A slice without devices (the tap) extracts to an empty netlist in a hierarchy:
        # only the cell itself is compared there.
        # Row cells' contexts are built by KLayout with kit tap cells and have no .mag view.
        tops = (c, c + "__ctx", c + "__array") if c.startswith("rudet_sl__") and c != "rudet_sl__tap" else (c,)
        for top in tops:
            a, b = os.path.join(d, top + ".gds.spice"), os.path.join(d, top + ".mag.spice")
            r1 = flow("extract.sh", "lvs", os.path.join(BUILD, "gds", top + ".gds"), top, a)
            r2 = flow("extract.sh", "lvs", os.path.join(BUILD, "mag", top + ".mag"), top, b)
            assert r1.returncode == 0 and r2.returncode == 0, r1.stderr + r2.stderr
            r = flow("lvs.sh", b, a, top, os.path.join(d, top + ".rpt"))
            assert r.returncode == 0 and "LVS PASS" in r.stdout, f"{top}: .mag and GDS extract differently"

def _lef_pins(text):
    pins, cur, layer = {}, None, None
    for line in text.splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] == "PIN":
            cur = f[1]
        elif f[0] == "END" and len(f) > 1 and f[1] == cur:
            cur = None
        elif cur and f[0] == "LAYER":
            layer = f[1]
        elif cur and f[0] == "RECT":
            pins.setdefault(cur, []).append((layer, tuple(round(float(v) * 1000) for v in f[1:5])))
    return pins

def test_committed_lef_is_generated_lef():
    for c in cells():
        committed = os.path.join(ROOT, "cells", c, c + ".lef")
        assert os.path.exists(committed), f"no committed LEF for {c}"
        with open(committed) as f1, open(os.path.join(BUILD, "lef", c + ".lef")) as f2:
            assert f1.read() == f2.read(), f"{c}: committed LEF differs from the generated one"

def check_lef_pins_on_layout(lef_path, gds_path, top):
    """Every LEF pin rectangle must lie inside a pin-purpose shape carrying the same name."""
    ly = kdb.Layout()
    ly.read(gds_path)
    cell = ly.cell(top)
    # LEF layer -> (pin shape layer/datatype, label layer/datatype), as the kit and Magic use them
    names = {"li1": ((67, 16), (67, 5)), "met1": ((68, 16), (68, 5)), "met2": ((69, 16), (69, 5)),
             "nwell": ((64, 16), (64, 5)), "pwell": ((122, 16), (64, 59))}
    with open(lef_path) as f:
        pins = _lef_pins(f.read())
    assert pins, "LEF has no pins"
    bad = []
    for net, rects in pins.items():
        for layer, (x0, y0, x1, y1) in rects:
            (pl, pd), (tl_, td) = names[layer]
            li = ly.find_layer(pl, pd)
            tl = ly.find_layer(tl_, td)
            ok = False
            for s in cell.shapes(li).each() if li is not None else []:
                b = s.bbox()
                if b.left <= x0 and b.bottom <= y0 and b.right >= x1 and b.top >= y1:
                    for t in cell.shapes(tl).each() if tl is not None else []:
                        if t.is_text() and t.text_string == net and b.contains(t.text_pos):
                            ok = True
            if not ok:
                bad.append(f"{net} {layer} {(x0, y0, x1, y1)}")
    return bad

def test_lef_pins_lie_on_layout_pins():
    for c in cells():
        bad = check_lef_pins_on_layout(os.path.join(ROOT, "cells", c, c + ".lef"), os.path.join(BUILD, "gds", c + ".gds"), c)
        assert not bad, f"{c}: LEF pins off the layout: {bad}"

#!/usr/bin/python3
"""No cell of ours is a copy of a kit standard cell.

For each of our cells (build/gds/<cell>.gds, top cell <cell>) and each cell of the kit library
sky130_fd_sc_hd (read in place from $PDK_ROOT), the flattened diff (65/20), poly (66/20),
li1 (67/20) and met1 (68/20) shapes are merged per layer, moved so that the lower-left corner of
their common bounding box is at the origin, and XORed layer by layer. The kit cell is also tried
mirrored in x, in y and in both, since a copy may be flipped. A kit cell "equals" ours when all
four XORs are empty for one of these orientations.

Cheap prefilters run before any XOR: the bounding-box size of the four layers and the number of
merged polygons per layer (both unchanged by mirroring) must match.

usage: tests/kit_xor.py [cell ...]      (default: every cell of `build/rudet list`)
prints  KITXOR <cell> unique (compared N kit cells)  or  KITXOR <cell> EQUALS <kitcell>
exit status 1 if any cell equals a kit cell.
Usable from tests: compare(gds, top) -> (kitcell or None, number of kit cells compared)."""
import os, subprocess, sys
import klayout.db as kdb

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
if os.path.basename(PDK_ROOT.rstrip("/")) == "sky130A":
    PDK_ROOT = os.path.dirname(PDK_ROOT.rstrip("/"))
KIT_GDS = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds",
                       "sky130_fd_sc_hd.gds")
LAYERS = ((65, 20), (66, 20), (67, 20), (68, 20))   # diff, poly, li1, met1
# identity, mirror in x (x -> -x), mirror in y (y -> -y), both
ORIENTS = (kdb.Trans.R0, kdb.Trans.M90, kdb.Trans.M0, kdb.Trans.R180)


class Sig:
    """Merged per-layer regions of one cell in nm, normalised to the origin."""

    def __init__(self, layout, cell):
        to_nm = kdb.ICplxTrans(layout.dbu / 0.001)   # common grid: 1 nm
        self.regions = []
        for ln, dt in LAYERS:
            li = layout.find_layer(ln, dt)
            r = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
            self.regions.append(r.transformed(to_nm).merged())
        self._normalise()
        self.counts = tuple(r.count() for r in self.regions)

    def _normalise(self):
        box = kdb.Box()
        for r in self.regions:
            box += r.bbox()
        self.box = box
        if not box.empty():
            move = kdb.Trans(-box.left, -box.bottom)
            self.regions = [r.transformed(move) for r in self.regions]
        self.size = (0, 0) if box.empty() else (box.width(), box.height())

    def key(self):
        return (self.size, self.counts)

    def oriented(self, orient):
        """This signature's regions transformed by orient and moved back to the origin."""
        regs = [r.transformed(orient) for r in self.regions]
        box = kdb.Box()
        for r in regs:
            box += r.bbox()
        if box.empty():
            return regs
        move = kdb.Trans(-box.left, -box.bottom)
        return [r.transformed(move) for r in regs]


_KIT = None


def kit():
    """{kit cell name: Sig}, read once per process."""
    global _KIT
    if _KIT is None:
        if not os.path.isfile(KIT_GDS):
            raise FileNotFoundError(KIT_GDS)
        ly = kdb.Layout()
        ly.read(KIT_GDS)
        _KIT = {c.name: Sig(ly, c) for c in ly.each_cell()}
    return _KIT


def compare(gds, top):
    """Returns (name of the kit cell equal to top in gds, or None; number of kit cells compared)."""
    ly = kdb.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{top} not in {gds}")
    ours = Sig(ly, cell)
    table = kit()
    for name in sorted(table):
        k = table[name]
        if k.key() != ours.key():
            continue
        for orient in ORIENTS:
            regs = k.oriented(orient)
            if all((a ^ b).is_empty() for a, b in zip(ours.regions, regs)):
                return name, len(table)
    return None, len(table)


def our_cells():
    out = subprocess.run([os.path.join(BUILD, "rudet"), "list"], cwd=ROOT, check=True,
                         capture_output=True, text=True).stdout
    return [l.split("\t")[0] for l in out.splitlines() if l.strip()]


def check(cells=None, gds_dir=os.path.join(BUILD, "gds")):
    """Returns [(cell, kitcell or None, n compared)] and prints one KITXOR line per cell."""
    results = []
    for c in cells or our_cells():
        eq, n = compare(os.path.join(gds_dir, c + ".gds"), c)
        print(f"KITXOR {c} EQUALS {eq}" if eq else f"KITXOR {c} unique (compared {n} kit cells)",
              flush=True)
        results.append((c, eq, n))
    return results


def main(argv):
    results = check(argv[1:] or None)
    return 1 if any(eq for _, eq, _ in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

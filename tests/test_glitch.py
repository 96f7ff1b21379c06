"""The glitch count of the comparison session (spice/benches.py `glitches`) on written Q
waveforms: clean transitions give none, a dip that returns gives one with its energy, ripple
below the hysteresis gives none, and a required transition that never comes is not taken from
a glitch."""
import os, sys
from common import ROOT, tmpdir
sys.path.insert(0, os.path.join(ROOT, "spice"))
import benches as B  # noqa: E402

VDD, LOAD, TB = 1.8, 3.43e-15, 1e-9


def wave(levels, dips=(), ripple=0.0):
    """Q over 4 bits: each bit settles to levels[k] 100 ps after its edge (edge k at k*TB);
    dips: (bit, depth in V) pulled 200 ps wide in the middle of the bit."""
    pts = []
    for k in range(4):
        prev = levels[k - 1] if k else levels[0]
        for i in range(100):
            t = k * TB + i * TB / 100
            v = prev + (levels[k] - prev) * min(1.0, i / 10)
            for b, depth in dips:
                if b == k and 40 <= i < 60:
                    v -= depth * (1 - abs(i - 50) / 10)
            v += ripple * (1 if i % 2 else -1)
            pts.append((t, v))
    path = os.path.join(tmpdir("glitch"), "q.txt")
    with open(path, "w") as f:
        f.writelines(f"{t:.6e} {v:.6e}\n" for t, v in pts)
    return path


def meta(levels):
    edges = [(k * TB, "rise" if k % 2 == 0 else "fall") for k in range(4)]
    tr = [(k, edges[k][1], "rise" if levels[k] > levels[k - 1] else "fall")
          for k in range(1, 4) if levels[k] != levels[k - 1]]
    return dict(window=(0.0, 4 * TB), edges=edges, transitions=tr)


def test_glitch_count_and_energy():
    lv = [0.0, VDD, VDD, 0.0]
    clean = B.glitches(wave(lv), meta(lv), VDD, LOAD)
    assert clean["glitches"] == 0 and clean["glitch_e"] == 0, clean
    assert B.glitches(wave(lv, ripple=0.05), meta(lv), VDD, LOAD)["glitches"] == 0
    g = B.glitches(wave(lv, dips=[(2, 0.6)]), meta(lv), VDD, LOAD)
    assert g["glitches"] == 1, g
    assert abs(g["glitch_max_v"] - 0.6) < 0.01, g
    assert abs(g["glitch_e"] - LOAD * VDD * 0.6) < LOAD * VDD * 0.01, g
    # Q that stays low although bit 1 asks for a rise: no swing may be taken as that transition
    stuck = [0.0, 0.0, 0.0, 0.0]
    m = meta(lv)
    g = B.glitches(wave(stuck, dips=[(2, -0.5)]), m, VDD, LOAD)
    assert g["glitches"] == 1, g
    assert B.glitches(os.path.join(tmpdir("glitch"), "none.txt"), m, VDD, LOAD) is None

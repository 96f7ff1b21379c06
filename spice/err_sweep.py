"""The monitor row's ERR sweep on C-extracted netlists (issue 5, part 2).

  /usr/bin/python3 spice/err_sweep.py [--corner tt|ss ...] [--monrow GDS] [--report FILE] [--out DIR]

The bench joins three extracted blocks as they are joined in the tile: two tapped delay lines
(`rudet_tile__taps`, one for the data path and one for the clock path) driving the monitor row
(`rudet_tile__monrow`: D from the data line's TAP, CLK from the clock line's TAP).  Data and
clock leave slice-sized drivers at fixed times; the one-hot selects S<k> of both lines are
set per run (ngspice `alter` in one session per corner), so the data arrival at the monitors'
D, relative to their CLK edge, moves in steps of one tap.  Every run is measured on the
extracted netlist: each CLK crossing at the monitor pin, the D crossing that goes with it (the
arrival s = t(D) - t(CLK)), and Q0 and ERR just before the next edge.

D carries the bits 0 1 0 0 1 0 0 (one per clock edge, both edges), so one run has late
transitions on a rising and a falling edge in both D directions, and edges with no transition.

The check, per case (CLK edge, D direction), on the measured arrivals s (see judge()):
  the main flip-flop's capture from Q0 in the same runs: a point, or a band where it depends
  on the bit history (the proposed DETFF's weak NMOS-pass high);
  the window's end from ERR: the first quiet arrival after ERR fired and the last firing one
  (a band when it depends on the history; its arrivals are not judged);
  ERR = 0 before the capture band, ERR = 1 from it to the end band, ERR = 0 after the end band,
  and inside the capture band ERR = 1 exactly when Q0 missed the new bit; ERR = 0 on every edge
  with no D transition; guard g = two tap steps around each edge; at least 5 judged arrivals
  below, inside and above, per case.  The end is reported beside the monitor's characterised
  hold (cells/rudet_sl__detff_monitor/char_<corner>.csv).
Netlists are extracted with C only (flow/extract.sh cap): with wire R one run took minutes.
Exit 1 if the check fails, 2 on a bench error.
"""
import argparse, csv, os, sys, concurrent.futures as cf

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benches as B

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TAPS = 16                               # src/tile/tile.hpp tap_stages
CORNERS = {"tt": ("tt", 1.8, 25, "tt_025C_1v80", 2.5e-9), "ss": ("ss", 1.6, 100, "ss_100C_1v60", 3.5e-9)}
BITS = [0, 1, 0, 0, 1, 0, 0]           # D after each clock edge (edge 0 is the first)
SLICE_INV = (0.66, 1.0)
MIN_POINTS = 5
U_VALUES = list(range(-15, 16, 3))      # u = clock tap - data tap: 11 runs per session
# Data launch after the clock at the sources, one session each: the sweeps overlap and
# together reach past both edges of every case's window.
DOFF = {"tt": [-0.6e-9, 0.15e-9, 0.9e-9], "ss": [-0.9e-9, 0.25e-9, 1.4e-9]}
GUARD_STEPS = 2
T0 = 1.0e-9
TMAX = "20p"                            # max step: the arrivals move in ~30 ps taps; 20 ps keeps
                                        # each crossing within a few ps and the runs 3x shorter
LINE_DELAY_MAX = 3.5e-9                # the longest tap line delay (ss), so every edge reaches the monitors


def runs_for(u_values):  # noqa
    """(data tap i, clock tap j) for each u = j - i: the arrival grows by one step per unit u."""
    return [(max(0, -u), max(0, u)) for u in u_values]


def deck(taps, monrow, corner, vdd, temp, half, doff, plan, out_dir):
    """One session: data leaves doff after each clock edge at the sources; one run per (i, j)."""
    tp, mp = B.read_ports(taps, "rudet_tile__taps"), B.read_ports(monrow, "rudet_tile__monrow")
    rails = {"VPWR": "vpwr", "VGND": "vgnd"}
    def taps_inst(name, inp, tap, sel):
        nets = {**rails, "IN": inp, "TAP": tap, **{f"S{k}": f"{sel}{k}" for k in range(TAPS)}}
        return f"X{name} {' '.join(nets[p] for p in tp)} rudet_tile__taps\n"
    mn = {**rails, "D": "dtap", "CLK": "ctap", "ERR": "err", "Q0": "q0", "Q1": "q1"}
    ramp = 50e-12
    edges = [T0 + k * half for k in range(len(BITS))]
    tend = edges[-1] + half + LINE_DELAY_MAX
    clk = [(0, 0.0)]
    for k, t in enumerate(edges):
        lo, hi = (0.0, vdd) if k % 2 == 0 else (vdd, 0.0)
        clk += [(t - ramp / 2, lo), (t + ramp / 2, hi)]
    clk.append((tend, clk[-1][1]))
    dpts = [(0, vdd * (1 - BITS[0]))]   # through the driver inverter: the source is !D
    for k in range(1, len(BITS)):
        if BITS[k] != BITS[k - 1]:
            t = edges[k] + doff
            dpts += [(t - ramp / 2, vdd * (1 - BITS[k - 1])), (t + ramp / 2, vdd * (1 - BITS[k]))]
    dpts.append((tend, dpts[-1][1]))
    s = B.header(f"ERR sweep {corner}, data {doff * 1e12:.0f} ps after the clock at the sources", corner, temp, [taps, monrow])
    s += f"Vdd vpwr 0 {vdd}\nVpre vpre 0 {vdd}\n"
    s += f"Vclk ck 0 {B.pwl(clk)}\n" + B.inverter("dc", "ck", "cin", "vpre", *SLICE_INV)
    s += f"Vdsrc dsrc 0 {B.pwl(dpts)}\n" + B.inverter("dd", "dsrc", "din", "vpre", *SLICE_INV)
    s += taps_inst("dline", "din", "dtap", "sd") + taps_inst("cline", "cin", "ctap", "sc")
    s += f"Xmon {' '.join(mn[p] for p in mp)} rudet_tile__monrow\n"
    for k in range(TAPS):
        s += f"Vsd{k} sd{k} 0 0\nVsc{k} sc{k} 0 0\n"
    ctl = [".control", "set noaskquit", "save v(ctap) v(dtap) v(err) v(q0)"]
    prev = None
    for n, (i, j) in enumerate(plan):
        if prev:
            ctl += [f"alter Vsd{prev[0]} dc = 0", f"alter Vsc{prev[1]} dc = 0"]
        ctl += [f"alter Vsd{i} dc = {vdd}", f"alter Vsc{j} dc = {vdd}"]
        ctl += [f"tran 2p {B.fmt(tend)} 0 {TMAX}", "linearize v(ctap) v(dtap) v(err) v(q0)",
                f"wrdata {os.path.join(out_dir, f'run{n}.dat')} v(ctap) v(dtap) v(err) v(q0)",
                f"echo \"DONE {n}\"", "destroy all"]
        prev = (i, j)
    ctl += [".endc", ".end"]
    return s + "\n".join(ctl) + "\n"


def crossings(t, v, level):
    """Times (linear interpolation) and directions of every crossing of level."""
    out = []
    for k in range(1, len(t)):
        a, b = v[k - 1] - level, v[k] - level
        if (a < 0) != (b < 0):
            out.append((t[k - 1] + (t[k] - t[k - 1]) * a / (a - b), "rise" if b >= 0 else "fall"))
    return out


def read_dat(path):
    t, cols = [], [[], [], [], []]
    with open(path) as f:
        for line in f:
            w = line.split()
            if len(w) < 8:
                continue
            t.append(float(w[0]))
            for c in range(4):
                cols[c].append(float(w[2 * c + 1]))
    return t, cols


def at(t, v, x):
    for k in range(1, len(t)):
        if t[k] >= x:
            return v[k]
    return None


def analyse_run(path, vdd):
    """Judged edges of one run: (clock edge, D direction or None, arrival s, Q0 new?, ERR)."""
    t, (ck, d, err, q) = read_dat(path)
    h = vdd / 2
    ce, de = crossings(t, ck, h), crossings(t, d, h)
    moves = [k for k in range(1, len(BITS)) if BITS[k] != BITS[k - 1]]
    if len(ce) != len(BITS) or len(de) != len(moves):
        raise B.BenchError(f"{path}: {len(ce)} CLK and {len(de)} D crossings at the monitors, "
                           f"expected {len(BITS)} and {len(moves)}")
    out = []
    for k in range(1, len(ce)):
        tc, edge = ce[k]
        sample = (ce[k + 1][0] if k + 1 < len(ce) else t[-1]) - 0.15e-9
        e = at(t, err, sample) > h
        if k not in moves:
            out.append((edge, None, None, None, e, tc - ce[k - 1][0]))
            continue
        td, dr = de[moves.index(k)]
        qv = at(t, q, sample) > h
        out.append((edge, dr, td - tc, qv == (dr == "rise"), e, tc - ce[k - 1][0]))
    return out


def char_hold(corner_name):
    """{(clock edge, D direction): hold in s} from the monitor's committed characterisation."""
    path = os.path.join(ROOT, "cells", "rudet_sl__detff_monitor", f"char_{corner_name}.csv")
    rows = [r for r in csv.reader(l for l in open(path) if not l.startswith("#"))]
    slews = sorted({float(r[4]) for r in rows[1:] if r[0] == "hold"})
    mid = slews[len(slews) // 2]
    return {(r[2], r[3]): float(r[6]) * 1e-9 for r in rows[1:] if r[0] == "hold" and float(r[4]) == mid}


def tap_step(points):
    """Arrival change per unit of u = clock tap - data tap, measured: the least-squares slope of
    the arrival against u, per (session, case), averaged."""
    slopes = []
    for key in {(p["doff"], p["edge"], p["dir"]) for p in points if p["dir"]}:
        xy = [(p["u"], p["s"]) for p in points if (p["doff"], p["edge"], p["dir"]) == key]
        if len(xy) < 3:
            continue
        mx, my = sum(x for x, _ in xy) / len(xy), sum(y for _, y in xy) / len(xy)
        sxx = sum((x - mx) ** 2 for x, _ in xy)
        if sxx:
            slopes.append(sum((x - mx) * (y - my) for x, y in xy) / sxx)
    if not slopes:
        raise B.BenchError("no case with three arrivals: cannot measure the tap step")
    return sum(slopes) / len(slopes)


def judge(points, step):
    """The check, per case (CLK edge, D direction), on the arrivals s:
      capture band [L_lo, L_hi]: where the main flip-flop's capture (Q0 takes the new bit or
        not) changes; a single point when it is monotonic.  The proposed DETFF's weak NMOS-pass
        high makes it depend on the bit history for D rising, so it can be a band;
      end band [U_lo, U_hi]: the first quiet arrival above the capture band after ERR fired, and
        the last firing one (a point when ERR falls once); arrivals in it are not judged;
      below L_lo - g: ERR = 0;  L_hi + g .. U_lo - g: ERR = 1;  above U_hi + g: ERR = 0;
      inside the capture band (+- g): ERR = 1 exactly when Q0 missed the new bit;
      at least MIN_POINTS judged arrivals below, inside and above, per case.
    Every edge with no D transition must have ERR 0.  Returns (problems, ok, bounds, quiet)."""
    g = GUARD_STEPS * abs(step)
    problems, bounds = [], {}
    cases = sorted({(p["edge"], p["dir"]) for p in points if p["dir"]})
    if len(cases) != 4:
        problems.append(f"only {len(cases)} of the 4 (CLK edge, D direction) cases seen")
    for case in cases:
        name = f"CLK {case[0]} D {case[1]}"
        pts = sorted((p for p in points if (p["edge"], p["dir"]) == case), key=lambda p: p["s"])
        new = [p["s"] for p in pts if p["qnew"]]
        old = [p["s"] for p in pts if not p["qnew"]]
        if not new or not old:
            problems.append(f"{name}: the main flip-flop's capture is not bracketed (Q0 always "
                            f"{'new' if new else 'old'} from {pts[0]['s'] * 1e12:.0f} to {pts[-1]['s'] * 1e12:.0f} ps)")
            continue
        lo, hi = sorted((min(old), max(new)))
        late = [p for p in pts if p["s"] > hi + g]
        ones = [p["s"] for p in late if p["err"]]
        zeros_after = [p["s"] for p in late if not p["err"] and ones and p["s"] > min(ones)]
        if not ones or not zeros_after:
            problems.append(f"{name}: ERR {'never fires' if not ones else 'does not fall again'} above the capture "
                            f"band ({lo * 1e12:.0f}..{hi * 1e12:.0f} ps)")
            continue
        # The window's end, measured: U_lo = the first quiet arrival after ERR fired, U_hi = the
        # last arrival that fires.  U_lo < U_hi when the end depends on the bit history; the
        # arrivals between are not judged (reported as the end band).
        U_lo = min(zeros_after)
        U_hi = max(x for x in ones)
        if U_hi < U_lo:
            U_lo = U_hi = (max(x for x in ones if x < U_lo) + U_lo) / 2
        n = {"below": 0, "band": 0, "inside": 0, "above": 0}
        for p in pts:
            x = p["s"]
            if x < lo - g:
                region, want = "below", False
            elif x <= hi + g:
                region, want = "band", not p["qnew"]
            elif x < U_lo - g:
                region, want = "inside", True
            elif x > U_hi + g:
                region, want = "above", False
            else:
                continue
            n[region] += 1
            if p["err"] != want:
                problems.append(f"{name}: arrival {x * 1e12:.0f} ps ({region}; capture {lo * 1e12:.0f}..{hi * 1e12:.0f}, "
                                f"end {U_lo * 1e12:.0f}..{U_hi * 1e12:.0f}): ERR {int(p['err'])}, expected {int(want)}")
        for k in ("below", "inside", "above"):
            if n[k] < MIN_POINTS:
                problems.append(f"{name}: only {n[k]} judged arrivals {k} (need {MIN_POINTS})")
        bounds[case] = (lo, hi, U_lo, U_hi, n)
    quiet = [p for p in points if not p["dir"]]
    for p in quiet:
        if p["err"]:
            problems.append(f"run u={p['u']}: ERR 1 on a CLK {p['edge']} edge with no D transition")
    return problems, not problems, bounds, len(quiet)


def sweep_session(taps, monrow, out, corner, doff):
    mcorner, vdd, temp, cname, half = CORNERS[corner]
    run_dir = os.path.join(out, f"{corner}_{doff * 1e12:.0f}ps")
    os.makedirs(run_dir, exist_ok=True)
    for f in os.listdir(run_dir):
        if f.endswith(".dat"):
            os.remove(os.path.join(run_dir, f))
    plan = runs_for(U_VALUES)
    rc, log, secs = B.run_ngspice(run_dir, deck(taps, monrow, mcorner, vdd, temp, half, doff, plan, run_dir))
    if log.count("DONE") != len(plan):
        raise B.BenchError(f"{corner}: {log.count('DONE')} of {len(plan)} runs finished (ngspice rc {rc}, see {run_dir})")
    points = []
    for n, u in enumerate(U_VALUES):
        for edge, dr, s_, qn, e, prev in analyse_run(os.path.join(run_dir, f"run{n}.dat"), vdd):
            # a transition nearer the previous clock edge than its own belongs to that edge's
            # window, not this one's: reported, not judged
            if s_ is not None and s_ < -prev / 2:
                continue
            points.append({"doff": doff, "u": u, "edge": edge, "dir": dr, "s": s_, "qnew": qn, "err": e})
    return points, secs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", action="append", choices=sorted(CORNERS))
    ap.add_argument("--monrow", default=os.path.join(ROOT, "build", "gds", "rudet_tile__monrow.gds"),
                    help="monitor-row GDS (a damaged copy for the damage test)")
    ap.add_argument("--report", default=os.path.join(ROOT, "build", "reports", "tile_err_sweep.md"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "sim", "err_sweep"))
    ap.add_argument("-j", dest="jobs", type=int, default=2, help="ngspice sessions side by side")
    ap.add_argument("--session", type=int, help="run only this launch offset (index into DOFF): damage tests")
    a = ap.parse_args()
    corners = a.corner or ["tt"]
    try:
        os.makedirs(a.out, exist_ok=True)
        taps = B.extract(ROOT, os.path.join(ROOT, "build", "gds", "rudet_tile__taps.gds"), "rudet_tile__taps",
                         os.path.join(a.out, "rudet_tile__taps.c.spice"), mode="cap")
        monrow = B.extract(ROOT, a.monrow, "rudet_tile__monrow", os.path.join(a.out, "rudet_tile__monrow.c.spice"), mode="cap")
        jobs = [(c, d) for c in corners for k, d in enumerate(DOFF[c]) if a.session is None or k == a.session]
        with cf.ThreadPoolExecutor(min(len(jobs), a.jobs)) as ex:
            done = list(ex.map(lambda j: sweep_session(taps, monrow, a.out, *j), jobs))
        res = []
        for c in corners:
            pts = [p for (cc, _), (ps, _) in zip(jobs, done) if cc == c for p in ps]
            res.append((pts, sum(t for (cc, _), (_, t) in zip(jobs, done) if cc == c)))
    except B.BenchError as e:
        print(f"err_sweep.py: {e}", file=sys.stderr)
        return 2
    bad = 0
    rep = ["# Monitor row: ERR sweep (C-extracted, Magic)", "",
           "Bench: spice/err_sweep.py. Two tapped delay lines (`rudet_tile__taps`, data and clock) drive the "
           "monitor row (`rudet_tile__monrow`); one run per pair of taps, D bits 0 1 0 0 1 0 0 on both clock edges. "
           "Window per case: its start from Q0 in the same runs (the main flip-flop's capture: a band where it "
           "depends on the bit history), its end from ERR (a band likewise), shown beside the monitor's characterised hold "
           "(`cells/rudet_sl__detff_monitor/char_<corner>.csv`, "
           f"mid slew). Guard g = {GUARD_STEPS} tap steps; at least {MIN_POINTS} judged arrivals each side of each edge. "
           "Netlists extracted with C only (no wire R) to keep CI short. "
           f"Models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`; max step {TMAX}.", ""]
    for corner, (points, secs) in zip(corners, res):
        hold = char_hold(CORNERS[corner][3])
        arr = sorted(p["s"] for p in points if p["s"] is not None)
        step = tap_step(points)
        problems, ok, bounds, quiet = judge(points, step)
        bad += not ok
        rep += [f"## {corner} ({CORNERS[corner][1]} V, {CORNERS[corner][2]} C): {'pass' if ok else 'FAIL'}", "",
                f"{len(points)} judged edges in {len(points) // (len(BITS) - 1)} runs ({secs:.0f} s of ngspice); data "
                f"launched {', '.join(f'{d * 1e12:.0f}' for d in DOFF[corner])} ps after the clock at the sources; "
                f"arrivals from {arr[0] * 1e12:.0f} to {arr[-1] * 1e12:.0f} ps; delay step per tap (measured) "
                f"{abs(step) * 1e12:.1f} ps; guard {GUARD_STEPS * abs(step) * 1e12:.0f} ps; {quiet} edges with no D transition "
                "(ERR must stay 0).", "",
                "| CLK edge | D | capture band (ps, from Q0) | window end band (ps, from ERR) | char. hold (ps) | judged below / capture band / inside / above |",
                "|---|---|---|---|---|---|"]
        for case, (lo, hi, ul, uh, n) in sorted(bounds.items()):
            rep.append(f"| {case[0]} | {case[1]} | {lo * 1e12:.0f} .. {hi * 1e12:.0f} | {ul * 1e12:.0f} .. {uh * 1e12:.0f} | "
                       f"{hold[case] * 1e12:.0f} | {n['below']} / {n['band']} / {n['inside']} / {n['above']} |")
        rep += ["", "| u | launch (ps) | CLK edge | D | arrival (ps) | Q0 new | ERR |", "|---|---|---|---|---|---|---|"]
        for p in sorted(points, key=lambda p: (p["edge"], p["dir"] or "", p["s"] or 0)):
            rep.append(f"| {p['u']} | {p['doff'] * 1e12:.0f} | {p['edge']} | {p['dir'] or '-'} | "
                       f"{'-' if p['s'] is None else f'{p["s"] * 1e12:.0f}'} | {'-' if p['qnew'] is None else int(p['qnew'])} | {int(p['err'])} |")
        rep += [""] + [f"- {l}" for l in problems] + [""]
        print(f"ERRSWEEP {corner} {'pass' if ok else 'FAIL'} points={len(points)} step_ps={abs(step) * 1e12:.1f} " + " ".join(
            f"{c[0]}/{c[1]}:L={b_[0] * 1e12:.0f}..{b_[1] * 1e12:.0f},U={b_[2] * 1e12:.0f}..{b_[3] * 1e12:.0f}" for c, b_ in sorted(bounds.items())))
        for l in problems:
            print(f"  {l}")
    os.makedirs(os.path.dirname(os.path.abspath(a.report)), exist_ok=True)
    with open(a.report + ".tmp", "w") as f:
        f.write("\n".join(rep) + "\n")
    os.replace(a.report + ".tmp", a.report)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

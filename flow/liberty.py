#!/usr/bin/python3
"""Liberty views of the DETFF cells, generated only from the characterisation CSVs.

usage: flow/liberty.py [--out DIR] CELL...
  reads  cells/CELL/char_<corner>.csv (spice/charlib.py) for every corner that has one (tt and ss
         from `make characterise`, the others from `make corners`)
  writes DIR/CELL__<corner>.lib (default DIR = cells/CELL)

The text depends on nothing but the CSV (no dates, no paths), so a committed .lib can be
compared with a regenerated one.  A FAIL row, or a missing value, stops the generation of that
cell with a message (exit 1): a Liberty table never gets a made-up number.

What the view says (double-edge flip-flop):
- dont_use : true, so synthesis never maps a single-edge flop onto it;
- ff ("IQ","IQ_N") with clocked_on "CLK" for the function (OpenSTA ignores clocked_on_also);
- the timing is in the arcs: rising_edge and falling_edge CLK->Q, setup_rising/hold_rising and
  setup_falling/hold_falling on D, min_pulse_width on CLK (rise_constraint = high pulse,
  fall_constraint = low pulse); the monitor's ERR has rising_edge and falling_edge CLK->ERR
  arcs (cell_rise: ERR raised after the window by late data; cell_fall: ERR cleared by the
  next edge);
- header conventions as the kit's sky130_fd_sc_hd__tt_025C_1v80.lib: ns, V, mA, pF, kohm, nW,
  50% delay thresholds, 20-80% slews;
- internal power (pJ, scalar, at the CSV's middle slew and load):
  CLK: energy per CLK edge with Q steady (VPWR), plus half the net energy the ideal D and CLK
       sources deliver over a rise-fall pair (what the pins dissipate beyond their capacitance);
  Q (related CLK): the extra energy of an edge on which Q toggles, minus C_load V^2 on Q rise
       (the load's switching energy, which STA adds itself);
  D: energy of a D change (VPWR, plus the same pair share of the source energy);
- leakage: the DC power of each (CLK, D, Q) state, from VPWR plus the D and CLK drivers (the
  pins' share is nil except where a cell fights its input in DC); cell_leakage_power is the mean.
"""
import argparse, os, sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "spice"))
from charlib import ALL_CORNERS, read_csv, pick, CharError  # noqa: E402


EDGE = {"rise": "rising", "fall": "falling"}


class LibError(Exception):
    pass


def g(x):
    """Numbers as written into the Liberty text."""
    s = "%.6g" % (x + 0.0)
    return "0" if s == "-0" else s


def val(rows, *a, **k):
    lst = pick(rows, *a, **k)
    if len(lst) != 1:
        raise LibError(f"need exactly one {a} {k} row, found {len(lst)}")
    if lst[0]["value"] is None:
        raise LibError(f"{a} {k} failed in characterisation: {lst[0]['note']}")
    return lst[0]["value"]


def axis(rows, q, pin, key):
    xs = sorted({r[key] for r in rows if r["q"] == q and r["pin"] == pin and r[key] is not None})
    if not xs:
        raise LibError(f"no {q} {pin} rows")
    return xs


def table2(rows, q, pin, edge, dirn, slews, loads, ind):
    lines = []
    for s in slews:
        lines.append(", ".join(g(val(rows, q, pin, edge, dirn, s, l)) for l in loads))
    return values(lines, ind)


def values(lines, ind):
    out = f'{ind}values("' + lines[0] + '"'
    for l in lines[1:]:
        out += f', \\\n{ind}       "' + l + '"'
    return out + ");\n"


def idx(xs):
    return '"' + ", ".join(g(x) for x in xs) + '"'


def delay_arc(rows, pin, edge, slews, loads, ind):
    i2 = ind + "    "
    s = f"{ind}timing () {{\n{i2}related_pin : \"CLK\";\n"
    s += f"{i2}timing_type : \"{EDGE[edge]}_edge\";\n{i2}timing_sense : \"non_unate\";\n"
    for grp, q, d in (("cell_rise", "delay", "rise"), ("cell_fall", "delay", "fall"),
                      ("rise_transition", "trans", "rise"), ("fall_transition", "trans", "fall")):
        s += f"{i2}{grp} (\"rudet_delay\") {{\n{i2}    index_1({idx(slews)});\n"
        s += f"{i2}    index_2({idx(loads)});\n"
        s += table2(rows, q, pin, edge, d, slews, loads, i2 + "    ")
        s += f"{i2}}}\n"
    return s + f"{ind}}}\n"


def cons_arc(rows, ttype, q, edge, cslews, ind):
    i2 = ind + "    "
    s = f"{ind}timing () {{\n{i2}related_pin : \"CLK\";\n{i2}timing_type : \"{ttype}\";\n"
    for grp, d in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
        s += f"{i2}{grp} (\"rudet_constraint\") {{\n{i2}    index_1({idx(cslews)});\n"
        s += values([", ".join(g(val(rows, q, "D", edge, d, x)) for x in cslews)], i2 + "    ")
        s += f"{i2}}}\n"
    return s + f"{ind}}}\n"


def scalar_power(rise, fall, ind, related=None):
    i2 = ind + "    "
    s = f"{ind}internal_power () {{\n"
    if related:
        s += f"{i2}related_pin : \"{related}\";\n"
    s += f"{i2}rise_power (\"scalar\") {{\n{i2}    values(\"{g(rise)}\");\n{i2}}}\n"
    s += f"{i2}fall_power (\"scalar\") {{\n{i2}    values(\"{g(fall)}\");\n{i2}}}\n"
    return s + f"{ind}}}\n"


def energies(rows, vdd):
    """(clk_rise, clk_fall, q_rise, q_fall, d_rise, d_fall) internal energies in pJ."""
    ev = {(r["edge"], r["dir"]): r for r in pick(rows, "e_edge_vdd")}
    es = {(r["edge"], r["dir"]): r for r in pick(rows, "e_edge_src")}
    need = [(e, d) for e in ("rise", "fall") for d in ("00", "01", "10", "11")]
    for k in need:
        for tbl, nm in ((ev, "e_edge_vdd"), (es, "e_edge_src")):
            if k not in tbl or tbl[k]["value"] is None:
                raise LibError(f"{nm} {k} missing or failed")
    v = lambda e, d: ev[(e, d)]["value"]
    src = lambda e, d: es[(e, d)]["value"]
    tot = lambda e, d: v(e, d) + src(e, d)
    pair = sum(src("rise", d) + src("fall", d) for d in ("00", "11")) / 2   # per rise-fall pair
    clk_r = (v("rise", "00") + v("rise", "11")) / 2 + pair / 2
    clk_f = (v("fall", "00") + v("fall", "11")) / 2 + pair / 2
    loads = {r["load"] for r in pick(rows, "e_edge_vdd")}
    if len(loads) != 1 or None in loads:
        raise LibError("energy rows do not share one load")
    cl = loads.pop()
    q_r = sum(tot(e, "01") - tot(e, "00") for e in ("rise", "fall")) / 2 - cl * vdd * vdd
    q_f = sum(tot(e, "10") - tot(e, "11") for e in ("rise", "fall")) / 2
    dv = {}
    for r in pick(rows, "e_d_vdd") + pick(rows, "e_d_src"):
        if r["value"] is None:
            raise LibError(f"{r['q']} {r['edge']} {r['dir']} failed")
        dv[(r["q"], r["edge"], r["dir"])] = r["value"]
    lv = sorted({k[1] for k in dv})
    try:
        dpair = sum(dv[("e_d_src", l, "rise")] + dv[("e_d_src", l, "fall")] for l in lv) / len(lv)
        d_r = sum(dv[("e_d_vdd", l, "rise")] for l in lv) / len(lv) + dpair / 2
        d_f = sum(dv[("e_d_vdd", l, "fall")] for l in lv) / len(lv) + dpair / 2
    except KeyError as e:
        raise LibError(f"D energy row missing: {e}")
    if not lv:
        raise LibError("no D energy rows")
    return clk_r, clk_f, q_r, q_f, d_r, d_f


def caps(rows, pin):
    r, f = val(rows, "cap", pin, dirn="rise"), val(rows, "cap", pin, dirn="fall")
    return max(r, f), r, f


def pin_head(name, direction, ind, extra=()):
    i2 = ind + "    "
    s = f"{ind}pin (\"{name}\") {{\n{i2}direction : \"{direction}\";\n"
    for e in extra:
        s += f"{i2}{e}\n"
    s += f"{i2}related_power_pin : \"VPWR\";\n{i2}related_ground_pin : \"VGND\";\n"
    return s


def has_body_pins(cell):
    """True when the cell's hand CDL has the kit's body pins VPB and VNB on its .subckt line (the
    one-row row cells; the double-height ones tie their wells with taps of their own)."""
    with open(os.path.join(ROOT, "cells", cell, f"{cell}.cdl")) as f:
        for line in f:
            w = line.split()
            if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == cell:
                return "VPB" in w and "VNB" in w
    raise LibError(f"no .subckt {cell} line in cells/{cell}/{cell}.cdl")


def pg_pins(cell, i2, i3):
    """Supply pins; a row cell with body pins (rudet_sc__*, one row) also has the kit's VPB
    (n-well) and VNB."""
    pins = [("VPWR", "primary_power", "VPWR"), ("VGND", "primary_ground", "VGND")]
    if cell.startswith("rudet_sc__") and has_body_pins(cell):
        pins += [("VPB", "nwell", "VPWR"), ("VNB", "pwell", "VGND")]
    return "".join(f"{i2}pg_pin (\"{n}\") {{\n{i3}pg_type : \"{t}\";\n{i3}voltage_name : \"{v}\";\n{i2}}}\n"
                   for n, t, v in pins)


def library_head(corner, vdd, temp, slews, loads):
    """Library attributes shared by every view the project writes (units, thresholds, the
    operating corner, the delay table template); used by spice/charinv.py too."""
    I1, I2 = "    ", "        "
    s = (f"{I1}technology (\"cmos\");\n{I1}delay_model : \"table_lookup\";\n"
          f"{I1}time_unit : \"1ns\";\n{I1}voltage_unit : \"1V\";\n{I1}current_unit : \"1mA\";\n"
          f"{I1}pulling_resistance_unit : \"1kohm\";\n{I1}leakage_power_unit : \"1nW\";\n"
          f"{I1}capacitive_load_unit (1, \"pf\");\n")
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall"):
        s += f"{I1}{k} : 50;\n"
    for k in ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"):
        s += f"{I1}{k} : 20;\n"
    for k in ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        s += f"{I1}{k} : 80;\n"
    s += (f"{I1}slew_derate_from_library : 1;\n{I1}nom_process : 1;\n{I1}nom_voltage : {g(vdd)};\n"
          f"{I1}nom_temperature : {g(temp)};\n{I1}default_max_transition : {g(max(slews))};\n"
          f"{I1}default_cell_leakage_power : 0;\n{I1}default_fanout_load : 1;\n"
          f"{I1}default_inout_pin_cap : 0;\n{I1}default_input_pin_cap : 0;\n"
          f"{I1}default_output_pin_cap : 0;\n{I1}default_leakage_power_density : 0;\n"
          f"{I1}operating_conditions (\"{corner}\") {{\n{I2}process : 1;\n{I2}voltage : {g(vdd)};\n"
          f"{I2}temperature : {g(temp)};\n{I2}tree_type : \"balanced_tree\";\n{I1}}}\n"
          f"{I1}default_operating_conditions : \"{corner}\";\n"
          f"{I1}voltage_map (\"VPWR\", {g(vdd)});\n{I1}voltage_map (\"VGND\", 0);\n"
          f"{I1}lu_table_template (\"rudet_delay\") {{\n{I2}variable_1 : \"input_net_transition\";\n"
          f"{I2}variable_2 : \"total_output_net_capacitance\";\n{I2}index_1({idx(slews)});\n"
          f"{I2}index_2({idx(loads)});\n{I1}}}\n")
    return s


def liberty(cell, corner, rows):
    proc, vdd, temp = ALL_CORNERS[corner]
    failed = [r for r in rows if r["value"] is None]
    if failed:
        r = failed[0]
        raise LibError(f"{len(failed)} FAIL row(s) in the CSV, first: {r['q']} {r['pin']} {r['edge']} "
                       f"{r['dir']} slew {r['slew']} load {r['load']}: {r['note']}")
    slews, loads = axis(rows, "delay", "Q", "slew"), axis(rows, "delay", "Q", "load")
    cslews = axis(rows, "setup", "D", "slew")
    has_err = bool(pick(rows, "delay", "ERR"))
    if has_err and (axis(rows, "delay", "ERR", "slew") != slews or axis(rows, "delay", "ERR", "load") != loads):
        raise LibError("ERR table axes differ from the Q tables")
    if axis(rows, "mpw", "CLK", "slew") != cslews:
        raise LibError("pulse-width axis differs from the constraint axis")
    clk_r, clk_f, q_r, q_f, d_r, d_f = energies(rows, vdd)
    lk = pick(rows, "leak")
    lp = {r["edge"]: r["value"] for r in pick(rows, "leak_pins")}
    if len(lk) != 8 or any(r["value"] is None for r in lk) or sorted(lp) != sorted(r["edge"] for r in lk):
        raise LibError("leakage rows missing or failed")
    # static power of each state: from VPWR plus what the D and CLK drivers deliver (Pedram's
    # keepers fight the open latch's input in DC, through the pins)
    lk = [dict(r, value=r["value"] + lp[r["edge"]]) for r in lk]
    area = val(rows, "area")
    I1, I2, I3, I4 = "    ", "        ", "            ", "                "
    out = [f"/* {cell}, corner {corner}: double-edge-triggered D flip-flop.",
           f"   Generated by flow/liberty.py from cells/{cell}/char_{corner}.csv (spice/charlib.py:",
           f"   ngspice on the Magic RC extraction, sky130A combined sky130.lib.spice section {proc},",
           f"   {g(vdd)} V, {g(temp)} C).  Timing is in the rising_edge and falling_edge arcs;",
           "   dont_use keeps synthesis from mapping single-edge flops onto this cell. */",
           f"library (\"{cell}__{corner}\") {{"]
    s = "\n".join(out) + "\n"
    s += library_head(corner, vdd, temp, slews, loads)
    s += (
          f"{I1}lu_table_template (\"rudet_constraint\") {{\n{I2}variable_1 : \"related_pin_transition\";\n"
          f"{I2}index_1({idx(cslews)});\n{I1}}}\n")
    s += f"{I1}cell (\"{cell}\") {{\n"
    s += f"{I2}area : {g(area)};\n{I2}dont_use : true;\n"
    s += f"{I2}cell_leakage_power : {g(sum(r['value'] for r in lk) / 8)};\n"
    for r in sorted(lk, key=lambda r: r["edge"]):
        s += f"{I2}leakage_power () {{\n{I3}when : \"{r['edge']}\";\n{I3}value : {g(r['value'])};\n{I2}}}\n"
    s += pg_pins(cell, I2, I3)
    s += f"{I2}ff (\"IQ\", \"IQ_N\") {{\n{I3}clocked_on : \"CLK\";\n{I3}next_state : \"D\";\n{I2}}}\n"
    # CLK
    c, cr, cf = caps(rows, "CLK")
    s += pin_head("CLK", "input", I2, ["clock : true;", f"capacitance : {g(c)};",
                                        f"rise_capacitance : {g(cr)};", f"fall_capacitance : {g(cf)};",
                                        f"max_transition : {g(max(slews))};"])
    s += scalar_power(clk_r, clk_f, I3)
    s += (f"{I3}timing () {{\n{I4}related_pin : \"CLK\";\n{I4}timing_type : \"min_pulse_width\";\n")
    for grp, pol in (("rise_constraint", "high"), ("fall_constraint", "low")):
        s += f"{I4}{grp} (\"rudet_constraint\") {{\n{I4}    index_1({idx(cslews)});\n"
        s += values([", ".join(g(val(rows, "mpw", "CLK", pol, slew=x)) for x in cslews)], I4 + "    ")
        s += f"{I4}}}\n"
    s += f"{I3}}}\n{I2}}}\n"
    # D
    c, cr, cf = caps(rows, "D")
    s += pin_head("D", "input", I2, [f"capacitance : {g(c)};", f"rise_capacitance : {g(cr)};",
                                      f"fall_capacitance : {g(cf)};", f"max_transition : {g(max(slews))};"])
    s += scalar_power(d_r, d_f, I3)
    for ttype, q, e in (("setup_rising", "setup", "rise"), ("hold_rising", "hold", "rise"),
                        ("setup_falling", "setup", "fall"), ("hold_falling", "hold", "fall")):
        s += cons_arc(rows, ttype, q, e, cslews, I3)
    s += f"{I2}}}\n"
    # Q
    s += pin_head("Q", "output", I2, ["function : \"IQ\";", f"max_capacitance : {g(max(loads))};"])
    s += scalar_power(q_r, q_f, I3, related="CLK")
    for e in ("rise", "fall"):
        s += delay_arc(rows, "Q", e, slews, loads, I3)
    s += f"{I2}}}\n"
    if has_err:
        s += pin_head("ERR", "output", I2, [f"max_capacitance : {g(max(loads))};"])
        for e in ("rise", "fall"):
            s += delay_arc(rows, "ERR", e, slews, loads, I3)
        s += f"{I2}}}\n"
    s += f"{I1}}}\n}}\n"
    return s


def generate(cell, outdir=None):
    """Write every corner's .lib for cell; returns the paths.  Raises LibError/CharError."""
    outdir = outdir or os.path.join(ROOT, "cells", cell)
    paths = []
    for corner in ALL_CORNERS:
        csv = os.path.join(ROOT, "cells", cell, f"char_{corner}.csv")
        if not os.path.exists(csv):
            continue
        text = liberty(cell, corner, read_csv(csv))
        path = os.path.join(outdir, f"{cell}__{corner}.lib")
        with open(path + ".tmp", "w") as f:
            f.write(text)
        os.replace(path + ".tmp", path)
        paths.append(path)
    if not paths:
        raise LibError(f"no cells/{cell}/char_<corner>.csv")
    return paths


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--out")
    a = ap.parse_args()
    bad = 0
    for cell in a.cells:
        try:
            for p in generate(cell, a.out):
                print(f"liberty: wrote {os.path.relpath(p, ROOT) if p.startswith(ROOT) else p}")
        except (LibError, CharError, OSError) as e:
            print(f"liberty.py: {cell}: {e}", file=sys.stderr)
            bad += 1
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

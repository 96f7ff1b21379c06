#!/usr/bin/env python3
"""One-page datasheet per cell, generated: cells/<cell>/datasheet.md.
Combines the hand-written notes (cells/<cell>/notes.md: circuit, transistor count against the
paper, what the paper leaves open, sizing reasons), the program's facts (`rudet info`: size,
pins, devices, yield audit), the sign-off row (build/signoff/<cell>/row.csv) and, where they
exist, the characterisation and comparison results (cells/<cell>/char_*.csv, reports/compare.csv).
usage: flow/datasheet.py CELL [CELL...]"""
import csv, os, subprocess, sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

def info(cell):
    out = subprocess.run([os.path.join(ROOT, "build", "rudet"), "info", cell], capture_output=True, text=True)
    if out.returncode:
        sys.exit(f"datasheet.py: rudet info {cell} failed: {out.stderr.strip()}")
    facts = {"pins": [], "devices": [], "single_cut": []}
    for line in out.stdout.splitlines():
        f = line.split()
        if f[0] in ("pin", "device", "single_cut"):
            facts[{"pin": "pins", "device": "devices", "single_cut": "single_cut"}[f[0]]].append(f[1:])
        elif f[0] == "audit":
            facts["audit"] = dict(kv.split("=") for kv in f[1:])
        else:
            facts[f[0]] = f[1]
    return facts

def cdl_devices(cell):
    path = os.path.join(ROOT, "cells", cell, cell + ".cdl")
    with open(path) as f:
        return [l.split() for l in f if l[:1] in ("X", "x", "M", "m")]

def main():
    cells = sys.argv[1:]
    if not cells:
        sys.exit("datasheet.py: usage: datasheet.py CELL [CELL...]")
    for cell in cells:
        notes_path = os.path.join(ROOT, "cells", cell, "notes.md")
        if not os.path.exists(notes_path):
            sys.exit(f"datasheet.py: missing {notes_path}")
        facts = info(cell)
        dev = cdl_devices(cell)
        lines = [f"# {cell}", "", open(notes_path).read().strip(), ""]
        lines += ["## Pins", "", "| pin | direction | layer | rectangle (um) |", "|---|---|---|---|"]
        for p in facts["pins"]:
            lines.append(f"| {p[0]} | {p[1]} | {p[2]} | ({p[3]}, {p[4]}) - ({p[5]}, {p[6]}) |")
        lines += ["", "## Size and devices", "",
                  f"{facts['width_um']} x {facts['height_um']} um = {float(facts['area_um2']):.2f} um^2 "
                  f"(sky130_fd_sc_hd__dfxtp_1: 20.02 um^2). {len(dev)} transistors in the hand CDL, "
                  "all `sky130_fd_pr__nfet_01v8` / `pfet_01v8`, L = 0.15 um.", ""]
        if dev:
            lines += ["| device | type | W (um) | d g s |", "|---|---|---|---|"]
            for d in dev:
                w = next((x.split("=")[1] for x in d if x.lower().startswith("w=")), "?")
                lines.append(f"| {d[0]} | {d[5].replace('sky130_fd_pr__', '')} | {w} | {d[1]} {d[2]} {d[3]} |")
        lines += ["", "## Sign-off and yield audit", ""]
        row = os.path.join(ROOT, "build", "signoff", cell, "row.csv")
        if os.path.exists(row):
            r = open(row).read().strip().split(",")
            lines.append(f"Magic DRC {r[1]}, KLayout DRC {r[2]} (cell between taps and 3 x 3 abutment array), "
                         f"LVS {r[3]}; single cuts {r[4]} (avoidable {r[5]}), relaxed-rule misses {r[6]}.")
        a = facts.get("audit", {})
        lines.append(f"Connections {a.get('connections')}, single cuts {a.get('single_cuts')} "
                     f"(avoidable {a.get('avoidable')}):" + "".join(f" {k[0]} on {k[1]} {k[2]};" for k in facts["single_cut"]))
        lines.append("Single cuts without room are the 0.42 um devices' diffusion contacts (one cut fits) and "
                     "the split gate contacts (one contact level each side of the channel).")
        char = os.path.join(ROOT, "cells", cell, "char_summary.csv")
        if os.path.exists(char):
            lines += ["", "## Characterisation (ngspice, RC-extracted)", ""]
            with open(char) as f:
                text = f.read().splitlines()
            # The summary opens with '# ...' comment lines (how the numbers were taken): quote
            # them as prose, not as a table header.
            notes = [l.lstrip("# ").strip() for l in text if l.startswith("#")]
            rows = list(csv.reader([l for l in text if l and not l.startswith("#")]))
            lines += [n for n in notes] + ([""] if notes else [])
            lines.append("| " + " | ".join(rows[0]) + " |")
            lines.append("|" + "---|" * len(rows[0]))
            for r in rows[1:]:
                lines.append("| " + " | ".join(r) + " |")
        cmp = os.path.join(ROOT, "reports", "compare.csv")
        if os.path.exists(cmp) and cell.startswith("rudet_sl__detff_"):
            with open(cmp) as f:
                rows = [r for r in csv.DictReader(f) if r["test"] == "pattern" and r["vdd"] in ("1.8", "1.80")
                        and r["clk_mhz"] == "400" and r["pattern"] == "1111010110010000"]
            mine = [r for r in rows if r["cell"] == cell]
            ref = [r for r in rows if "dfxtp_1" in r["cell"]]
            if mine and ref:
                m, d = mine[0], ref[0]
                lines += ["", "## Beside sky130_fd_sc_hd__dfxtp_1 (reports/compare.md)", "",
                          "tt, 1.8 V, this cell at 400 MHz and dfxtp_1 at 800 MHz (the same data rate), "
                          "pattern 1111010110010000, D and CLK through counted drivers:", "",
                          "| | energy/bit total (fJ) | energy/bit cell (fJ) | status |", "|---|---|---|---|",
                          f"| {cell} | {m['ebit_total_fj']} | {m['ebit_cell_fj']} | {m['status']} |",
                          f"| dfxtp_1 | {d['ebit_total_fj']} | {d['ebit_cell_fj']} | {d['status']} |"]
        mc = os.path.join(ROOT, "reports", "montecarlo.csv")
        if os.path.exists(mc) and cell.startswith(("rudet_sl__detff_", "rudet_sc__detff_")):
            with open(mc) as f:
                rows = list(csv.DictReader(f))
            mine = [r for r in rows if r["cell"] == cell]
            if mine:
                lines += ["", "## Monte Carlo yield (reports/montecarlo.md)", "",
                          "Kit process and mismatch statistics on the RC-extracted netlist; pass = the "
                          "16-bit pattern captured bit exact on both clock edges. dfxtp_1 under the same "
                          "statistics beside it.", "",
                          "| cell | corner | VDD | samples | pass | fail | nonconv | yield (95% CI) | clk-Q mean / sigma (ps) |",
                          "|---|---|---|---|---|---|---|---|---|"]
                ref = {r["corner"]: r for r in rows if "dfxtp_1" in r["cell"]}
                for r in mine:
                    me = cell.replace("rudet_sl__detff_", "").replace("rudet_sc__detff_", "")
                    for x, name in ((r, me), (ref.get(r["corner"]), "dfxtp_1")):
                        if x:
                            lines.append(f"| {name} | {x['corner']} | {x['vdd']} | {x['samples']} | {x['pass']} | "
                                         f"{x['fail']} | {x['nonconv']} | {100*float(x['yield']):.1f}% "
                                         f"({100*float(x['ci95_lo']):.1f}-{100*float(x['ci95_hi']):.1f}%) | "
                                         f"{x['clkq_mean_ps']} / {x['clkq_sigma_ps']} |")
        out = os.path.join(ROOT, "cells", cell, "datasheet.md")
        tmp = out + ".tmp"
        with open(tmp, "w") as f:
            f.write("\n".join(lines) + "\n")
        os.replace(tmp, out)

if __name__ == "__main__":
    main()

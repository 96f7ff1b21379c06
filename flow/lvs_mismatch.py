#!/usr/bin/env python3
"""Summarise a netgen LVS report (flow/lvs.sh REPORT) in grep-able lines.

usage: flow/lvs_mismatch.py REPORT
Circuit 1 is the layout, circuit 2 the schematic (the order lvs.sh uses).
Output lines:
  RESULT match|mismatch|property_errors
  COUNT <what> layout=<a> schematic=<b>          summary lines flagged **Mismatch**
  NET <layout net> schematic=<net|none> layout_only=<conns> schematic_only=<conns>
  DEVICE <layout dev> schematic=<dev|none> layout_only=<pins> schematic_only=<pins>
  PROPERTY <layout dev> vs <schematic dev> <prop> layout=<v> schematic=<v>
  PIN layout=<pin|none> schematic=<pin|none>
"layout_only" on a net lists the connections (device/pin = fanout) that the
schematic net has no counterpart for; e.g. a lost contact on Y shows as
"NET Y schematic=Y layout_only= schematic_only=sky130_fd_pr__nfet_01v8/(1|3)=1".
Exit 0 after printing, 2 if the report is missing or not a netgen report.
"""
import re, sys
from collections import Counter


def split(line, col):
    return line[:col].rstrip(), line[col + 1:].rstrip()


def blocks(lines, col):
    """Yield (left lines, right lines) of the fragments in a mismatch section."""
    left, right = [], []
    for ln in lines:
        if ln.startswith("-----"):
            continue
        a, b = split(ln, col) if "|" in ln else (ln.rstrip(), "")
        if not a.strip() and not b.strip():
            if left or right:
                yield left, right
            left, right = [], []
        else:
            left.append(a); right.append(b)
    if left or right:
        yield left, right


def conns(side, kind):
    """Name and Counter of connections of one side of a fragment.
    Net lines are "device/pin = fanout"; device lines "pins = fanouts", kept whole."""
    name, c = None, Counter()
    for s in side:
        s = s.strip()
        if not s:
            continue
        m = re.match(r"(Net|Instance): (.*)", s)
        if m:
            name = m.group(2).strip(); continue
        if s.startswith("(no matching"):
            name = None; continue
        m = re.match(r"(.*?) = (\d+)$", s)
        if m and kind == "NET":
            c[m.group(1)] += int(m.group(2))
        else:
            c[s.replace(" = ", "=")] += 1
    return name, c


def fmt(c):
    return ",".join(f"{k}={v}" if v > 1 or "=" not in k else k for k, v in sorted(c.items()))


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: lvs_mismatch.py REPORT")
    try:
        text = open(sys.argv[1]).read()
    except OSError as e:
        print(f"lvs_mismatch.py: cannot read report: {e}", file=sys.stderr); sys.exit(2)
    if "Final result" not in text:
        print("lvs_mismatch.py: no 'Final result' line: not a finished netgen report", file=sys.stderr); sys.exit(2)
    lines = text.splitlines()
    ok = "Final result: Circuits match uniquely." in text
    prop = "Property errors were found" in text
    print("RESULT", "mismatch" if not ok else ("property_errors" if prop else "match"))
    col, i = 43, 0
    while i < len(lines):
        ln = lines[i]
        if ln.startswith("Circuit 1:") and "|" in ln:
            col = ln.index("|")            # column split of the two-sided tables
        if "**Mismatch**" in ln and "|" in ln and ":" in ln:
            a, b = split(ln, col)
            what = a.split(":")[0].strip().replace(" ", "_")
            num = lambda s: re.sub(r"\*\*Mismatch\*\*", "", s.split(":", 1)[-1]).strip()
            print(f"COUNT {what} layout={num(a)} schematic={num(b) if ':' in b else b.strip()}")
        m = re.match(r"(NET|DEVICE) mismatches", ln)
        if m:
            kind = m.group(1); j = i + 1
            while j < len(lines) and not lines[j].startswith("Circuit 1:"):
                j += 1
            if j < len(lines) and "|" in lines[j]:
                col = lines[j].index("|")
            k = j + 1
            while k < len(lines) and not re.match(r"(Netlists do not match|Final result|Subcircuit|Cell pin|Device classes|NET mismatches|DEVICE mismatches)", lines[k]):
                k += 1
            for left, right in blocks(lines[j + 1:k], col):
                ln_, lc = conns(left, kind); rn, rc = conns(right, kind)
                lo, so = lc - rc, rc - lc
                print(f"{kind} {ln_ or 'none'} schematic={rn or 'none'} layout_only={fmt(lo)} schematic_only={fmt(so)}")
            i = k; continue
        m = re.match(r"(\S+) vs\. (\S+?):?$", ln)
        if m and i + 1 < len(lines):
            j = i + 1
            while j < len(lines) and lines[j].startswith(" "):
                p = re.match(r"\s*(\S+) circuit1: (\S+)\s+circuit2: (\S+)", lines[j])
                if p:
                    print(f"PROPERTY {m.group(1)} vs {m.group(2)} {p.group(1)} layout={p.group(2)} schematic={p.group(3)}")
                j += 1
        if ln.startswith("Subcircuit pins:"):
            j = i + 3
            while j < len(lines) and not lines[j].startswith("-----"):
                if "|" in lines[j]:
                    a, b = (s.strip() for s in split(lines[j], col))
                    bad = "**Mismatch**" in lines[j] or "(no" in a or "(no" in b
                    if bad:
                        clean = lambda s: "none" if s.startswith("(no") or not s else s.replace("**Mismatch**", "").strip()
                        print(f"PIN layout={clean(a)} schematic={clean(b)}")
                j += 1
        i += 1


if __name__ == "__main__":
    main()

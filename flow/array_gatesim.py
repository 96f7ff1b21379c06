"""Write and scan read-back of the test tile's DETFF array at gate level (issue 5).

  /usr/bin/python3 flow/array_gatesim.py [--cdl tile/rudet_tile__array.cdl] [--out DIR]

The part's hand-written netlist is turned into structural Verilog (flow/cdl_to_verilog.py) over
the cells' Verilog models (cells/<cell>/<cell>.v) and run in iverilog with the protocol of
docs/tile.md, the same as spice/array_scan.py: for a checkerboard and its inverse, write every
row through WE<r> and DATA<c> (one CLK period each), one hold period with every WE low and
DATA inverted, then SE = 1, every WE high, SO read before each CLK edge (before edge k: chain
bit N-1-k).  Prints one ARRAYV line per pattern; exit 0 when every bit reads back exactly, 1 on
a wrong or unknown bit, 2 on a bench error.
"""
import argparse, os, re, subprocess, sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import cdl_to_verilog as C2V


def testbench(top, rows, cols):
    n = rows * cols
    conn = [".CLK(CLK)", ".SE(SE)", ".SI(SI)", ".SO(SO)"]
    conn += [f".WE{r}(WE[{r}])" for r in range(rows)] + [f".DATA{c}(DATA[{c}])" for c in range(cols)]
    return f"""`timescale 1ns/1ps
module tb;
  reg CLK = 0, SE = 0, SI = 0;
  reg [{rows - 1}:0] WE = 0;
  reg [{cols - 1}:0] DATA = 0;
  wire SO;
  integer p, r, c, k;
  {top} dut ({', '.join(conn)});
  initial begin
    for (p = 0; p < 2; p = p + 1) begin
      SE = 0;
      for (r = 0; r < {rows}; r = r + 1) begin            // write row r (CLK low)
        WE = 1 << r;
        for (c = 0; c < {cols}; c = c + 1) DATA[c] = ((r + c) % 2) ^ p;
        #1 CLK = 1; #2 CLK = 0; #1;
      end
      WE = 0;                                              // hold: nothing may change
      for (c = 0; c < {cols}; c = c + 1) DATA[c] = 1 ^ (c % 2) ^ p;
      #1 CLK = 1; #2 CLK = 0; #1;
      SE = 1; WE = {{{rows}{{1'b1}}}};                     // scan: one bit per edge
      #1;
      for (k = 0; k < {n + n % 2}; k = k + 1) begin
        if (k < {n}) $display("SO %0d %0d %b", p, k, SO);
        CLK = ~CLK; #2;
      end
      WE = 0; #1;
    end
    $finish;
  end
endmodule
"""


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cdl", default=os.path.join(ROOT, "tile", "rudet_tile__array.cdl"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "sim", "array_gatesim"))
    a = ap.parse_args()
    try:
        if not os.path.isfile(a.cdl):
            raise C2V.Error(f"no such netlist {a.cdl}")
        model = C2V.convert(a.cdl)
    except C2V.Error as e:
        print(f"array_gatesim.py: {e}", file=sys.stderr)
        return 2
    top = re.search(r"^module (\w+)", model, re.M).group(1)
    rows = len(re.findall(r"^\s*input WE\d+;", model, re.M))
    cols = len(re.findall(r"^\s*input DATA\d+;", model, re.M))
    if not rows or not cols or not re.search(r"^\s*output SO;", model, re.M):
        print(f"array_gatesim.py: {a.cdl} is not an array (WE<r>, DATA<c> inputs, SO output)", file=sys.stderr)
        return 2
    os.makedirs(a.out, exist_ok=True)
    files = {"array.v": model, "tb.v": testbench(top, rows, cols)}
    for name, text in files.items():
        with open(os.path.join(a.out, name), "w") as f:
            f.write(text)
    cells = sorted(set(re.findall(r"^\s+(rudet_\w+) \w+ \(", model, re.M)))
    srcs = [os.path.join(ROOT, "cells", c, c + ".v") for c in cells]
    vvp = os.path.join(a.out, "tb.vvp")
    p = subprocess.run(["iverilog", "-o", vvp, "-s", "tb"] + srcs + [os.path.join(a.out, f) for f in files],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if p.returncode != 0:
        print(f"array_gatesim.py: iverilog failed: {p.stdout.strip()}", file=sys.stderr)
        return 2
    p = subprocess.run(["vvp", "-n", vvp], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    got = {}
    for line in p.stdout.splitlines():
        w = line.split()
        if len(w) == 4 and w[0] == "SO":
            got[(int(w[1]), int(w[2]))] = w[3]
    n, bad = rows * cols, 0
    for pi, name in enumerate(["checkerboard", "inverse"]):
        chain = [((i // cols + i % cols) % 2) ^ pi for i in range(n)]
        expect = [str(chain[n - 1 - k]) for k in range(n)]
        read = [got.get((pi, k), "?") for k in range(n)]
        wrong = sorted(n - 1 - k for k in range(n) if read[k] != expect[k])
        bad += bool(wrong)
        print(f"ARRAYV {top} {name} expect={''.join(expect)} read={''.join(read)} "
              f"wrong={','.join(map(str, wrong)) or '-'} {'FAIL' if wrong else 'ok'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

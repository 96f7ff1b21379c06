"""Structural Verilog from a tile part's hand-written netlist (tile/<part>.cdl), for gate-level
simulation with the cells' Verilog models (cells/<cell>/<cell>.v).

  /usr/bin/python3 flow/cdl_to_verilog.py PART.cdl OUT.v

Each X line becomes an instance of the cell's Verilog module, connected by pin name (the order
of the cell's .subckt line in cells/<cell>/<cell>.cdl); the power pins VPWR and VGND are left
out (the models have them only under USE_POWER_PINS).  Port directions come from the models:
a part port driven by an instance output is an output, every other port an input.  Exit 2 with
a one-line message on a malformed netlist or a cell without CDL or Verilog model.
"""
import os, re, sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POWER = {"VPWR", "VGND"}


class Error(Exception):
    pass


def lines_of(path):
    """Netlist lines with continuations (+) joined and comments dropped."""
    out = []
    for raw in open(path):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise Error(f"{path}: continuation line before any statement")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt_ports(path, name):
    for line in lines_of(path):
        w = line.split()
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1] == name:
            return w[2:]
    raise Error(f"{path}: no .subckt {name}")


def model_directions(cell):
    path = os.path.join(ROOT, "cells", cell, cell + ".v")
    if not os.path.isfile(path):
        raise Error(f"no Verilog model {path} for cell {cell}")
    text = open(path).read()
    dirs = dict((n, d) for d, n in re.findall(r"\b(input|output)\s+(?:reg\s+|wire\s+)?(\w+)", text))
    if not dirs:
        raise Error(f"{path}: no ports found")
    return dirs


def convert(cdl):
    top, ports, insts = None, None, []
    for line in lines_of(cdl):
        w = line.split()
        key = w[0].lower()
        if key == ".subckt":
            if top is not None:
                raise Error(f"{cdl}: more than one .subckt")
            top, ports = w[1], w[2:]
        elif key == ".ends":
            break
        elif key.startswith("x"):
            if top is None:
                raise Error(f"{cdl}: instance {w[0]} outside a .subckt")
            insts.append((w[0], w[1:-1], w[-1]))
        else:
            raise Error(f"{cdl}: unexpected line '{line}' (only X instances of cells)")
    if top is None:
        raise Error(f"{cdl}: no .subckt")
    body, driven, nets = [], set(), set()
    for name, conns, cell in insts:
        cdl_cell = os.path.join(ROOT, "cells", cell, cell + ".cdl")
        if not os.path.isfile(cdl_cell):
            raise Error(f"no hand CDL {cdl_cell} for {name}")
        pins = subckt_ports(cdl_cell, cell)
        if len(pins) != len(conns):
            raise Error(f"{cdl}: {name} has {len(conns)} nets, {cell} has {len(pins)} pins")
        dirs = model_directions(cell)
        args = []
        for pin, net in zip(pins, conns):
            if pin in POWER:
                continue
            if pin not in dirs:
                raise Error(f"{cell}.v has no port {pin}")
            if dirs[pin] == "output":
                if net in driven:
                    raise Error(f"{cdl}: net {net} driven twice")
                driven.add(net)
            nets.add(net)
            args.append(f".{pin}({net})")
        body.append(f"  {cell} {name} ({', '.join(args)});")
    sig = [p for p in ports if p not in POWER]
    decl = [f"  {'output' if p in driven else 'input'} {p};" for p in sig]
    wires = [f"  wire {n};" for n in sorted(nets - set(sig))]
    return (f"// {top}: structural model written by flow/cdl_to_verilog.py from {os.path.relpath(cdl, ROOT)}\n"
            f"`timescale 1ns/1ps\nmodule {top} ({', '.join(sig)});\n"
            + "\n".join(decl + wires + body) + "\nendmodule\n")


def main():
    if len(sys.argv) != 3:
        print("usage: cdl_to_verilog.py PART.cdl OUT.v", file=sys.stderr)
        return 2
    try:
        if not os.path.isfile(sys.argv[1]):
            raise Error(f"no such netlist {sys.argv[1]}")
        text = convert(sys.argv[1])
    except Error as e:
        print(f"cdl_to_verilog.py: {e}", file=sys.stderr)
        return 2
    with open(sys.argv[2] + ".tmp", "w") as f:
        f.write(text)
    os.replace(sys.argv[2] + ".tmp", sys.argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())

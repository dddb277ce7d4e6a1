#!/usr/bin/env python3
"""v2spice.py -- write the SPICE netlist of a Yosys gate netlist on sg13g2_stdcell.

Usage: v2spice.py IN.v OUT.spice [--top ankerbit_seq] [--ports "CLK PD ..."]

Reads the structural Verilog that Yosys writes (write_verilog -noattr) and writes
one .subckt of kit-cell instances (X lines, pins in the order of the cell's
.subckt line in the kit's sg13g2_stdcell.spice, VDD and VSS to the subcircuit's
VDD and VSS), followed by the kit's .subckt definitions of exactly the cells used.

Anything the script cannot read exactly is an error (exit 1, no output file):
constants (run hilomap), concatenations, part selects, parameters, unknown cells,
unconnected cell inputs, nets with no driver or with two drivers, and assign
statements other than plain net-to-net aliases.  Aliases are resolved by merging
the two nets; an alias of two ports is refused (a SPICE subcircuit cannot short
two of its pins without an element).

Bus bits become NAMEi (QC[3] -> QC3).  Python 3 standard library only.
"""

import argparse
import os
import re
import sys

DEFAULT_PORTS = (["CLK", "PD"] + [f"QC{i}" for i in range(16)] +
                 ["PCLK", "SLEEP_T", "SLEEP_M", "CLAMP", "READY"] +
                 [f"Q{i}" for i in range(16)])
SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------- Verilog

TOKEN_RE = re.compile(r"""
    (?P<ws>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attr>\(\*.*?\*\))
  | (?P<esc>\\\S+)
  | (?P<const>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<id>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\];,.:=#{}])
""", re.S | re.X)


def tokenize(text):
    pos, out = 0, []
    while pos < len(text):
        m = TOKEN_RE.match(text, pos)
        if not m:
            line = text.count("\n", 0, pos) + 1
            raise NetlistError(f"line {line}: cannot read {text[pos:pos + 20]!r}")
        pos = m.end()
        kind = m.lastgroup
        if kind in ("ws", "comment"):
            continue
        if kind == "attr":
            continue  # attributes carry no connectivity
        val = m.group()
        if kind == "esc":
            kind, val = "id", val[1:]
        out.append((kind, val))
    return out


class Parser:
    def __init__(self, tokens):
        self.t = tokens
        self.i = 0

    def peek(self, k=0):
        return self.t[self.i + k] if self.i + k < len(self.t) else (None, None)

    def next(self):
        tok = self.peek()
        if tok[0] is None:
            raise NetlistError("unexpected end of file")
        self.i += 1
        return tok

    def expect(self, val):
        kind, v = self.next()
        if v != val:
            raise NetlistError(f"expected {val!r}, found {v!r}")

    def ident(self):
        kind, v = self.next()
        if kind != "id":
            raise NetlistError(f"expected a name, found {v!r}")
        return v

    def integer(self):
        kind, v = self.next()
        if kind != "const" or not v.isdigit():
            raise NetlistError(f"expected an integer, found {v!r}")
        return int(v)

    def rng(self):
        """Optional [msb:lsb]; returns (msb, lsb) or None."""
        if self.peek()[1] != "[":
            return None
        self.expect("[")
        msb = self.integer()
        self.expect(":")
        lsb = self.integer()
        self.expect("]")
        return (msb, lsb)

    def expr(self):
        """A single net reference: name or name[i].  Returns (name, index|None)."""
        kind, v = self.peek()
        if v == ")":
            return None
        if kind == "const":
            raise NetlistError(f"constant {v} in the netlist: map it to a tie cell (hilomap)")
        if v == "{":
            raise NetlistError("concatenation in the netlist is not supported")
        name = self.ident()
        if self.peek()[1] == "[":
            self.expect("[")
            idx = self.integer()
            if self.peek()[1] == ":":
                raise NetlistError(f"part select of {name} is not supported")
            self.expect("]")
            return (name, idx)
        return (name, None)


def parse_module(text, top):
    p = Parser(tokenize(text))
    mod = None
    while p.peek()[0] is not None:
        if p.next()[1] != "module":
            raise NetlistError("text outside a module")
        name = p.ident()
        body = parse_body(p, name)
        if name == top:
            mod = body
    if mod is None:
        raise NetlistError(f"module {top} not found")
    return mod


def parse_body(p, name):
    mod = {"name": name, "ports": [], "dir": {}, "width": {}, "cells": [], "assigns": []}
    if p.peek()[1] == "#":
        raise NetlistError(f"module {name}: parameters are not supported")
    p.expect("(")
    while p.peek()[1] != ")":
        mod["ports"].append(p.ident())
        if p.peek()[1] == ",":
            p.next()
    p.expect(")")
    p.expect(";")
    while True:
        kind, v = p.next()
        if v == "endmodule":
            return mod
        if v in ("input", "output", "inout", "wire"):
            if p.peek()[1] in ("wire", "reg"):
                if p.next()[1] == "reg":
                    raise NetlistError(f"reg in a gate netlist ({name})")
            r = p.rng()
            names = [p.ident()]
            while p.peek()[1] == ",":
                p.next()
                names.append(p.ident())
            p.expect(";")
            for n in names:
                if r is not None:
                    lo, hi = min(r), max(r)
                    if lo != 0:
                        raise NetlistError(f"{n}: range must end at 0")
                    w = (lo, hi)
                else:
                    w = None
                if n in mod["width"] and mod["width"][n] != w:
                    raise NetlistError(f"{n}: declared with two widths")
                mod["width"][n] = w
                if v != "wire":
                    if v == "inout":
                        raise NetlistError(f"inout port {n} is not supported")
                    mod["dir"][n] = v
        elif v in ("reg", "always", "initial", "supply0", "supply1", "tri", "generate"):
            raise NetlistError(f"module {name}: '{v}' has no place in a gate netlist")
        elif v == "assign":
            lhs = p.expr()
            p.expect("=")
            rhs = p.expr()
            p.expect(";")
            if lhs is None or rhs is None:
                raise NetlistError("empty assign")
            mod["assigns"].append((lhs, rhs))
        elif kind == "id":
            celltype = v
            if p.peek()[1] == "#":
                raise NetlistError(f"cell {celltype}: parameters are not supported")
            inst = p.ident()
            p.expect("(")
            conns = {}
            while p.peek()[1] != ")":
                if p.peek()[1] != ".":
                    raise NetlistError(f"{inst}: only named port connections are supported")
                p.expect(".")
                pin = p.ident()
                p.expect("(")
                e = p.expr()
                p.expect(")")
                if pin in conns:
                    raise NetlistError(f"{inst}: pin {pin} connected twice")
                conns[pin] = e
                if p.peek()[1] == ",":
                    p.next()
            p.expect(")")
            p.expect(";")
            mod["cells"].append((celltype, inst, conns))
        else:
            raise NetlistError(f"module {name}: cannot read statement starting {v!r}")


# ---------------------------------------------------------------- kit cells

def read_kit_spice(path):
    """Return {cell: (pins, text)} from the kit's cell SPICE file."""
    cells = {}
    with open(path) as f:
        lines = f.read().splitlines()
    i = 0
    while i < len(lines):
        if lines[i].lower().startswith(".subckt"):
            block = [lines[i]]
            header = lines[i].split()
            i += 1
            while i < len(lines) and lines[i].startswith("+"):
                block.append(lines[i])
                header += lines[i][1:].split()
                i += 1
            while i < len(lines) and not lines[i].lower().startswith(".ends"):
                block.append(lines[i])
                i += 1
            if i == len(lines):
                raise NetlistError(f"{path}: {header[1]} has no .ends")
            block.append(lines[i])
            cells[header[1]] = ([x for x in header[2:] if "=" not in x], "\n".join(block))
        i += 1
    return cells


def read_kit_outputs(path):
    """Output pins of each kit cell, from its Verilog model."""
    outs = {}
    text = open(path).read()
    for m in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", text, re.S):
        decl = re.findall(r"^\s*output\s+([^;]+);", m.group(3), re.M)
        outs[m.group(1)] = {x.strip() for d in decl for x in d.split(",")}
    return outs


# ---------------------------------------------------------------- netlist

def bits(mod, name):
    if name not in mod["width"]:
        raise NetlistError(f"net {name} is not declared")
    w = mod["width"][name]
    return [(name, None)] if w is None else [(name, i) for i in range(w[0], w[1] + 1)]


def check_bit(mod, ref):
    name, idx = ref
    if name not in mod["width"]:
        raise NetlistError(f"net {name} is not declared")
    w = mod["width"][name]
    if idx is None:
        if w is not None:
            raise NetlistError(f"vector {name} used as one bit")
    elif w is None or not (w[0] <= idx <= w[1]):
        raise NetlistError(f"{name}[{idx}] is outside its declaration")
    return ref


def spice_name(ref):
    name, idx = ref
    return name if idx is None else f"{name}{idx}"


def build(mod, kit, outputs, port_order):
    # Port bits, by SPICE name.
    port_bits = {}
    for p in mod["ports"]:
        if p not in mod["dir"]:
            raise NetlistError(f"port {p} has no direction")
        for b in bits(mod, p):
            port_bits[b] = mod["dir"][p]
    names = [spice_name(b) for b in port_bits]
    if sorted(names) != sorted(port_order):
        raise NetlistError("netlist ports differ from the required order: "
                           f"missing {sorted(set(port_order) - set(names))}, "
                           f"extra {sorted(set(names) - set(port_order))}")

    # Aliases from assign statements (union-find over net bits).
    parent = {}

    def find(b):
        while parent.get(b, b) != b:
            b = parent[b]
        return b

    for lhs, rhs in mod["assigns"]:
        lw, rw = mod["width"].get(lhs[0], "?"), mod["width"].get(rhs[0], "?")
        if lhs[1] is None and rhs[1] is None and lw != rw:
            raise NetlistError(f"assign {lhs[0]} = {rhs[0]}: widths differ")
        if lhs[1] is None and rhs[1] is None:
            pairs = list(zip(bits(mod, lhs[0]), bits(mod, rhs[0])))
        else:
            pairs = [(check_bit(mod, lhs), check_bit(mod, rhs))]
        for a, b in pairs:
            ra, rb = find(a), find(b)
            if ra == rb:
                continue
            if ra in port_bits and rb in port_bits:
                raise NetlistError(f"assign joins ports {spice_name(a)} and {spice_name(b)}")
            if ra in port_bits:
                parent[rb] = ra
            else:
                parent[ra] = rb

    def net(ref):
        return spice_name(find(check_bit(mod, ref)))

    # Instances.
    used, lines, drivers, loads = [], [], {}, {}
    for b, d in port_bits.items():
        if d == "input":
            drivers.setdefault(net(b), []).append(f"input {spice_name(b)}")
    inst_names = set()
    for celltype, inst, conns in mod["cells"]:
        if celltype not in kit:
            raise NetlistError(f"{inst}: cell {celltype} is not in the kit SPICE")
        pins, _ = kit[celltype]
        outs = outputs.get(celltype)
        if outs is None:
            raise NetlistError(f"{inst}: cell {celltype} has no Verilog model")
        for pin in conns:
            if pin not in pins or pin in SUPPLIES:
                raise NetlistError(f"{inst}: {celltype} has no signal pin {pin}")
        xname = "X" + re.sub(r"[^A-Za-z0-9_]", "_", inst)
        if xname.lower() in inst_names:
            raise NetlistError(f"instance name {xname} is not unique")
        inst_names.add(xname.lower())
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            ref = conns.get(pin)
            if ref is None:
                if pin not in outs:
                    raise NetlistError(f"{inst}: input {pin} of {celltype} is unconnected")
                nodes.append(f"{xname}_{pin}_nc")
                continue
            n = net(ref)
            nodes.append(n)
            if pin in outs:
                drivers.setdefault(n, []).append(f"{inst}.{pin}")
            else:
                loads.setdefault(n, []).append(f"{inst}.{pin}")
        if celltype not in used:
            used.append(celltype)
        lines.append(f"{xname} {' '.join(nodes)} {celltype}")

    # Every net that is used has exactly one driver; output ports are driven.
    for n in set(drivers) | set(loads):
        d = drivers.get(n, [])
        if len(d) != 1:
            raise NetlistError(f"net {n} has {len(d)} drivers {d}")
    for b, d in port_bits.items():
        n = net(b)
        if d == "output" and n not in drivers:
            raise NetlistError(f"output {n} is not driven")
    # SPICE node names are case-insensitive: no two nets may differ by case only.
    seen = {}
    for n in set(drivers) | set(loads) | {spice_name(b) for b in port_bits}:
        if n.upper() in SUPPLIES:
            raise NetlistError(f"net {n} clashes with a supply name")
        if seen.setdefault(n.lower(), n) != n:
            raise NetlistError(f"nets {n} and {seen[n.lower()]} differ only by case")
    return lines, used


def write(path, top, src, port_order, lines, used, kit, kit_path):
    header = [
        f"* {top} -- generated by scripts/v2spice.py from {src}; generated output, not committed, do not edit",
        f"* Gate netlist of {top} on sg13g2_stdcell; cell definitions copied from",
        f"* {kit_path}",
        f"* Ports: {' '.join(port_order)} VDD VSS",
    ]
    out = header + [""]
    pl = port_order + list(SUPPLIES)
    sub = f".subckt {top}"
    for p in pl:  # wrap the port list
        if len(sub) + len(p) > 100:
            out.append(sub)
            sub = "+"
        sub += " " + p
    out.append(sub)
    out += lines
    out.append(f".ends {top}")
    out.append("")
    out.append(f"* kit cells used by {top}, copied from sg13g2_stdcell.spice")
    for c in sorted(used):
        out.append("")
        out.append(kit[c][1])
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(out) + "\n")
    os.replace(tmp, path)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("spice")
    ap.add_argument("--top", default="ankerbit_seq")
    ap.add_argument("--ports", help="SPICE port order without VDD VSS (default: ankerbit_seq)")
    a = ap.parse_args()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("v2spice: PDK_ROOT is not set")
    ref = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
    kit_spice = os.path.join(ref, "spice", "sg13g2_stdcell.spice")
    kit_v = os.path.join(ref, "verilog", "sg13g2_stdcell.v")
    port_order = a.ports.split() if a.ports else DEFAULT_PORTS
    try:
        mod = parse_module(open(a.netlist).read(), a.top)
        kit = read_kit_spice(kit_spice)
        lines, used = build(mod, kit, read_kit_outputs(kit_v), port_order)
        write(a.spice, a.top, a.netlist, port_order, lines, used, kit,
              "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    except (NetlistError, OSError) as e:
        sys.exit(f"v2spice: {a.netlist}: {e}")
    print(f"v2spice: {a.spice}: {len(lines)} cells, {len(used)} kit cell types")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Write a gate-level Verilog netlist as a SPICE subcircuit of kit cells.

Reads one flat module (Yosys's netlist or the flow's routed one: cell instances with named pin
connections, wire/port declarations, assign statements) and the kit's SPICE library, and writes

    .subckt TOP <ports, bus bit i as nameI, lower case> vdd vss
    xINST <nets in the order of the kit cell's own .subckt line> CELL
    .ends TOP

Each cell's pin order comes from its `.subckt` line in the kit file; the kit cell's supply pins
VDD and VSS go to the subcircuit's vdd and vss, and so do constant bits (1'b1, 1'b0) at cell
inputs. A port driven by a constant, or two ports joined by an assign, can't be a plain net
of a subcircuit and is an error (map constants to tie cells in synthesis). An output pin may be
empty or left out (an unused output, such as a clock tree's dummy load); an input pin may not
(a floating gate).
The cells written must match Yosys's own `stat` count of the netlist, type by type (--stat, by
default synth_stat.txt beside the netlist; the flow writes the same table for its netlist). With
--ports the subcircuit takes that port order, and a port missing or extra is an error. With
--spef each routed net gets its extracted total capacitance as a capacitor to vss, and a net
that the netlist and the SPEF file do not share is an error. Anything not understood is an
error: nothing is skipped.
"""

import argparse
import re
import sys
from pathlib import Path

SUPPLY = {"vdd": "vdd", "vss": "vss"}


class NetlistError(Exception):
    pass


# ---- the kit ---------------------------------------------------------------------------------

def read_kit(path):
    """Map cell name -> (pin list in .subckt order, device count, input pins) from a SPICE library.

    An input pin is one that reaches only transistor gates (the second node of a four-node X or M
    device line: drain gate source bulk); a pin on a drain, a source or a diode drives, passes or
    clamps a signal.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"kit SPICE library not found: {path}")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells, name = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt line without a name: {line!r}")
            name = words[1]
            pins = [w for w in words[2:] if "=" not in w]
            cells[name] = [pins, 0, set(), set()]   # pins, devices, nets on gates, nets elsewhere
        elif key == ".ends":
            name = None
        elif name and key[0] in "xm":
            nodes = [w for w in words[1:] if "=" not in w][:-1]    # the last word is the model
            cells[name][1] += 1
            if len(nodes) == 4:       # a MOS: drain gate source bulk
                cells[name][2].add(nodes[1])
                cells[name][3].update(nodes[:1] + nodes[2:])
            else:                     # a diode or another two-terminal device: no gate
                cells[name][3].update(nodes)
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return {k: (v[0], v[1], frozenset(q for q in v[0] if q in v[2] and q not in v[3]))
            for k, v in cells.items()}


# ---- the Verilog netlist -----------------------------------------------------------------------

TOKEN = re.compile(r"""
    (?P<ws>\s+) |
    (?P<comment>//[^\n]*|/\*.*?\*/) |
    (?P<esc>\\\S+) |
    (?P<const>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+) |
    (?P<num>\d+) |
    (?P<id>[A-Za-z_][A-Za-z0-9_$]*) |
    (?P<punct>[()\[\]:,;.{}=])
""", re.VERBOSE | re.DOTALL)


def tokenize(text):
    pos, out = 0, []
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            line = text.count("\n", 0, pos) + 1
            raise NetlistError(f"line {line}: cannot read {text[pos:pos + 30]!r}")
        pos = m.end()
        kind = m.lastgroup
        if kind in ("ws", "comment"):
            continue
        value = m.group()
        if kind == "esc":
            value = value[1:]
            kind = "id"
        out.append((kind, value, text.count("\n", 0, m.start()) + 1))
    return out


def const_bits(literal):
    """Bits of a sized constant, LSB first, as '0'/'1'."""
    m = re.fullmatch(r"(\d*)'[sS]?([bBhHdDoO])([0-9a-fA-FxXzZ_]+)", literal)
    width = int(m.group(1)) if m.group(1) else 32
    base = {"b": 2, "h": 16, "d": 10, "o": 8}[m.group(2).lower()]
    digits = m.group(3).replace("_", "")
    if re.search(r"[xXzZ]", digits):
        raise NetlistError(f"undefined constant {literal}: run setundef in synthesis")
    value = int(digits, base)
    return ["1" if (value >> i) & 1 else "0" for i in range(width)]


class Parser:
    def __init__(self, tokens):
        self.t, self.i = tokens, 0

    def peek(self, k=0):
        return self.t[self.i + k] if self.i + k < len(self.t) else (None, None, None)

    def take(self, value=None, kind=None):
        tok = self.peek()
        if tok[0] is None:
            raise NetlistError("unexpected end of netlist")
        if (value is not None and tok[1] != value) or (kind is not None and tok[0] != kind):
            want = value or kind
            raise NetlistError(f"line {tok[2]}: expected {want!r}, found {tok[1]!r}")
        self.i += 1
        return tok

    def at(self, value):
        return self.peek()[1] == value


def parse_module(text, top):
    """Return dict: ports (names in header order), decl {name: (msb, lsb)}, dirs, cells, assigns."""
    p = Parser(tokenize(text))
    mod = None
    while p.peek()[0] is not None:
        kind, value, line = p.take()
        if value != "module":
            raise NetlistError(f"line {line}: expected 'module', found {value!r}")
        name = p.take(kind="id")[1]
        body = read_module(p, name)
        if name == top:
            mod = body
    if mod is None:
        raise NetlistError(f"module {top} not found")
    return mod


def read_range(p):
    if not p.at("["):
        return None
    p.take("[")
    msb = int(p.take(kind="num")[1])
    p.take(":")
    lsb = int(p.take(kind="num")[1])
    p.take("]")
    return (msb, lsb)


def read_expr(p):
    """A connection: list of bit references, MSB first. A bit is ('net', name, index|None,
    whole) or ('const', '0'|'1')."""
    kind, value, line = p.peek()
    if value == "{":
        p.take("{")
        bits = []
        while True:
            bits += read_expr(p)
            if p.at(","):
                p.take(",")
                continue
            p.take("}")
            return bits
    if kind == "const":
        p.take()
        return [("const", b) for b in reversed(const_bits(value))]
    if kind == "id":
        p.take()
        if p.at("["):
            p.take("[")
            hi = int(p.take(kind="num")[1])
            if p.at(":"):
                p.take(":")
                lo = int(p.take(kind="num")[1])
                p.take("]")
                step = -1 if hi >= lo else 1
                return [("net", value, k) for k in range(hi, lo + step, step)]
            p.take("]")
            return [("net", value, hi)]
        return [("net", value, None)]
    raise NetlistError(f"line {line}: cannot read connection {value!r}")


def read_module(p, name):
    ports = []
    p.take("(")
    while not p.at(")"):
        ports.append(p.take(kind="id")[1])
        if p.at(","):
            p.take(",")
    p.take(")")
    p.take(";")
    decl, dirs, cells, assigns = {}, {}, [], []
    while True:
        kind, value, line = p.peek()
        if kind is None:
            raise NetlistError(f"module {name}: no endmodule")
        if value == "endmodule":
            p.take()
            break
        if value in ("input", "output", "inout", "wire"):
            p.take()
            rng = read_range(p)
            while True:
                net = p.take(kind="id")[1]
                if net in decl and decl[net] != rng:
                    raise NetlistError(f"line {line}: {net} declared with two widths")
                decl[net] = rng
                if value != "wire":
                    dirs[net] = value
                if p.at(","):
                    p.take(",")
                    continue
                p.take(";")
                break
        elif value == "assign":
            p.take()
            lhs = read_expr(p)
            p.take("=")
            rhs = read_expr(p)
            p.take(";")
            assigns.append((lhs, rhs, line))
        elif kind == "id":
            cell = p.take()[1]
            inst = p.take(kind="id")[1]
            p.take("(")
            pins = {}
            while not p.at(")"):
                p.take(".")
                pin = p.take(kind="id")[1]
                p.take("(")
                conn = [] if p.at(")") else read_expr(p)
                p.take(")")
                if pin in pins:
                    raise NetlistError(f"line {line}: {inst}.{pin} connected twice")
                pins[pin] = conn
                if p.at(","):
                    p.take(",")
            p.take(")")
            p.take(";")
            cells.append((cell, inst, pins, line))
        else:
            raise NetlistError(f"line {line}: cannot read {value!r}")
    missing = [x for x in ports if x not in dirs]
    if missing:
        raise NetlistError(f"module {name}: ports without direction: {missing}")
    return {"name": name, "ports": ports, "decl": decl, "dirs": dirs,
            "cells": cells, "assigns": assigns}


# ---- nets --------------------------------------------------------------------------------------

def spice_name(name, index):
    base = re.sub(r"[^a-z0-9_]", "_", name.lower())
    if index is not None:
        base = f"{base}{index}"
    if not base[0].isalpha():
        base = "n" + base
    return base


def bits_of(decl, name):
    rng = decl[name]
    if rng is None:
        return [None]
    msb, lsb = rng
    return list(range(min(msb, lsb), max(msb, lsb) + 1))


class Nets:
    """Union of net bits joined by assigns; constants join vdd or vss."""

    def __init__(self, mod):
        self.mod, self.parent = mod, {}

    def key(self, ref, line):
        if ref[0] == "const":
            return ("supply", "vdd" if ref[1] == "1" else "vss")
        _, name, index = ref
        if name not in self.mod["decl"]:
            raise NetlistError(f"line {line}: net {name} not declared")
        rng = self.mod["decl"][name]
        if index is None and rng is not None:
            raise NetlistError(f"line {line}: whole bus {name} used as one bit")
        if index is not None:
            if rng is None or index not in bits_of(self.mod["decl"], name):
                raise NetlistError(f"line {line}: {name}[{index}] out of range")
        return ("net", name, index)

    def find(self, k):
        self.parent.setdefault(k, k)
        while self.parent[k] != k:
            self.parent[k] = self.parent[self.parent[k]]
            k = self.parent[k]
        return k

    def join(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[rb] = ra


def expand_whole(mod, bits):
    """A bare bus name inside an assign or pin means all its bits, MSB first."""
    out = []
    for b in bits:
        if b[0] == "net" and b[2] is None and mod["decl"].get(b[1]) is not None:
            out += [("net", b[1], k) for k in reversed(bits_of(mod["decl"], b[1]))]
        else:
            out.append(b)
    return out


def convert(netlist_text, kit, top, expect_ports=None, source="", kit_name="", stat=None, caps=None):
    """The SPICE subcircuit as text. stat: (total, {cell: count}) from Yosys, checked when given.
    caps: {net name as in the SPEF file, unescaped: farads} from read_spef."""
    mod = parse_module(netlist_text, top)
    nets = Nets(mod)

    port_bits = []          # (key, spice name)
    for name in mod["ports"]:
        for index in bits_of(mod["decl"], name):
            port_bits.append((("net", name, index), spice_name(name, index)))
    port_names = [n for _, n in port_bits]
    if len(set(port_names)) != len(port_names):
        raise NetlistError("two port bits map to one SPICE name")
    if set(port_names) & set(SUPPLY):
        raise NetlistError("a port is named vdd or vss")
    if expect_ports is not None:
        expect_ports = list(expect_ports)
        if sorted(port_names) != sorted(expect_ports) or len(set(expect_ports)) != len(expect_ports):
            missing = [n for n in expect_ports if n not in port_names]
            extra = [n for n in port_names if n not in expect_ports]
            raise NetlistError("ports differ from the expected ones: missing "
                               + (" ".join(missing) or "none") + ", extra " + (" ".join(extra) or "none"))
        port_names = expect_ports

    for lhs, rhs, line in mod["assigns"]:
        lhs, rhs = expand_whole(mod, lhs), expand_whole(mod, rhs)
        if len(lhs) != len(rhs):
            raise NetlistError(f"line {line}: assign of {len(rhs)} bits to {len(lhs)}")
        for a, b in zip(lhs, rhs):
            nets.join(nets.key(a, line), nets.key(b, line))

    # Name each class: a port bit, else vdd/vss, else the plainest internal name.
    classes = {}
    for k in list(nets.parent):
        classes.setdefault(nets.find(k), []).append(k)
    port_keys = {k: n for k, n in port_bits}
    name_of = {}
    for root, members in classes.items():
        ports_here = [k for k in members if k in port_keys]
        supply = [k for k in members if k[0] == "supply"]
        if len(ports_here) > 1:
            raise NetlistError("ports joined by an assign: "
                               + ", ".join(port_keys[k] for k in ports_here)
                               + " (put a buffer between them)")
        if ports_here and supply:
            raise NetlistError(f"port {port_keys[ports_here[0]]} tied to {supply[0][1]}"
                               " (map constants to tie cells)")
        if len({s[1] for s in supply}) > 1:
            raise NetlistError("vdd and vss joined by an assign")
        for k in members:
            name_of[k] = (port_keys[ports_here[0]] if ports_here
                          else SUPPLY[supply[0][1]] if supply else None)

    used = set(port_names) | set(SUPPLY)

    def net_name(k):
        k = nets.find(k)
        if name_of.get(k):
            return name_of[k]
        if k in port_keys:
            return port_keys[k]
        if k[0] == "supply":
            return SUPPLY[k[1]]
        cand = spice_name(k[1], k[2])
        base, n = cand, 1
        while cand in used:
            cand = f"{base}_{n}"
            n += 1
        used.add(cand)
        name_of[k] = cand
        return cand

    lines, inst_names, n_dev, dangling = [], set(), 0, 0
    counts = {}
    for cell, inst, pins, line in mod["cells"]:
        if cell not in kit:
            raise NetlistError(f"line {line}: {cell} ({inst}) is not a cell of the kit library")
        order, devices, inputs = kit[cell]
        by_lower = {}
        for pin, conn in pins.items():
            if pin.lower() in by_lower:
                raise NetlistError(f"line {line}: {inst}: pin {pin} given twice")
            by_lower[pin.lower()] = (pin, conn)
        known = {q.lower() for q in order}
        for pin, _ in by_lower.values():
            if pin.lower() not in known or pin.lower() in SUPPLY:
                raise NetlistError(f"line {line}: {inst}: {cell} has no signal pin {pin}")
        nodes = []
        for q in order:
            ql = q.lower()
            if ql in SUPPLY:
                nodes.append(SUPPLY[ql])
                continue
            if ql not in by_lower and q in inputs:
                raise NetlistError(f"line {line}: {inst}: pin {q} of {cell} not connected")
            pin, conn = by_lower.get(ql, (q, []))
            if not conn and q in inputs:
                raise NetlistError(f"line {line}: {inst}: input pin {pin} of {cell} is left empty "
                                   f"(.{pin}()): a floating gate")
            if not conn:
                dangling += 1
                nodes.append(f"nc_{spice_name(inst, None)}_{ql}")
                continue
            conn = expand_whole(mod, conn)
            if len(conn) != 1:
                raise NetlistError(f"line {line}: {inst}.{pin} has {len(conn)} bits")
            nodes.append(net_name(nets.key(conn[0], line)))
        iname = "x" + re.sub(r"[^a-z0-9_]", "_", inst.lower())
        base, n = iname, 1
        while iname in inst_names:
            iname = f"{base}_{n}"
            n += 1
        inst_names.add(iname)
        lines.append(f"{iname} {' '.join(nodes)} {cell}")
        n_dev += devices
        counts[cell] = counts.get(cell, 0) + 1

    # Every port bit must reach a cell (an unconnected output would float in the macro).
    reached = set()
    for l in lines:
        reached.update(l.split()[1:-1])
    unused = [n for n in port_names if n not in reached]
    if unused:
        raise NetlistError("ports not connected to any cell: " + " ".join(unused))

    # Add each routed net's capacitance
    wires = []
    if caps is not None:
        wires = wire_caps(mod, nets, net_name, caps, reached)

    head = [f"* {top}: generated by scripts/v2spice.py from the netlist {source}".rstrip(),
            f"* cells of {kit_name or 'the kit'}, pins in the kit's order; do not edit, rebuild.",
            f"* {len(lines)} cells, {n_dev} transistors"
            + (f", {dangling} unconnected cell outputs" if dangling else "")
            + (f", {len(wires)} routed net capacitances" if caps is not None else "")]
    for cell in sorted(counts):
        head.append(f"*   {counts[cell]:3d} {cell}")
    sub = wrap(f".subckt {top} " + " ".join(port_names + ["vdd", "vss"]))
    if stat is not None:
        check_counts(counts, stat)
    return "\n".join(head + sub + lines + wires + [f".ends {top}", ""])


# ---- routed wire capacitance ------------------------------------------------------------------

def read_spef(text):
    """{net name, unescaped: total capacitance in farads} from the *D_NET lines of a SPEF file."""
    unit = re.search(r"^\*C_UNIT\s+([0-9.Ee+-]+)\s+(FF|PF|NF|UF|F)\s*$", text, re.M | re.I)
    if not unit:
        raise NetlistError("SPEF: no *C_UNIT line")
    scale = float(unit.group(1)) * {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "uf": 1e-6, "f": 1.0}[unit.group(2).lower()]
    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET)", text, re.M | re.S)
    if section:
        for line in section.group(1).splitlines():
            if not line.strip():
                continue
            m = re.fullmatch(r"(\*\d+)\s+(\S+)", line.strip())
            if not m:
                raise NetlistError(f"SPEF: cannot read name map line {line!r}")
            names[m.group(1)] = m.group(2)
    caps = {}
    for line in text.splitlines():
        if not line.startswith("*D_NET"):
            continue
        words = line.split()
        if len(words) != 3:
            raise NetlistError(f"SPEF: cannot read {line!r}")
        name = names.get(words[1], words[1])
        if words[1].startswith("*") and words[1] not in names:
            raise NetlistError(f"SPEF: {words[1]} is not in the name map")
        try:
            value = float(words[2]) * scale
        except ValueError:
            raise NetlistError(f"SPEF: cannot read the capacitance in {line!r}") from None
        if value < 0:
            raise NetlistError(f"SPEF: negative capacitance in {line!r}")
        name = name.replace("\\", "")
        if name in caps:
            raise NetlistError(f"SPEF: net {name} listed twice")
        caps[name] = value
    if not caps:
        raise NetlistError("SPEF: no *D_NET found")
    return caps


def wire_caps(mod, nets, net_name, caps, reached):
    """Capacitor lines, one per net of the SPEF file, named by the subcircuit's own nodes."""
    lines, seen = [], set()
    for name, value in sorted(caps.items()):
        m = re.fullmatch(r"(.+)\[(\d+)\]", name)
        if name in mod["decl"]:
            ref = ("net", name, None)
        elif m and m.group(1) in mod["decl"]:
            ref = ("net", m.group(1), int(m.group(2)))
        else:
            raise NetlistError(f"SPEF net {name} is not a net of the netlist")
        node = net_name(nets.key(ref, 0))
        if node in ("vdd", "vss"):
            raise NetlistError(f"SPEF net {name} is a supply of the subcircuit")
        if node in seen:
            raise NetlistError(f"SPEF nets {name} and another are one node {node}")
        seen.add(node)
        lines.append(f"cw_{node} {node} vss {value:.4e}")
    missing = sorted(n for n in reached - seen - {"vdd", "vss"} if not n.startswith("nc_"))
    if missing:
        raise NetlistError("nets without a capacitance in the SPEF file: " + " ".join(missing))
    return lines


# ---- Yosys's own count ---------------------------------------------------------------------------

STAT_TOTAL = re.compile(r"^\s*(\d+)\s+\S+\s+cells\s*$|^\s*Number of cells:\s*(\d+)\s*$")
STAT_CELL = re.compile(r"^\s*(\d+)\s+[-0-9.Ee+]+\s+([A-Za-z_][A-Za-z0-9_$]*)\s*$|^\s+([A-Za-z_][A-Za-z0-9_$]*)\s+(\d+)\s*$")


def read_stat(text, top):
    """(total, {cell: count}) of module top from Yosys's `stat` report (either layout of its table)."""
    lines = text.splitlines()
    start = [i for i, l in enumerate(lines) if l.strip() == f"=== {top} ==="]
    if len(start) != 1:
        raise NetlistError(f"Yosys stat: {len(start)} sections for module {top}, expected one")
    total, cells = None, {}
    for l in lines[start[0] + 1:]:
        if l.strip().startswith("===") or "Chip area" in l:
            break
        m = STAT_TOTAL.match(l)
        if m:
            if total is not None:
                raise NetlistError(f"Yosys stat: two cell totals for module {top}")
            total = int(m.group(1) or m.group(2))
            continue
        m = STAT_CELL.match(l)
        if m:
            name, n = (m.group(2), m.group(1)) if m.group(1) else (m.group(3), m.group(4))
            if name in ("wires", "ports", "memories", "processes"):
                continue
            if name in cells:
                raise NetlistError(f"Yosys stat: cell {name} listed twice")
            cells[name] = int(n)
    if total is None:
        raise NetlistError(f"Yosys stat: no cell total found for module {top}")
    if sum(cells.values()) != total:
        raise NetlistError(f"Yosys stat: the cells listed add up to {sum(cells.values())}, its total says {total}")
    return total, cells


def check_counts(counts, stat):
    """Fail unless the subcircuit holds what Yosys counted, cell for cell."""
    total, cells = stat
    if sum(counts.values()) != total or counts != cells:
        diff = sorted(c for c in set(counts) | set(cells) if counts.get(c, 0) != cells.get(c, 0))
        raise NetlistError(f"{sum(counts.values())} cells written, Yosys's stat counts {total}; they differ in "
                           + ", ".join(f"{c} ({counts.get(c, 0)} against {cells.get(c, 0)})" for c in diff))


def wrap(text, width=100):
    out, cur = [], ""
    for w in text.split():
        if cur and len(cur) + 1 + len(w) > width:
            out.append(cur)
            cur = "+ " + w
        else:
            cur = f"{cur} {w}" if cur else w
    out.append(cur)
    return out


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{what} not found: {path}")
    return path.read_text()


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", help="Yosys write_verilog output")
    ap.add_argument("--kit", required=True, help="the kit's standard-cell SPICE library")
    ap.add_argument("--top", required=True, help="module to convert")
    ap.add_argument("-o", "--output", required=True, help="SPICE file to write")
    ap.add_argument("--ports", help="expected subcircuit ports before vdd vss, space-separated")
    ap.add_argument("--spef", help="the flow's extracted parasitics: each net's total capacitance to vss")
    ap.add_argument("--stat", help="Yosys's stat report of the same netlist, whose cell count must match "
                                   "(default: synth_stat.txt beside the netlist; required)")
    args = ap.parse_args(argv)
    try:
        src = Path(args.netlist)
        if not src.is_file():
            raise NetlistError(f"netlist not found: {src}")
        kit = read_kit(args.kit)
        stat_path = Path(args.stat) if args.stat else src.parent / "synth_stat.txt"
        if not stat_path.is_file():
            raise NetlistError(f"Yosys stat report not found: {stat_path} (give --stat)")
        text = convert(src.read_text(), kit, args.top,
                       expect_ports=args.ports.split() if args.ports else None,
                       source=str(args.netlist), kit_name=Path(args.kit).name,
                       stat=read_stat(stat_path.read_text(), args.top),
                       caps=read_spef(read_text(args.spef, "SPEF file")) if args.spef else None)
    except NetlistError as e:
        print(f"v2spice: error: {e}", file=sys.stderr)
        return 1
    out = Path(args.output)
    tmp = out.with_suffix(out.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

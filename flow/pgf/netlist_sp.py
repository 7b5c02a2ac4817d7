#!/usr/bin/env python3
"""The routed napreg_pgf as the kit's cell transistors.

    python3 flow/pgf/netlist_sp.py NETLIST.v CELLS.spice OUT.sp [ROUTED.spef]

Reads the flat gate-level Verilog the flow routed (6_final.v) and the kit's
cell subcircuits (sg13g2_stdcell.spice), and writes

    .include CELLS.spice
    .subckt napreg_pgf vddd vss clk en pg_raw pg
    X<inst> <nets in the kit subcircuit's port order> <cell>
    XCW<n> <net> vss cparasitic c=<the net's SPEF capacitance>   (with a SPEF)
    .ends

Each cell's VDD is vddd and its VSS vss. Cells whose kit subcircuit holds no
device (fill) are dropped; any other cell the kit does not have, a pin the
kit's cell lacks, an unconnected input or an unreadable line stops the script
with an error (exit 1): a netlist that can't be read is never written.
"""
import re
import sys

PORTS = ["vddd", "vss", "clk", "en", "pg_raw", "pg"]
SUPPLY = {"VDD": "vddd", "VSS": "vss"}
# output pins of the kit's cells: an unconnected one gets a node of its own
OUTPUTS = {"X", "Y", "Q", "Q_N", "Z", "GCLK", "L_HI", "L_LO"}


class NetlistError(Exception):
    pass


def read_cells(text):
    """{cell: (ports, has_devices)} from the kit's SPICE text."""
    cells = {}
    name = None
    for raw in text.splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".subckt"):
            f = line.split()
            if len(f) < 2:
                raise NetlistError(f"kit SPICE: bad line: {raw!r}")
            name = f[1]
            cells[name] = [[p for p in f[2:] if "=" not in p], False]
        elif low.startswith(".ends"):
            name = None
        elif name and line and line[0].upper() in "XMDRCQ":
            cells[name][1] = True
    if not cells:
        raise NetlistError("kit SPICE: no subcircuit found")
    return {k: (v[0], v[1]) for k, v in cells.items()}


def _ident(tok):
    tok = tok.strip()
    if tok.startswith("\\"):
        tok = tok[1:]
    return tok.strip()


def read_verilog(text, top):
    """(ports, [(cell, inst, {pin: net or None})]) of module top."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    m = re.search(r"\bmodule\s+" + re.escape(top) + r"\s*\((.*?)\)\s*;(.*?)\bendmodule\b",
                  text, flags=re.S)
    if not m:
        raise NetlistError(f"Verilog: module {top} not found (or no endmodule)")
    ports = [_ident(p) for p in m.group(1).split(",") if p.strip()]
    body = m.group(2)
    insts = []
    # statements end with ';' outside escaped names (escaped names end at a space)
    for stmt in re.split(r";\s*(?=\n|$)", body):
        s = " ".join(stmt.split())
        if not s:
            continue
        head = s.split()[0]
        if head in ("input", "output", "inout", "wire", "supply0", "supply1"):
            continue
        if head == "assign":
            raise NetlistError(f"Verilog: assign not supported: {s}")
        im = re.match(r"^(\S+)\s+(\\\S+|\S+)\s*\((.*)\)$", s)
        if not im:
            raise NetlistError(f"Verilog: can't read statement: {s[:80]}")
        cell, inst, conns = im.group(1), _ident(im.group(2)), im.group(3)
        pins = {}
        for pm in re.finditer(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)", conns):
            net = pm.group(2).strip()
            pins[pm.group(1)] = _ident(net) if net else None
        if conns.count("(") != len(pins) or conns.count(")") != len(pins):
            raise NetlistError(f"Verilog: can't read the pins of {inst}: {conns[:80]}")
        insts.append((cell, inst, pins))
    if not insts:
        raise NetlistError(f"Verilog: module {top} has no cell")
    return ports, insts


def node(net):
    """A SPICE node name for a Verilog net (brackets and $ become _)."""
    if net in ("1'b0", "1'h0"):
        return "vss"
    if net in ("1'b1", "1'h1"):
        return "vddd"
    if "'" in net:
        raise NetlistError(f"Verilog: constant {net} not supported")
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def spef_caps(text):
    """{node: total capacitance in F} of each *D_NET of a SPEF (its wire and
    pin loads, as the flow extracted them from the routed layout)."""
    unit = re.search(r"^\*C_UNIT\s+([0-9.eE+-]+)\s+(PF|FF|NF)\s*$", text, re.M)
    if not unit:
        raise NetlistError("SPEF: no *C_UNIT line")
    scale = float(unit.group(1)) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}[unit.group(2)]
    names = {}
    m = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET)", text, re.M | re.S)
    if m:
        for line in m.group(1).split("\n"):
            f = line.split()
            if len(f) == 2 and f[0].startswith("*"):
                names[f[0]] = f[1].replace("\\", "")
    caps = {}
    for key, c in re.findall(r"^\*D_NET\s+(\S+)\s+([0-9.eE+-]+)", text, re.M):
        caps[node(names.get(key, key))] = float(c) * scale
    if not caps:
        raise NetlistError("SPEF: no *D_NET")
    return caps


def convert(vtext, ctext, top="napreg_pgf", include=None, caps=None):
    cells = read_cells(ctext)
    ports, insts = read_verilog(vtext, top)
    if sorted(ports) != sorted(PORTS[2:]):
        raise NetlistError(f"Verilog: ports {ports}, expected {PORTS[2:]}")
    lines = []
    dropped = {}
    names = {}
    for cell, inst, pins in insts:
        if cell not in cells:
            raise NetlistError(f"cell {cell} ({inst}) is not in the kit's SPICE")
        cports, devices = cells[cell]
        if not devices:
            dropped[cell] = dropped.get(cell, 0) + 1
            continue
        for p in pins:
            if p not in cports:
                raise NetlistError(f"{inst}: pin {p} is not a port of {cell}")
        xname = "X" + node(inst)
        if xname in names:
            raise NetlistError(f"two instances map to {xname}: {names[xname]}, {inst}")
        names[xname] = inst
        nodes = []
        for p in cports:
            if p in SUPPLY:
                nodes.append(SUPPLY[p])
            elif pins.get(p):
                nodes.append(node(pins[p]))
            elif p in OUTPUTS:
                nodes.append(f"nc_{node(inst)}_{p}")
            else:
                raise NetlistError(f"{inst} ({cell}): input {p} unconnected")
        lines.append(f"{xname} {' '.join(nodes)} {cell}")
    head = [f"* {top}: the routed netlist as the kit's cells (flow/pgf/netlist_sp.py)",
            f"* {len(lines)} cells" + (", dropped without devices: " +
                                       ", ".join(f"{n} {c}" for c, n in sorted(dropped.items()))
                                       if dropped else "")]
    if include:
        head.append(f'.include "{include}"')
    wires = []
    if caps:
        # each routed net's extracted capacitance to VSS (kit wire-load
        # element), for the nets of this netlist; supplies carry none
        used = {n for ln in lines for n in ln.split()[1:-1]}
        for i, (n, c) in enumerate(sorted(caps.items())):
            if n in used and n not in SUPPLY.values() and c > 0:
                wires.append(f"XCW{i} {n} vss cparasitic c={c * 1e15:.3f}f")
        head.append(f"* {len(wires)} nets with their routed capacitance from the flow's SPEF")
    return "\n".join(head + [f".subckt {top} {' '.join(PORTS)}"] + lines + wires + [".ends", ""])


def main(argv):
    if len(argv) not in (4, 5):
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    vfile, cfile, out = argv[1:4]
    try:
        with open(vfile) as f:
            vtext = f.read()
        with open(cfile) as f:
            ctext = f.read()
        caps = None
        if len(argv) == 5:
            with open(argv[4]) as f:
                caps = spef_caps(f.read())
        text = convert(vtext, ctext, include=cfile, caps=caps)
    except (OSError, NetlistError) as e:
        print(f"ERROR: netlist_sp: {e}", file=sys.stderr)
        return 1
    with open(out, "w") as f:
        f.write(text)
    print(f"netlist_sp: {out}: {text.splitlines()[1][2:]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

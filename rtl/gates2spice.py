#!/usr/bin/env python3
"""The controller as the kit's cells, for ngspice.

usage: gates2spice.py NETLIST.json KIT_CELLS.spice OUT.spice
"""
import json
import re
import sys

TOP = "ullint_ctrl"
SUBCKT = "ullint_ctrl_gates"
# the subcircuit's ports, in the order of spice/ctrl_cosim.spice; trim[i] is the port t<i>
PORTS = ["clk", "rst_n", "cal_en", "clr", "cmp", "p1", "p1_in", "p2", "p2_cm", "rst_int", "hold",
         "samp", "bp_en", "bn_en", "strobe", "t5", "t4", "t3", "t2", "t1", "t0", "done",
         "vout_valid", "vdd", "vss"]
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


class NetlistError(Exception):
    pass


def kit_cells(path):
    """Each kit cell's pin order and its definition's text, from the kit's SPICE file."""
    pins, text = {}, {}
    name, body = None, []
    with open(path) as f:
        for line in f.read().splitlines():
            low = line.strip().lower()
            if low.startswith(".subckt"):
                name, body = line.split()[1], [line]
            elif name is not None:
                body.append(line)
                if low.startswith(".ends"):
                    text[name] = "\n".join(body)
                    name = None
    for cell, t in text.items():
        header = []                   # the .subckt line and its + continuation lines
        for line in t.splitlines():
            if header and not line.startswith("+"):
                break
            header.append(line.lstrip("+"))
        pins[cell] = " ".join(header).split()[2:]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins, text


def net_names(mod):
    """A SPICE node name for each bit of the mapped netlist."""
    names = {}
    for port, p in mod["ports"].items():
        for i, b in enumerate(p["bits"]):
            if isinstance(b, str):
                raise NetlistError(f"port {port} bit {i} is tied to constant {b}")
            node = f"t{i}" if port == "trim" else (port if len(p["bits"]) == 1 else f"{port}_{i}")
            if node not in PORTS:
                raise NetlistError(f"port {port} of {TOP} is not a port of {SUBCKT}")
            if b in names:
                raise NetlistError(f"ports {names[b]} and {node} share one net: buffer one")
            names[b] = node
    used = set(names.values())
    for net, n in sorted(mod["netnames"].items(), key=lambda kv: (kv[1].get("hide_name", 0), kv[0])):
        for i, b in enumerate(n["bits"]):
            if isinstance(b, str) or b in names:
                continue
            base = re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_") if not n.get("hide_name") else ""
            node = (f"{base}_{i}" if len(n["bits"]) > 1 else base) if base else f"n{b}"
            while node in used or node.lower() in ("0", "gnd"):
                node += "_"
            names[b] = node
            used.add(node)
    return names


def convert(json_path, cells_path, out_path):
    with open(json_path) as f:
        design = json.load(f)
    if TOP not in design.get("modules", {}):
        raise NetlistError(f"{json_path} holds no module {TOP}")
    mod = design["modules"][TOP]
    have = set()
    for port, p in mod["ports"].items():
        have |= {f"t{i}" for i in range(len(p["bits"]))} if port == "trim" else {port}
    missing = set(PORTS) - {"vdd", "vss"} - have
    if missing:
        raise NetlistError(f"{TOP} lacks ports {sorted(missing)}")
    # read the kit's cells and name the nets
    pins, text = kit_cells(cells_path)
    names = net_names(mod)

    # write one X line per cell, pins in the kit's order
    lines, used_cells, dangling = [], [], 0
    for inst, c in sorted(mod["cells"].items()):
        ctype = c["type"]
        if ctype not in pins:
            raise NetlistError(f"cell {inst} is {ctype}, which the kit's SPICE file lacks")
        conns, dirs = c["connections"], c.get("port_directions", {})
        nodes = []
        for pin in pins[ctype]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            bits = conns.get(pin)
            if not bits:
                if dirs.get(pin, "output") != "output":
                    raise NetlistError(f"input {pin} of {inst} ({ctype}) is unconnected")
                dangling += 1
                nodes.append(f"nc{dangling}")
                continue
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {inst} has {len(bits)} bits")
            if isinstance(bits[0], str):
                raise NetlistError(f"pin {pin} of {inst} is tied to constant {bits[0]}: run hilomap")
            nodes.append(names[bits[0]])
        # Yosys's own cell names ($abc$..., $auto$...) become g<n>; named instances keep theirs
        label = f"g{len(lines)}" if inst.startswith("$") else re.sub(r"[^A-Za-z0-9_]", "_", inst)
        lines.append(f"X{label} {' '.join(nodes)} {ctype}")
        if ctype not in used_cells:
            used_cells.append(ctype)

    # every subcircuit port must reach a cell pin
    reached = set()
    for ln in lines:
        reached.update(ln.split()[1:-1])
    for p in PORTS:
        if p not in reached:
            raise NetlistError(f"port {p} reaches no cell")

    # write the subcircuit, then the kit cells it uses
    with open(out_path, "w") as f:
        f.write(f"* {SUBCKT}: the controller ullint_ctrl as sky130_fd_sc_hd cells.\n")
        f.write(f"* Generated by rtl/gates2spice.py from {json_path}; do not edit.\n")
        f.write(f"* {len(lines)} cells; kit pin order from {cells_path}.\n")
        f.write(f".subckt {SUBCKT} {' '.join(PORTS)}\n")
        f.write("\n".join(lines) + "\n")
        f.write(f".ends {SUBCKT}\n\n")
        f.write(f"* kit cells used above, copied unchanged from {cells_path}\n")
        for cell in sorted(used_cells):
            f.write(text[cell].rstrip() + "\n\n")
    return len(lines)


def main(argv):
    if len(argv) != 4:
        sys.stderr.write(__doc__)
        return 2
    try:
        n = convert(argv[1], argv[2], argv[3])
    except (OSError, ValueError, KeyError, NetlistError) as err:
        sys.stderr.write(f"gates2spice: {err}\n")
        return 1
    print(f"gates2spice: {n} cells -> {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

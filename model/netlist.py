"""The loop's capacitors and their wiring, read from the top-level SPICE netlist and its estimated loads."""

import re

MIM = "sky130_fd_pr__cap_mim_m3_1"
SWITCHES = ("tgate_in", "tgate_mid", "tgate_n", "tgate_ns")


class NetlistError(Exception):
    pass


def subcircuits(text):
    """Instance lines of each subcircuit, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    cells, name = {}, None
    for line in joined:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1]
            cells[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name].append(fields)
    return cells


def capacitors(cells, cell):
    """name -> (nodes, width, length) for MIM capacitors, or (nodes, farads) for plain ones."""
    found = {}
    for fields in cells[cell]:
        name = fields[0].lower()
        if name.startswith("x") and MIM in fields:
            size = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", " ".join(fields).lower()))
            if size.get("mf", "1") != "1" or "m" in size:
                raise NetlistError(f"{cell}.{name}: multiplied capacitor")
            found[name] = (tuple(fields[1:3]), float(size["w"]), float(size["l"]))
        elif name.startswith("c"):
            found[name] = (tuple(fields[1:3]), spice_number(fields[3]))
    return found


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)[a-zA-Z]*", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def switched_to(cells, cell, node):
    """Nets that a node reaches through one switch."""
    reached = set()
    for fields in cells[cell]:
        if fields[-1] in SWITCHES and node in fields[1:3]:
            reached.add(fields[2] if fields[1] == node else fields[1])
    return reached


def branch_sign(cells, cell, capacitor, source_nets, ground_nets):
    """+1 where a capacitor carries its p-side source into its own side's virtual ground, -1 where crossed."""
    nodes = capacitors(cells, cell)[capacitor][0]
    source = ground = None
    for node in nodes:
        reached = switched_to(cells, cell, node)
        source = source or next((net for net in source_nets if net in reached), None)
        ground = ground or next((net for net in ground_nets if net in reached), None)
    if source is None or ground is None:
        raise NetlistError(f"{cell}.{capacitor}: no switch to {source_nets} and to {ground_nets}")
    return 1 if source[-1] == ground[-1] else -1


def loads(text):
    """Farads of estimated load on each port of the loop filter's load subcircuit."""
    cells = subcircuits(text)
    if "loop_filter_loads" not in cells:
        raise NetlistError("no subcircuit loop_filter_loads")
    found = {}
    for fields in cells["loop_filter_loads"]:
        if fields[0].lower().startswith("c"):
            found[fields[1]] = found.get(fields[1], 0.0) + spice_number(fields[3])
    return found


def loop_capacitors(text, loads_text):
    """The loop's capacitor instances by role, their parasitics, and the wiring signs of integrator 1."""
    cells = subcircuits(text)
    for cell in ("integrator1", "integrator2", "summer"):
        if cell not in cells:
            raise NetlistError(f"no subcircuit {cell}")
    tables = {cell: capacitors(cells, cell) for cell in ("integrator1", "integrator2", "summer")}
    roles = {
        "cs1": ("integrator1", "xcs1p"), "ci1": ("integrator1", "xci1p"), "cg": ("integrator1", "xcgp"),
        "cs2": ("integrator2", "xcs2p"), "ci2": ("integrator2", "xci2p"),
        "cx": ("summer", "xcxp"), "c1": ("summer", "xc1p"), "c2": ("summer", "xc2p"),
    }
    mim = {}
    for role, (cell, name) in roles.items():
        if name not in tables[cell] or len(tables[cell][name]) != 3:
            raise NetlistError(f"{cell}: no MIM capacitor {name}")
        mim[role] = tables[cell][name][1:]

    # estimated loads on the nets that each role's equations use
    load = loads(loads_text)

    def plain(*nets):
        missing = [net for net in nets if net not in load]
        if missing:
            raise NetlistError(f"loop_filter_loads: no load on {', '.join(missing)}")
        return sum(load[net] for net in nets)

    parasitic = {
        "vg1": plain("vg1p", "t1p"),
        "i1": plain("i1p", "s2p"),
        "vg2": plain("vg2p"),
        "i2": plain("i2p"),
        "sum": plain("sump"),
    }
    signs = {
        "input": branch_sign(cells, "integrator1", "xcs1p", ("xp", "xn"), ("vg1p", "vg1n")),
        "resonator": branch_sign(cells, "integrator1", "xcgp", ("i2p", "i2n"), ("vg1p", "vg1n")),
    }
    return mim, parasitic, signs

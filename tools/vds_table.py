"""Types out the headroom table of a Vds deck from a cell's netlist.

The deck keeps its hand-written part up to the marker line, and every
line after it is rewritten here: |vds| - |vdsat| in mV for each transistor
of the cell except the switches (names starting with s_), and the worst.
"""

import argparse
import re

MARKER = "* margins of the amplifier devices, switches left out"
DEVICE = re.compile(r"^x(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__([np]fet\w*)\s", re.I)


def devices(netlist):
    """(name, model) of every transistor in the order of the netlist, switches left out."""
    found = []
    with open(netlist) as handle:
        for line in handle:
            match = DEVICE.match(line)
            if match and not match.group(1).lower().startswith("s_"):
                found.append((match.group(1).lower(), match.group(2)))
    if not found:
        raise SystemExit(f"vds_table: no transistors in {netlist}")
    return found


def table(instance, netlist):
    lines = [MARKER]
    names = []
    for name, model in devices(netlist):
        device = f"@m.{instance}.x{name}.msky130_fd_pr__{model}"
        lines.append(f"let {name}_margin_mv = 1000*(abs({device}[vds]) - abs({device}[vdsat]))")
        names.append(f"{name}_margin_mv")
    lines.append(f"let worst_margin_mv = {names[0]}")
    for name in names[1:]:
        lines += [f"if {name} < worst_margin_mv", f"  let worst_margin_mv = {name}", "end"]
    for start in range(0, len(names), 8):
        lines.append("print " + " ".join(names[start:start + 8]))
    lines += ["print worst_margin_mv", ".endc", ".end"]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("netlist")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--check", action="store_true", help="fail if the deck is not up to date")
    args = parser.parse_args()

    with open(args.deck) as handle:
        old = handle.read().splitlines()
    if MARKER not in old:
        raise SystemExit(f"vds_table: {args.deck} has no marker line")
    head = old[:old.index(MARKER)]
    new = head + table(args.instance, args.netlist)
    if args.check:
        if new != old:
            raise SystemExit(f"vds_table: {args.deck} differs from what {args.netlist} gives")
        return
    with open(args.deck, "w") as handle:
        handle.write("\n".join(new) + "\n")


if __name__ == "__main__":
    main()

# Magic writes every finger as a device of its own, which doubles the whole-circuit run time.
# Fingers that share model, size, gate, body and channel nets become one device of that many
# fingers, as the schematic writes it (total width and junction geometry, nf set), because the
# kit's models take their narrow-width shift and mismatch from the total width. Dummies with one
# net on all four terminals are dropped, and capacitors are kept as written. Magic numbers its
# resistors, so a resistor whose model and nets match one of the schematic's takes that one's
# name, which benches alter.

import re
import sys
from collections import OrderedDict


def parse(line):
    fields = line.split()
    nets = [f.lower() for f in fields[1:5]]
    model = fields[5]
    params = OrderedDict()
    for field in fields[6:]:
        key, value = field.split("=", 1)
        params[key.lower()] = float(value)
    return nets, model, params


def resistor_names(text):
    names = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "rR":
            names[(fields[3], frozenset(f.lower() for f in fields[1:3]))] = fields[0]
    return names


def merge(text, names=None):
    out = []
    groups = OrderedDict()
    for line in text.splitlines():
        fields = line.split()
        if names and len(fields) >= 4 and fields[0][0] in "rR":
            key = (fields[3], frozenset(f.lower() for f in fields[1:3]))
            if key in names:
                line = " ".join([names[key]] + fields[1:])
        if not re.match(r"[xXmM]\S*\s", line) or "fet" not in line:
            out.append(("line", line))
            continue
        (drain, gate, source, body), model, params = parse(line)
        if drain == gate == source == body:
            continue
        flipped = source < drain
        if flipped:
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", 0.0), params.get("ad", 0.0)
            params["pd"], params["ps"] = params.get("ps", 0.0), params.get("pd", 0.0)
        key = (model, drain, gate, source, body, params["w"], params["l"])
        if key not in groups:
            groups[key] = []
            out.append(("device", key))
        groups[key].append(params)

    lines = []
    count = 0
    for kind, item in out:
        if kind == "line":
            lines.append(item)
            continue
        model, drain, gate, source, body, width, length = item
        fingers = groups[item]
        total = {k: sum(f.get(k, 0.0) for f in fingers) for k in ("ad", "pd", "as", "ps")}
        lines.append(
            f"X{count} {drain} {gate} {source} {body} {model} "
            f"ad={total['ad']:.6g} pd={total['pd']:.6g} as={total['as']:.6g} ps={total['ps']:.6g} "
            f"w={width * len(fingers):.6g} l={length:.6g} nf={len(fingers)}"
        )
        count += 1
    return "\n".join(lines) + "\n"


def main():
    source, target = sys.argv[1:3]
    names = resistor_names(open(sys.argv[3]).read()) if len(sys.argv) > 3 else None
    text = open(source).read()
    with open(target, "w") as handle:
        handle.write(merge(text, names))


if __name__ == "__main__":
    sys.exit(main())

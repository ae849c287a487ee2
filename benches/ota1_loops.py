"""Phase margins of every OTA1 loop, broken in turn, in the integrating and hold phases.

Run by signoff as a command bench. Each loop is opened at the gates that it drives by
moving them onto a new net of a copy of the ota1 subcircuit, and the return ratio is
read there by Tian's method, as in benches/ota1_ac.sp. The gates are found by their
nets, so the same code opens the schematic and the extracted netlist.
"""

import os
import re
import sys

from model import blocks

# loop: [(net, channel nets)] per side of a differential break; the gates on that net whose
# drain or source is one of the channel nets are moved, so the break holds for the schematic
# and for the extracted netlist, whose devices have other names and are split into fingers
LOOPS = {
    "boost_n": [("gate_n_p", ["fold_p"]), ("gate_n_n", ["fold_n"])],
    "boost_p": [("gate_p_p", ["top_p"]), ("gate_p_n", ["top_n"])],
    "aux_cmfb_n": [("n_aux_cm", ["n_aux_top_p", "n_aux_top_n"])],
    "aux_cmfb_p": [("p_aux_cm", ["p_aux_bottom_p", "p_aux_bottom_n"])],
    "cmfb": [("cmfb", ["fold_p", "fold_n"])],
}
AUX = ["boost_n", "boost_p", "aux_cmfb_n", "aux_cmfb_p"]
INSTANCE = "xdut inp inn outp outn vcm vbn vbnc vbp vbpc phi1 phi1_n phi2 phi2_n vss vdd vss ota1"

NETWORKS = {
    "integrating": """cs1p vgn vcmi 0.5p
cs1n vgp vcmi 0.5p
ci1p outp vgn 1p
ci1n outn vgp 1p
clp outp vss 0.5p
cln outn vss 0.5p
cvgp vgp vss 5f
cvgn vgn vss 5f
""",
    # Cs1 and Cg are off the virtual ground, Cs2 is off, and C1 is the only load
    "hold": """ci1p outp vgn 1p
ci1n outn vgp 1p
clp outp vss 30f
cln outn vss 30f
cvgp vgp vss 5f
cvgn vgn vss 5f
""",
}

DC_POINT = """op
let shift = v(vcm) - v(vcmi) - v(offset)
set shift = $&shift
alter vshp dc = $shift
alter vshn dc = $shift
set target = $&v(vcm)
let low = v(vbn) - 0.1
let high = v(vbn) + 0.1
set low = $&low
set high = $&high
repeat 24
  let middle = ($low + $high)/2
  set middle = $&middle
  alter vaid dc = $middle
  op
  if (v(outp) + v(outn))/2 > $target
    set low = $middle
  else
    set high = $middle
  end
end
"""


def open_cell(netlist):
    """Copy of the ota1 subcircuit with every break net split into a pair of ports."""
    lines = netlist.splitlines()
    start = next(i for i, line in enumerate(lines) if re.match(r"\.subckt ota1\s", line, re.I))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    ports = []
    for sides in LOOPS.values():
        for net, _ in sides:
            ports += [net, f"{net}_open"]
    body = [lines[start].replace(" ota1 ", " ota1_open ", 1) + " " + " ".join(ports)]
    moved = {net: 0 for net in ports[::2]}
    for line in lines[start + 1:end]:
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xXmM" and any("fet" in f.lower() for f in fields[5:7]):
            drain, gate, source = (f.lower() for f in fields[1:4])
            for sides in LOOPS.values():
                for net, channel in sides:
                    if gate == net and (drain in channel or source in channel):
                        fields[2] = f"{net}_open"
                        moved[net] += 1
            line = " ".join(fields)
        body.append(line)
    missing = [net for net, count in moved.items() if count == 0]
    if missing:
        raise SystemExit(f"no gate found to move for the breaks at {missing}")
    body.append(".ends ota1_open")
    return "\n".join(body) + "\n", ports


def tian(name, sides, taps):
    """Control lines for one loop: voltage then current injection, differential when two-sided."""
    sources = [f"vbreak_{taps[net]}" for net, _ in sides]
    currents = [f"ibreak_{taps[net]}" for net, _ in sides]
    nodes_a = [f"tap_{taps[net]}_a" for net, _ in sides]
    nodes_b = [f"tap_{taps[net]}_b" for net, _ in sides]
    if len(sides) == 2:
        va = f"(v({nodes_a[0]}) - v({nodes_a[1]}))"
        vb = f"(v({nodes_b[0]}) - v({nodes_b[1]}))"
        current = f"(i({sources[0]}) - i({sources[1]}))/2"
    else:
        va, vb, current = f"v({nodes_a[0]})", f"v({nodes_b[0]})", f"i({sources[0]})"
    return f"""
{chr(10).join(f"alter {s} acmag = 1" for s in sources)}
ac dec 20 1 10g
let tv = -{va}/{vb}
set first = $curplot
{chr(10).join(f"alter {s} acmag = 0" for s in sources)}
{chr(10).join(f"alter {c} acmag = 1" for c in currents)}
ac dec 20 1 10g
let id = {current}
let ti = -(1 + id)/id
let loop = ({{$first}}.tv*ti - 1)/({{$first}}.tv + ti + 2)
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)
meas ac {name}_crossover when loop_mag=1 fall=1
meas ac {name}_phase find loop_phase at={name}_crossover
let {name}_pm = 180 + {name}_phase
print {name}_pm
{chr(10).join(f"alter {c} acmag = 0" for c in currents)}
"""


def deck(phase, header, cells, fixture, taps, vdd):
    lines = [f"ota1 loops in the {phase} phase", f".include {header}", cells]
    if INSTANCE not in fixture:
        raise blocks.SimulationError(f"the fixture has no line '{INSTANCE}' to open")
    fixture = fixture.replace("xdut.cmfb", f"tap_{taps['cmfb']}_a")
    pins = " ".join(f"tap_{taps[n]}_a tap_{taps[n]}_b" for sides in LOOPS.values() for n, _ in sides)
    lines.append(fixture.replace(INSTANCE, INSTANCE[:-len(" ota1")] + f" {pins} ota1_open"))
    for sides in LOOPS.values():
        for net, _ in sides:
            tap = taps[net]
            lines.append(f"vbreak_{tap} tap_{tap}_b tap_{tap}_a dc 0 ac 0"
                         + (" 180" if net.endswith("_n") and len(sides) == 2 else ""))
            lines.append(f"ibreak_{tap} 0 tap_{tap}_a dc 0 ac 0"
                         + (" 180" if net.endswith("_n") and len(sides) == 2 else ""))
    lines.append(NETWORKS[phase])
    lines.append(".control")
    if phase == "hold":
        lines.append(f"alter vphi1 dc = {vdd}\nalter vphi1n dc = 0\nalter vphi2 dc = 0\nalter vphi2n dc = {vdd}")
    lines.append(DC_POINT)
    loops = dict(LOOPS)
    if phase == "hold":
        loops["main"] = [("inputs", [])]
    for name, sides in loops.items():
        if name == "main":
            lines.append(tian_main())
        else:
            lines.append(tian(name, sides, taps))
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def tian_main():
    return """
alter vtp acmag = 1
alter vtn acmag = 1
ac dec 20 1 10g
let tv = -(v(vgp) - v(vgn))/(v(inp) - v(inn))
set first = $curplot
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
ac dec 20 1 10g
let id = (i(vtp) - i(vtn))/2
let ti = -(1 + id)/id
let loop = ({$first}.tv*ti - 1)/({$first}.tv + ti + 2)
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)
meas ac main_crossover when loop_mag=1 fall=1
meas ac main_phase find loop_phase at=main_crossover
let main_pm = 180 + main_phase
print main_pm
alter itp acmag = 0
alter itn acmag = 0
"""


def main():
    workdir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    vdd = os.environ["SIGNOFF_VDD"]
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    cell_text, ports = open_cell(netlist)
    others = re.sub(r"^\.subckt ota1\s.*?^\.ends.*?$", "", netlist, flags=re.S | re.M | re.I)
    cells = others + "\n" + cell_text
    taps = {net: f"t{index}" for index, net in enumerate(ports[::2])}
    fixture = open("benches/ota1_fixture.sp").read()

    results = {}
    for phase in ("integrating", "hold"):
        path = os.path.join(workdir, f"ota1_loops_{phase}.sp")
        with open(path, "w") as handle:
            handle.write(deck(phase, header, cells, fixture, taps, vdd))
        figures = blocks.run(path, workdir)
        names = list(LOOPS) + (["main"] if phase == "hold" else [])
        for name in names:
            if f"{name}_pm" not in figures:
                raise SystemExit(f"{phase}: no phase margin for the {name} loop")
            results[(phase, name)] = figures[f"{name}_pm"]
            print(f"{phase}_{name}_pm_deg = {figures[f'{name}_pm']:.3f}")
            print(f"{phase}_{name}_crossover_mhz = {figures[f'{name}_crossover'] / 1e6:.3f}")

    print(f"aux_phase_margin_deg = {min(results[('integrating', n)] for n in AUX):.3f}")
    print(f"cmfb_phase_margin_deg = {results[('integrating', 'cmfb')]:.3f}")
    print(f"hold_phase_margin_deg = {min(v for (p, _), v in results.items() if p == 'hold'):.3f}")


if __name__ == "__main__":
    sys.exit(main())

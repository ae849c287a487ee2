"""Block figures at one corner, simulated through the corner's header and the listed cells.

Runs inside a signoff command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR are set.
Each deck of benches/ runs as written, with its includes made absolute.
"""

import os
import re
import subprocess
import threading

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
ERROR = re.compile(r"^\s*error\b|\berror:", re.I)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class SimulationError(Exception):
    pass


def environment():
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run through signoff") from None


def absolute(deck):
    deck = re.sub(r"^\.include benches/", f".include {ROOT}/benches/", deck, flags=re.M)
    return re.sub(r"^\.include \.\./circuits/", f".include {ROOT}/circuits/", deck, flags=re.M)


def simulate(name, body):
    """Run one deck (its title line first) and return the figures that it prints."""
    header, netlist, folder = environment()
    title, _, rest = body.partition("\n")
    lines = [f"{name}: {title}", f".include {header}", f".include {netlist}"]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n" + absolute(rest))
    return run(path, folder)


def run(path, folder):
    """Run a written deck in folder, one thread, and return the figures that it prints."""
    # written aside and renamed, so that an ngspice started by another thread of the same bench
    # never reads a half-written file
    spiceinit = os.path.join(folder, ".spiceinit")
    partial = f"{spiceinit}.{threading.get_ident()}"
    with open(partial, "w") as handle:
        handle.write(SPICEINIT)
    os.replace(partial, spiceinit)
    log = path[:-3] + ".log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = open(log).read()
    errors = [line for line in text.splitlines() if ERROR.search(line)]
    if result.returncode or errors:
        raise SimulationError(f"{log}: ngspice failed: {errors[:3] or result.returncode}")
    return {key: float(value) for key, value in FIGURE.findall(text)}


def bench(deck, name=None, replace=None):
    text = open(os.path.join(ROOT, "benches", deck)).read()
    for old, new in (replace or {}).items():
        if old not in text:
            raise SimulationError(f"{deck}: no '{old}' to replace")
        text = text.replace(old, new)
    return simulate(name or deck[:-3], text)


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{source} printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def capacitances(sizes):
    """Farads of each MIM size (width, length in um) at this corner, from a 1 MHz admittance."""
    lines = ["mim capacitors at 1 MHz"]
    for index, (width, length) in enumerate(sizes):
        lines.append(f"vcap{index} top{index} 0 dc 0 ac 1")
        lines.append(f"xcap{index} top{index} 0 sky130_fd_pr__cap_mim_m3_1 W={width} L={length} MF=1")
    lines += [".control", "ac lin 1 1meg 1meg"]
    for index in range(len(sizes)):
        lines.append(f"let cap{index} = abs(imag(i(vcap{index})))/(2*pi*1e6)")
        lines.append(f"print cap{index}")
    lines += [".endc", ".end", ""]
    figures = simulate("capacitors", "\n".join(lines))
    return {size: figures[f"cap{index}"] for index, size in enumerate(sizes)}


def ota1():
    gain = require(bench("ota1_ac.sp"), ["dc_gain_db", "crossover_mhz", "feedback_factor"], "ota1_ac")
    noise = require(bench("ota1_noise.sp"), ["inband_noise_uv", "density_1k_nv", "white_density_nv"], "ota1_noise")
    step = require(bench("ota1_step.sp"), ["slew_v_us"], "ota1_step")
    return {**gain, **noise, **step}


def ota2():
    figures = bench("ota2_ac.sp")
    gain = require(figures, ["dc_gain_db", "main_crossover"], "ota2_ac")
    step = bench("ota2_step.sp")
    return {"dc_gain_db": gain["dc_gain_db"], "crossover_mhz": gain["main_crossover"] / 1e6,
            **require(step, ["slew_v_us"], "ota2_step")}


def comparator():
    figures = require(bench("comparator.sp"), ["offset_mv", "network_gain", "wrong_decisions", "overdrive_mv"],
                      "comparator")
    figures.update(require(bench("comparator_noise.sp"), ["noise_uv"], "comparator_noise"))
    return figures

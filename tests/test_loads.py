import os
import re
import unittest

from model import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = ("modulator.sp", "modulator_5us.sp", "int1_step.sp")
CELLS = ("ota1", "ota2", "comparator", "bias", "clkgen", "tgate_in", "tgate_mid", "tgate_n", "tgate_ns")

# farads on each net that the loop's settling and the model's equations depend on
EXPECTED = {
    "vg1p": 5e-15, "vg1n": 5e-15, "vg2p": 3e-15, "vg2n": 3e-15,
    "i1p": 22e-15, "i1n": 22e-15, "i2p": 22e-15, "i2n": 22e-15,
    "sump": 3e-15, "sumn": 3e-15,
}


def read_deck(name):
    """A bench deck with every include of the project read in."""
    lines = []
    for line in read("benches", name).splitlines(keepends=True):
        match = re.match(r"\.include\s+(\S+)", line)
        if match and match.group(1).startswith("benches/"):
            lines += read_deck(match.group(1)[len("benches/"):])
        elif match and match.group(1).startswith("../circuits/"):
            lines += read(match.group(1)[3:]).splitlines(keepends=True)
        else:
            lines.append(line)
    return lines


def top_instances(lines):
    """Element lines outside every subcircuit and control block, continuation lines joined."""
    joined, depth, control = [], 0, False
    for line in lines:
        line = line.rstrip()
        if line.startswith("+") and joined:
            if depth == 0 and not control:
                joined[-1] += " " + line[1:].strip()
            continue
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif depth == 0 and not control and word and word[0] not in "*.":
            joined.append(line.strip())
    return [line.split() for line in joined]


def resolve(path, instances, cells, ports):
    """True where a hierarchical net name names a net of its own inside the cell that it walks to."""
    parts = path.split(".")
    if len(parts) == 1:
        return any(path in fields[1:-1] for fields in instances)
    body, own_ports = instances, []
    for name in parts[:-1]:
        found = next((fields for fields in body if fields[0].lower() == name), None)
        if found is None or found[-1] not in cells:
            return False
        body, own_ports = cells[found[-1]], ports[found[-1]]
    net = parts[-1]
    return net not in own_ports and any(net in fields[1:] for fields in body)


def read(*path):
    with open(os.path.join(ROOT, *path)) as handle:
        return handle.read()


class Loads(unittest.TestCase):
    def setUp(self):
        text = read("circuits", "modulator.spice")
        self.cells = netlist.subcircuits(text)
        self.cell_ports = {}
        for line in re.findall(r"^\.subckt .*(?:\n\+.*)*", text, re.M | re.I):
            fields = line.replace("\n+", " ").split()
            self.cell_ports[fields[1]] = fields[2:]
        load_text = read("benches", "loads.sp")
        self.loads = netlist.loads(load_text)
        header = re.search(r"^\.subckt loop_filter_loads .*(?:\n\+.*)*", load_text, re.M).group(0)
        self.ports = header.replace("\n+", " ").split()[2:]

    def test_netlist_holds_cells_and_kit_devices(self):
        for cell, lines in self.cells.items():
            for fields in lines:
                with self.subTest(cell=cell, element=fields[0]):
                    self.assertTrue(fields[0].lower().startswith("x"))
                    model = next((field for field in reversed(fields) if "=" not in field), "")
                    self.assertTrue(model in CELLS or model in self.cells or model.startswith("sky130_fd_pr__"))

    def test_every_deck_carries_the_loads(self):
        for deck in DECKS:
            with self.subTest(deck=deck):
                instances = top_instances(read_deck(deck))
                users = [fields for fields in instances if fields[-1] == "loop_filter_loads"]
                self.assertEqual(len(users), 1)
                nets = dict(zip(self.ports, users[0][1:-1]))
                self.assertEqual(len(nets), len(users[0]) - 2)
                for port, net in nets.items():
                    if port == "vss":
                        continue
                    self.assertEqual(net.split(".")[-1], port)
                    self.assertTrue(resolve(net, instances, self.cells, self.cell_ports), f"{deck}: {net} is not a net")
                for port, farads in EXPECTED.items():
                    self.assertAlmostEqual(self.loads.get(port, 0.0), farads, delta=1e-18)


if __name__ == "__main__":
    unittest.main()

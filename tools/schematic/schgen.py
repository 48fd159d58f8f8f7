"""Device lists to xschem schematics, every pin tied to its net by a label."""

import os
import sys
from collections import namedtuple

Device = namedtuple("Device", "kind name nets attributes note")

SYMBOLS = {
    "nmos": "sg13g2_pr/sg13_hv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_hv_pmos.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "cmim": "sg13g2_pr/cap_cmim.sym",
    "cpar": "sg13g2_pr/cap_cpara.sym",
}

# pin offsets in netlist order: D G S B, P M, c0 c1
PINS = {
    "nmos": [(20, -30), (-20, 0), (20, 30), (20, 0)],
    "pmos": [(20, 30), (-20, 0), (20, -30), (20, 0)],
    "rppd": [(0, -30), (0, 30)],
    "cmim": [(0, -30), (0, 30)],
    "cpar": [(0, -30), (0, 30)],
}

COLUMNS = 6
COLUMN_PITCH = 400
ROW_PITCH = 260


def size(value):
    return value if isinstance(value, str) else "%.4g" % value


def nmos(name, nets, w, l, ng, note):
    return Device("nmos", name, nets, f"w={w} l={l} ng={ng} m=1 model=sg13_hv_nmos spiceprefix=X", note)


def pmos(name, nets, w, l, ng, note):
    return Device("pmos", name, nets, f"w={w} l={l} ng={ng} m=1 model=sg13_hv_pmos spiceprefix=X", note)


def rppd(name, nets, w, l, note):
    return Device("rppd", name, nets, f"w={size(w)} l={size(l)} model=rppd body=VSS spiceprefix=X b=0 m=1", note)


def cmim(name, nets, w, l, note):
    return Device("cmim", name, nets, f"w={size(w)} l={size(l)} model=cap_cmim m=1 spiceprefix=X", note)


def wire(name, net, farads, note):
    return Device("cpar", name, f"{net} VSS", f"model=cparasitic C={farads:g} spiceprefix=X", note)


def resistor(name, nets, ohms, w, note):
    # Keep the 6 nm width offset the drawn lengths were made with. The kit adds 12 nm (6 nm in the rppd
    # subcircuit and 6 nm more in r3_cmc), so the simulated resistor is about 1.2 % low at w = 0.5 um.
    l = (ohms - 70e-6 / w) * (w + 6e-9) / 260.0
    return rppd(name, nets, w, l, note)


def schematic(cell, ports, groups, description=None):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

    # port pins first, since xschem orders the .subckt ports as the pins appear
    for index, (direction, net) in enumerate(ports):
        lines.append(f"C {{{direction}.sym}} -600 {-400 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    # cell texts
    lines.append(f"T {{Typed out by tools/schematic/{cell}.py; edit the script, not this file}}"
                 " -600 -520 0 0 0.3 0.3 {}")
    if description:
        lines.append(f"T {{{description}}} -200 -460 0 0 0.3 0.3 {{}}")

    # device groups
    labels = 0
    row = 0
    for title, devices in groups:
        lines.append(f"T {{{title}}} -200 {row * ROW_PITCH - 130} 0 0 0.3 0.3 {{}}")
        for index, device in enumerate(devices):
            nets = device.nets.split()
            if len(nets) != len(PINS[device.kind]):
                raise ValueError(f"{cell} {device.name}: {len(nets)} nets for {len(PINS[device.kind])} pins")
            x = index % COLUMNS * COLUMN_PITCH
            y = (row + index // COLUMNS) * ROW_PITCH
            lines.append(f"C {{{SYMBOLS[device.kind]}}} {x} {y} 0 0 {{name={device.name} {device.attributes}}}")
            lines.append(f"T {{{device.note}}} {x + 40} {y - 70} 0 0 0.2 0.2 {{}}")
            for (dx, dy), net in zip(PINS[device.kind], nets):
                labels += 1
                flip = 1 if dx > 0 else 0
                lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{labels} lab={net}}}")
        row += (len(devices) - 1) // COLUMNS + 2
    return "\n".join(lines) + "\n"


def main(cell, ports, groups, description=None):
    directory = sys.argv[1] if len(sys.argv) > 1 else "xschem"
    with open(os.path.join(directory, cell + ".sch"), "w") as handle:
        handle.write(schematic(cell, ports, groups, description))

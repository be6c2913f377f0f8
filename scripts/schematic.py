#!/usr/bin/env python3
"""Type out the leaf-cell schematics and symbols described in scripts/cells."""

import argparse
import importlib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

CELLS = ("cmfb_amp", "sink", "hbridge", "predriver", "phase_gen", "sc_comparator")

HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\n"

# pin offsets of the kit symbols, unrotated
PINS = {
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}

PIN_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}

# device flow inside a group
COLUMN = 440
ROW = 200

# contacted diffusion length beyond the gate, SKY130
DIFFUSION = 0.29


def fmt(value):
    return f"{value:.6g}"


def junctions(width, fingers):
    # Odd finger counts share the diffusions evenly. Even counts put a source
    # stripe on both ends, so the source gets one stripe more than the drain.
    finger = width / fingers
    drains = int((fingers + 1) / 2)
    sources = int((fingers + 2) / 2)
    drain_area = drains * finger * DIFFUSION
    source_area = sources * finger * DIFFUSION
    drain_perimeter = 2 * drains * (finger + DIFFUSION)
    source_perimeter = 2 * sources * (finger + DIFFUSION)
    return drain_area, source_area, drain_perimeter, source_perimeter


def notice(cell):
    return (f"Typed out by scripts/schematic.py from scripts/cells/{cell}.py. "
            "Change the description there and run the script again.")


class Sheet:
    def __init__(self, name, ports, reason_offset=(-40, 45)):
        self.name = name
        self.ports = ports
        self.reason_offset = reason_offset
        self.head = []
        self.lines = []
        self.labels = 0
        self.next_group = 300
        self.slot = None

    # texts
    def text(self, value, x, y, size=0.25):
        self.lines.append(f"T {{{value}}} {x} {y} 0 0 {size} {size} {{}}")

    def title(self, value, x, y):
        self.head.append(f"T {{{notice(self.name)}}} {x} {y - 30} 0 0 0.25 0.25 {{}}")
        self.head.append(f"T {{{value}}} {x} {y} 0 0 0.4 0.4 {{}}")

    def reason(self, value, x, y):
        if value:
            dx, dy = self.reason_offset
            self.text(value, x + dx, y + dy, 0.2)

    def label(self, net, x, y, right=False):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {int(right)} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def connect(self, kind, x, y, nets):
        for pin, net in nets.items():
            dx, dy = PINS[kind][pin]
            self.label(net, x + dx, y + dy, dx > 0)

    # placement
    def group(self, value):
        """Start a group of devices that are placed without coordinates, two transistors to a row."""
        x = self.next_group
        self.text(value, x - 40, 0, 0.3)
        self.slot = [x, 100, 0]
        self.next_group = x + 2 * COLUMN + 80

    def place(self, at, whole_row):
        if at is not None:
            return at
        x, y, column = self.slot
        if whole_row and column:
            y, column = y + ROW, 0
        at = (x + column * COLUMN, y)
        column += 1
        if whole_row or column == 2:
            y, column = y + ROW, 0
        self.slot = [x, y, column]
        return at

    # kit devices
    def mos(self, name, model, drain, gate, source, body, width, length, fingers=1, mult=1,
            reason=None, at=None):
        x, y = self.place(at, False)
        ad, as_, pd, ps = junctions(width, fingers)
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
            f"W={fmt(width)}\nL={fmt(length)}\nnf={fingers}\nmult={mult}\n"
            f"ad={fmt(ad)}\npd={fmt(pd)}\nas={fmt(as_)}\nps={fmt(ps)}\n"
            f"nrd=0 nrs=0\nsa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n}}")
        self.connect(model[:4], x, y, {"D": drain, "G": gate, "S": source, "B": body})
        self.reason(reason, x, y)

    def inverter(self, tag, input_net, output_net, n_width, p_width, n_length=0.15, p_length=0.15,
                 n_fingers=1, p_fingers=1, reason=None):
        self.mos(f"MP{tag}", "pfet_01v8", output_net, input_net, "VDD", "VDD", p_width, p_length,
                 p_fingers, reason=reason)
        self.mos(f"MN{tag}", "nfet_01v8", output_net, input_net, "VSS", "VSS", n_width, n_length,
                 n_fingers)

    def res(self, name, plus, minus, body, width, length, reason=None, at=None):
        x, y = self.place(at, True)
        self.lines.append(
            f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\n"
            f"W={fmt(width)}\nL={fmt(length)}\nmodel=res_high_po\nspiceprefix=X\nmult=1}}")
        self.connect("res", x, y, {"P": plus, "M": minus, "B": body})
        self.reason(reason, x, y)

    def mim(self, name, top, bottom, width, length, reason=None, at=None):
        x, y = self.place(at, True)
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
            f"W={fmt(width)} L={fmt(length)} MF=1 spiceprefix=X}}")
        self.connect("mim", x, y, {"c0": top, "c1": bottom})
        self.reason(reason, x, y)

    # wire loads and ports
    def wire_loads(self, loads, x, y, reference="VSS"):
        self.text("wire load estimate", x, y, 0.3)
        for index, (net, value) in enumerate(loads):
            cx, cy = x + 40 + 120 * index, y + 100
            self.lines.append(f"C {{capa.sym}} {cx} {cy} 0 0 {{name=Cw{index + 1} value={value}}}")
            self.connect("capa", cx, cy, {"p": net, "m": reference})

    def pins(self, x, y):
        for index, (net, kind) in enumerate(self.ports):
            self.head.append(f"C {{{PIN_SYMBOLS[kind]}.sym}} {x} {y + 30 * index} 0 0 "
                             f"{{name=p{index + 1} lab={net}}}")

    def schematic(self):
        if not any(line.startswith("T ") for line in self.head):
            raise ValueError(f"{self.name}: the sheet has no title")
        return HEAD + "K {}\nV {}\nS {}\nE {}\n" + "\n".join(self.head + self.lines) + "\n"

    def symbol(self):
        return symbol(self.ports)


def symbol(ports):
    inputs = [port for port in ports if port[1] != "out"]
    outputs = [port for port in ports if port[1] == "out"]
    half = 20 * max(len(inputs), len(outputs)) // 2 + 20
    lines = [f"L 4 -70 {-half} 70 {-half} {{}}", f"L 4 70 {-half} 70 {half} {{}}",
             f"L 4 70 {half} -70 {half} {{}}", f"L 4 -70 {half} -70 {-half} {{}}"]
    place = {}
    for index, (net, _) in enumerate(inputs):
        place[net] = (-90, -half + 30 + 20 * index)
    for index, (net, _) in enumerate(outputs):
        place[net] = (90, -half + 30 + 20 * index)

    boxes = []
    for net, kind in ports:
        x, y = place[net]
        edge = -70 if x < 0 else 70
        lines.append(f"L 7 {x} {y} {edge} {y} {{}}")
        if x < 0:
            lines.append(f"T {{{net}}} -65 {y - 6} 0 0 0.15 0.15 {{}}")
        else:
            lines.append(f"T {{{net}}} 65 {y - 6} 0 1 0.15 0.15 {{}}")
        boxes.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={kind}}}")
    lines.append(f"T {{@symname}} -50 {-half - 20} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@name}} -50 {half + 5} 0 0 0.2 0.2 {{}}")

    head = (HEAD + 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n'
            "V {}\nS {}\nE {}\n")
    return head + "\n".join(lines + boxes) + "\n"


def draw(cell):
    description = importlib.import_module(f"cells.{cell}")
    sheet = Sheet(cell, description.PORTS, getattr(description, "REASON_OFFSET", (-40, 45)))
    description.draw(sheet)
    return {f"{cell}.sch": sheet.schematic(), f"{cell}.sym": sheet.symbol()}


def check(files, folder, source):
    stale = []
    for name, text in files.items():
        path = folder / name
        if not path.is_file() or path.read_text() != text:
            stale.append(name)
            print(f"{path} differs from what {source} writes", file=sys.stderr)
    return stale


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help=f"cells to write (default all): {' '.join(CELLS)}")
    parser.add_argument("--check", action="store_true",
                        help="write nothing, fail if a committed file differs")
    parser.add_argument("--out", type=Path, default=ROOT / "xschem",
                        help="folder of the .sch and .sym files (default xschem)")
    args = parser.parse_args()
    unknown = sorted(set(args.cells) - set(CELLS))
    if unknown:
        parser.error(f"unknown cell {' '.join(unknown)}")

    stale = []
    for cell in args.cells or CELLS:
        files = draw(cell)
        if args.check:
            stale += check(files, args.out, f"scripts/cells/{cell}.py")
            continue
        for name, text in files.items():
            (args.out / name).write_text(text)
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())

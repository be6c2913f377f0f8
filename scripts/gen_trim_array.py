#!/usr/bin/env python3
"""Write xschem/trim_array.sch and xschem/trim_array.sym (127 trim units plus dummies)."""

import argparse
import sys
from pathlib import Path

BITS = 7
COLUMNS = 16
ROWS = 8

# the drawn dummies: a ring around the 16 x 8 grid and one at its centre
DUMMIES = (COLUMNS + 2) * (ROWS + 2) - COLUMNS * ROWS + 1

UNIT_W, UNIT_L, UNIT_NF = 160, 4, 4
SWITCH_W, SWITCH_L, SWITCH_NF = 6, 0.35, 1

PORTS = [("VDD", "inout"), ("vbp", "in"), ("vsrc", "out")] + [
    (f"code_b{k}", "in") for k in range(BITS)
]

HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\n"

NOTICE = "Typed out by scripts/gen_trim_array.py. Change the script and run it again."

# contacted diffusion length beyond the gate, SKY130
DIFFUSION = 0.29


def fmt(value):
    return f"{value:.6g}"


def junctions(width, fingers):
    # An even finger count puts a source stripe on both ends, so the source
    # gets one stripe more than the drain.
    finger = width / fingers
    drains = int((fingers + 1) / 2)
    sources = int((fingers + 2) / 2)
    return (drains * finger * DIFFUSION, sources * finger * DIFFUSION,
            2 * drains * (finger + DIFFUSION), 2 * sources * (finger + DIFFUSION))


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, value, x, y, size=0.25):
        self.lines.append(f"T {{{value}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, net, x, y):
        self.labels += 1
        self.lines.append(
            f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def pfet(self, name, x, y, drain, gate, source, width, length, fingers):
        ad, as_, pd, ps = junctions(width, fingers)
        self.lines.append(
            f"C {{sky130_fd_pr/pfet_01v8_lvt.sym}} {x} {y} 0 0 {{name={name}\n"
            f"W={fmt(width)}\nL={fmt(length)}\nnf={fingers}\nmult=1\n"
            f"ad={fmt(ad)}\npd={fmt(pd)}\nas={fmt(as_)}\nps={fmt(ps)}\n"
            f"nrd=0 nrs=0\nsa=0 sb=0 sd=0\nmodel=pfet_01v8_lvt\nspiceprefix=X\n}}")
        self.label(drain, x + 20, y + 30)
        self.label(gate, x - 20, y)
        self.label(source, x + 20, y - 30)
        self.label("VDD", x + 20, y)

    def unit(self, tag, x, y, gate_source, gate_switch, node, drain):
        self.pfet(f"Msrc_{tag}", x, y, node, gate_source, "VDD", UNIT_W, UNIT_L, UNIT_NF)
        self.pfet(f"Msw_{tag}", x, y + 100, drain, gate_switch, node, SWITCH_W, SWITCH_L, SWITCH_NF)

    def pin(self, index, net, kind, x, y):
        symbol = {"in": "ipin", "out": "opin", "inout": "iopin"}[kind]
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")


def schematic():
    sheet = Sheet()
    sheet.text(NOTICE, 40, -430, 0.25)
    sheet.text("trim array, 127 units of 44.4 uA (4/9 Iref)", 40, -400, 0.4)
    sheet.text(f"unit source W {UNIT_W} L {UNIT_L} nf {UNIT_NF}: 44.4 uA at Vov 0.15 V. The lvt Vth mismatch is 10.9 mV um, "
               "so 640 um2 is needed for sigma(I)/I under 0.5 % (0.30 % at tt, 0.36 % at ss_cold over 200 units)",
               40, -350, 0.25)
    sheet.text(f"unit switch W {SWITCH_W} L {SWITCH_L}: a saturated cascode of the unit at 44.4 uA while code_bk is low "
               "(its gate at vcas), off while code_bk is at VDD",
               40, -320, 0.25)
    sheet.text("Bit k holds 2^k units, each its own instance so that every unit draws its own mismatch. "
               "The rows here are logical only. The common-centroid placement is drawn in layout/trim_array.tcl.",
               40, -290, 0.25)
    sheet.text(f"{DUMMIES} dummy units as drawn: the ring around the 16 x 8 grid and the one at its centre. "
               "Every terminal of a dummy is at VDD, so LVS drops them on both sides.",
               40, -260, 0.25)

    for index, (net, kind) in enumerate(PORTS):
        sheet.pin(index + 1, net, kind, 40, -220 + 30 * index)

    slots = [(k, i) for k in range(BITS) for i in range(2 ** k)] + [(None, i) for i in range(DUMMIES)]
    for slot, (bit, i) in enumerate(slots):
        x = 400 + 200 * (slot % COLUMNS)
        y = -200 + 300 * (slot // COLUMNS)
        if bit is None:
            sheet.unit(f"dummy{i}", x, y, "VDD", "VDD", "VDD", "VDD")
        else:
            sheet.unit(f"b{bit}_{i}", x, y, "vbp", f"code_b{bit}", f"unit_b{bit}_{i}", "vsrc")

    return HEAD + "K {}\nV {}\nS {}\nE {}\n" + "\n".join(sheet.lines) + "\n"


def symbol():
    inputs = [port for port in PORTS if port[1] != "out"]
    outputs = [port for port in PORTS if port[1] == "out"]
    half = 20 * max(len(inputs), len(outputs)) // 2 + 20
    lines = [f"L 4 -70 {-half} 70 {-half} {{}}", f"L 4 70 {-half} 70 {half} {{}}",
             f"L 4 70 {half} -70 {half} {{}}", f"L 4 -70 {half} -70 {-half} {{}}"]
    place = {}
    for index, (net, _) in enumerate(inputs):
        place[net] = (-90, -half + 30 + 20 * index)
    for index, (net, _) in enumerate(outputs):
        place[net] = (90, -half + 30 + 20 * index)

    boxes = []
    for net, kind in PORTS:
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="write nothing, fail if a committed file differs")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent.parent / "xschem",
                        help="folder of the .sch and .sym files (default xschem)")
    args = parser.parse_args()

    files = {"trim_array.sch": schematic(), "trim_array.sym": symbol()}
    stale = 0
    for name, text in files.items():
        path = args.out / name
        if not args.check:
            path.write_text(text)
        elif not path.is_file() or path.read_text() != text:
            print(f"{path} differs from what scripts/gen_trim_array.py writes", file=sys.stderr)
            stale += 1
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())

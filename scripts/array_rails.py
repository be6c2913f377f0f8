#!/usr/bin/env python3
"""Mean VDD at each bit's unit sources in the extracted trim array, every unit on (signoff command bench)."""

import os
import re
import subprocess
import sys
from pathlib import Path

BITS = 7
PORTS = ["VDD", "vbp", "vsrc"] + [f"code_b{bit}" for bit in range(BITS)]

# vsrc as the driver holds it at code 48 (benches/array_steps.sp)
VSRC_HELD = {"tt": 1.1188, "ss_cold": 1.1328, "ff_hot": 1.1132}

# Starting guesses for the bias nodes, read from the rc-extracted array's operating point at each
# corner (the same values as benches/array_steps.sp); without them the operating point falls back to
# gmin stepping. They set no value.
GUESSES = {
    "tt": {"IREF": 1.109, "vcp": 0.913, "vbp": 1.116, "xgate.m1": 1.573,
           "xgate.x": 0.629, "xgate.vcn": 0.950, "xgate.nd": 0.270, "xgate.ns": 0.273,
           "vcas": 0.636},
    "ss_cold": {"IREF": 0.761, "vcp": 0.608, "vbp": 0.770, "xgate.m1": 1.440,
                "xgate.x": 0.666, "xgate.vcn": 0.945, "xgate.nd": 0.237, "xgate.ns": 0.237,
                "vcas": 0.356},
    "ff_hot": {"IREF": 1.449, "vcp": 1.213, "vbp": 1.455, "xgate.m1": 1.711,
               "xgate.x": 0.594, "xgate.vcn": 0.948, "xgate.nd": 0.296, "xgate.ns": 0.300,
               "vcas": 0.917},
}


class Unreadable(Exception):
    pass


def net(node):
    """signoff names the pieces of a net NET__piece."""
    return node.split("__")[0].lower()


def subcircuit(text, name):
    """(ports, [(name, nodes, model, parameters)]) of one .subckt, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    body, ports = None, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            body, ports = [], words[2:]
        elif body is not None and words[0].lower() == ".ends":
            break
        elif body is not None:
            body.append(words)
    if body is None:
        raise Unreadable(f"no .subckt {name}")
    elements = []
    for words in body:
        if words[0][0] not in "Xx":
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        elements.append((plain[0], plain[1:-1], plain[-1], values))
    return ports, elements


def length(values):
    text = values.get("l") or values.get("L")
    if text is None:
        raise Unreadable("a transistor without l")
    return float(text.rstrip("u"))


def units(elements, expected=None):
    """{bit: [[VDD node of each source finger] for each unit]} from the switches' code lines."""
    expected = expected or {bit: 2 ** bit for bit in range(BITS)}
    bit_of = {}
    fingers = []
    for name, nodes, model, values in elements:
        if "pfet" not in model:
            continue
        drain, gate, source = nodes[:3]
        if abs(length(values) - 0.35) < 1e-6:
            code = re.fullmatch(r"code_b(\d)", net(gate))
            if code:
                ends = {net(drain), net(source)}
                if "vsrc" not in ends or len(ends) != 2:
                    raise Unreadable(f"{name}: a switch that is not between vsrc and one unit")
                bit_of[(ends - {"vsrc"}).pop()] = int(code[1])
        elif abs(length(values) - 4) < 1e-6:
            fingers.append((name, drain, gate, source))

    found = {}
    for name, drain, gate, source in fingers:
        ends = [node for node in (drain, source) if net(node) != "vdd"]
        if not ends:
            continue  # a dummy
        if len(ends) != 1 or net(gate) != "vbp":
            raise Unreadable(f"{name}: a unit source that is not between VDD and its switch with its gate on vbp")
        inner = net(ends[0])
        if inner not in bit_of:
            raise Unreadable(f"{name}: its drain {inner} reaches no switch")
        supply = source if ends[0] == drain else drain
        found.setdefault(bit_of[inner], {}).setdefault(inner, []).append(supply)

    counted = {bit: len(found.get(bit, {})) for bit in expected}
    if counted != expected:
        raise Unreadable(f"units for each bit {counted}, expected {expected}")
    return {bit: list(found[bit].values()) for bit in sorted(found)}


def offsets(bits, volts):
    """{bit: mean VDD of its units less that of all other units, in mV}."""
    means = {}
    for bit, group in bits.items():
        try:
            means[bit] = [sum(volts[node.lower()] for node in unit) / len(unit) for unit in group]
        except KeyError as missing:
            raise Unreadable(f"no voltage for {missing}") from None
    result = {}
    for bit, own in means.items():
        rest = [value for other, values in means.items() if other != bit for value in values]
        result[bit] = 1000 * (sum(own) / len(own) - sum(rest) / len(rest))
    return result


def worst(values):
    return max(values.values(), key=abs)


def voltages(log):
    """{node: volts} from ngspice's print lines, v(xdut.node) = value."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*v\(xdut\.(\S+)\)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise Unreadable(f"cannot read '{line.strip()}'") from None
    return found


def deck(netlist, header, vdd, vsrc, iref, nodes, guesses):
    lines = [
        "trim array rails, every unit on",
        f".include {header}",
        f".include {netlist}",
        f".include {Path(__file__).resolve().parent.parent / 'build/xschem/ref_mirror.spice'}",
        f".include {Path(__file__).resolve().parent.parent / 'build/xschem/gate_bus.spice'}",
        ".options reltol=1e-7 vntol=1e-10 abstol=1e-15",
        f"vdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        f"iiref IREF 0 {iref}",
        "riref IREF 0 1meg",
        "xref VDD VSS IREF vcp vbias ib_cmfb ibn_cmp_hi ibn_cmp_lo ibn_phase ref_mirror",
        "xgate VDD VSS IREF vcp vbp vcas gate_bus",
        ".nodeset " + " ".join(f"v({node})={value}" for node, value in guesses.items()),
        "rcmfb ib_cmfb VSS 20k",
        "rhi VDD ibn_cmp_hi 20k",
        "rlo VDD ibn_cmp_lo 20k",
        "rphase VDD ibn_phase 80k",
        f"vheld vsrc 0 {vsrc}",
        "xdut VDD vbp vsrc " + " ".join(f"code_b{bit}" for bit in range(BITS)) + " trim_array",
    ]
    # Every code line low at vcas, as the driver's inverters hold it, through an ideal unity buffer
    # so that the switch gates do not follow vcas through Newton's iterations (see array_steps)
    lines += ["evcas vcas_buf 0 vcas 0 1"]
    lines += [f"vcode{bit} code_b{bit} vcas_buf 0" for bit in range(BITS)]
    lines += [".control", "set numdgt = 12", "op", "print i(vheld)"]
    lines += [f"print v(xdut.{node})" for node in sorted(nodes)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    try:
        netlist, header, folder = (Path(os.environ[key]) for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"))
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
        iref = os.environ.get("SIGNOFF_IREF", "100u")
        vsrc, guesses = VSRC_HELD[corner], GUESSES[corner]
    except (KeyError, ValueError) as error:
        print(f"array_rails: needs signoff's environment and a known corner ({error})", file=sys.stderr)
        return 2
    try:
        ports, elements = subcircuit(netlist.read_text(), "trim_array")
        if [port.lower() for port in ports] != [port.lower() for port in PORTS]:
            raise Unreadable(f"ports {' '.join(ports)}")
        bits = units(elements)
        nodes = {node.lower() for group in bits.values() for unit in group for node in unit}
        (folder / "rails.sp").write_text(deck(netlist, header, vdd, vsrc, iref, nodes, guesses))
        run = subprocess.run(["ngspice", "-b", "rails.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "rails.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"(?im)^\s*error", run.stdout + run.stderr):
            raise Unreadable("ngspice failed; see rails.log")
        volts = voltages(run.stdout)
        found = offsets(bits, volts)
    except Unreadable as error:
        print(f"array_rails: {error}", file=sys.stderr)
        return 1

    drop = 1000 * (vdd - min(volts[node] for node in nodes))
    print(f"vdd_drop_mv = {drop:.5f}")
    for bit, value in found.items():
        print(f"vdd_offset_b{bit}_mv = {value:.5f}")
    print(f"vdd_offset_mv = {abs(worst(found)):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist and drop devices shorted on every terminal.

Magic extracts each finger of a multi-finger transistor as a device of its own, and keeps the
dummies whose four terminals sit on one net. Both are exact to merge and drop, and they triple
the simulation time of the whole-IP benches.
"""

import sys
from pathlib import Path

SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(value):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    try:
        if value[-1].lower() in scale and value[:-1]:
            return float(value[:-1]) * scale[value[-1].lower()]
        return float(value)
    except ValueError:
        raise NetlistError(f"not a number: {value}") from None


def parse_device(line):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"short device line: {line}")
    name, drain, gate, source, body, model = fields[:6]
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unexpected field {field} in {name}")
        key, value = field.split("=", 1)
        params[key.lower()] = number(value)
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{name} has no {key}")
    return name, [drain, gate, source, body], model, params


def merge(text):
    out, devices = [], {}
    for line in logical_lines(text):
        fields = line.split()
        if not line.startswith("X") or len(fields) < 6 or not fields[5].startswith("sky130_fd_pr__"):
            out.append(line)
            continue
        name, (drain, gate, source, body), model, params = parse_device(line)
        if drain == gate == source == body:
            continue
        swap = source < drain
        if swap:
            drain, source = source, drain
            params = {SWAPPED.get(key, key): value for key, value in params.items()}
        key = (drain, gate, source, body, model, params["l"], params["w"] / params.get("nf", 1))
        if key not in devices:
            devices[key] = {"name": name, "params": dict(params, nf=params.get("nf", 1))}
            out.append(key)
            continue
        merged = devices[key]["params"]
        merged["nf"] += params.get("nf", 1)
        for field in ("w", "ad", "as", "pd", "ps"):
            merged[field] = merged.get(field, 0) + params.get(field, 0)

    text_out = []
    for item in out:
        if isinstance(item, tuple):
            drain, gate, source, body, model = item[:5]
            device = devices[item]
            fields = " ".join(f"{key}={value:.6g}" for key, value in sorted(device["params"].items()))
            text_out.append(f"{device['name']} {drain} {gate} {source} {body} {model} {fields}")
        else:
            text_out.append(item)
    return "\n".join(text_out) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source = Path(arguments[0])
    if not source.is_file():
        print(f"merge_fingers.py: {source} is missing", file=sys.stderr)
        return 1
    try:
        merged = merge(source.read_text())
    except NetlistError as error:
        print(f"merge_fingers.py: {source}: {error}", file=sys.stderr)
        return 1
    Path(arguments[1]).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments[1]).write_text(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Write doc/trim_array_antenna.rst from the logs of layout/antenna.tcl (make antenna)."""

import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"[-+0-9.eE]+"
RECT = rf"\(({NUMBER}) ({NUMBER})\) to \(({NUMBER}) ({NUMBER})\)"
METALS = {f"metal{level}" for level in range(1, 6)}


class Unreadable(Exception):
    pass


@dataclass
class Violation:
    plane: str
    ratio: float
    limit: float
    gate: tuple
    antenna: tuple

    def share(self, divide):
        # Magic prints the ratio against the limit it names, so their quotient is the share
        # of the limit in force, whatever limit it names. Only the metal limits were divided.
        return self.ratio / self.limit / (divide if self.plane in METALS else 1)


@dataclass
class Check:
    divide: float
    rules: list
    transistors: int
    violations: list


def value(text, line):
    try:
        return float(text)
    except ValueError:
        raise Unreadable(f"cannot read '{line}'") from None


def read(text):
    """The check in one log of layout/antenna.tcl, or Unreadable."""
    for line in text.splitlines():
        if line.startswith("ANTENNA ERROR"):
            raise Unreadable(line[len("ANTENNA ERROR "):])
    lines = [line.strip() for line in text.splitlines()]
    for marker in ("Running antenna checks.", "antennacheck finished.", "ANTENNA DONE"):
        if lines.count(marker) != 1:
            raise Unreadable(f"'{marker}' {'twice' if marker in lines else 'missing'}")

    fields = {}
    rules = []
    for line in lines:
        if line.startswith("ANTENNA RULE "):
            layers, _, limit = line.split()[2:5]
            rules.append((layers, value(limit, line)))
        elif re.match(r"ANTENNA (TRANSISTORS|UM_PER_UNIT|DIVIDE) ", line):
            key, number = line.split()[1:3]
            fields[key] = value(number, line)
    if not rules:
        raise Unreadable("no antenna rule in the log")
    if fields.get("TRANSISTORS", 0) < 1:
        raise Unreadable("no transistor extracted")
    scale = fields.get("UM_PER_UNIT", 0)
    if not scale > 0:
        raise Unreadable("no scale of Magic's units")

    start, end = lines.index("Running antenna checks."), lines.index("antennacheck finished.")
    if end < start:
        raise Unreadable("the check finished before it ran")
    body = [line for line in lines[start + 1:end] if line and not line.startswith("Cell: ")]
    if len(body) % 4:
        raise Unreadable(f"{len(body)} lines of violations, not a multiple of four")
    violations = []
    for index in range(0, len(body), 4):
        plane, ratio, gate, antenna = body[index:index + 4]
        match = (re.fullmatch(r"Antenna violation detected at plane (\S+)", plane),
                 re.fullmatch(rf"Effective antenna ratio ({NUMBER}) > limit ({NUMBER})", ratio),
                 re.fullmatch(rf"Gate rect {RECT}", gate),
                 re.fullmatch(rf"Antenna rect {RECT}", antenna))
        if not all(match):
            raise Unreadable(f"cannot read the violation '{plane}' / '{ratio}' / '{gate}' / '{antenna}'")
        violations.append(Violation(
            match[0][1], value(match[1][1], ratio), value(match[1][2], ratio),
            tuple(value(number, gate) * scale for number in match[2].groups()),
            tuple(value(number, antenna) * scale for number in match[3].groups())))
    return Check(fields.get("DIVIDE", 1), rules, int(fields["TRANSISTORS"]), violations)


def wrap(text):
    return textwrap.wrap(text, 100, break_on_hyphens=False)


def worst_first(violations, divide):
    return sorted(violations, key=lambda violation: -violation.share(divide))


def table(violations, divide):
    rows = [("Plane", "Ratio", "Limit", "Share of the kit's limit", "Gate centre (um)", "Antenna piece (um)")]
    for violation in worst_first(violations, divide):
        x1, y1, x2, y2 = violation.gate
        rows.append((violation.plane, f"{violation.ratio:.1f}", f"{violation.limit:g}",
                     f"{100 * violation.share(divide):.1f} %", f"{(x1 + x2) / 2:.2f}, {(y1 + y2) / 2:.2f}",
                     "{:.2f}, {:.2f} to {:.2f}, {:.2f}".format(*violation.antenna)))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return lines + [rule]


def record(kit, margin):
    if kit.divide != 1:
        raise Unreadable(f"the kit's check ran with its limits divided by {kit.divide:g}")
    if margin.divide <= 1:
        raise Unreadable("the margin check ran at the kit's limits")
    limits = " and ".join(f"{limit:g} on {layers}" for layers, limit in kit.rules)
    lines = [
        "Trim array antenna check",
        "========================",
        "",
        *wrap("This record is generated by ``make antenna``: ``scripts/antenna_record.py`` writes it from "
              "the output of Magic's ``antennacheck`` on ``build/layout/trim_array.gds``. Do not edit it."),
        "",
        *wrap(f"Magic reads the drawn array with the kit's magicrc, extracts it ({kit.transistors} transistors "
              "when flattened) and checks every gate in the kit's partial model, which weighs the metal of one "
              "layer at a time, as it is etched, against the gate area that it reaches. The kit's metal sidewall "
              f"limits are {limits}. signoff runs no antenna rule, so this is the array's only antenna check. "
              "Positions are in um, in the array's own coordinates."),
        "",
        "Result",
        "------",
        "",
    ]
    if kit.violations:
        lines += [f"At the kit's limits the check found {len(kit.violations)} "
                  f"violation{'s' if len(kit.violations) > 1 else ''}:", ""]
        lines += table(kit.violations, 1)
    else:
        lines += ["At the kit's limits the check found no violation."]
    lines += [
        "",
        "Margin",
        "------",
        "",
        *wrap(f"A second pass divides the metal sidewall limits by {margin.divide:g}, so that it lists every "
              f"gate whose ratio on one metal exceeds 1/{margin.divide:g} of the kit's limit. The share is the "
              "ratio over the limit that Magic printed, taken back to the kit's limit."),
        "",
    ]
    if margin.violations:
        lines += table(margin.violations, margin.divide)
    else:
        lines += [f"No gate exceeds 1/{margin.divide:g} of the kit's limit."]
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 3:
        print("usage: antenna_record.py KIT_LOG MARGIN_LOG RECORD", file=sys.stderr)
        return 2
    try:
        checks = []
        for name in arguments[:2]:
            path = Path(name)
            if not path.is_file():
                raise Unreadable(f"{path} is missing")
            try:
                checks.append(read(path.read_text(errors="replace")))
            except Unreadable as error:
                raise Unreadable(f"{path}: {error}") from None
        text = record(*checks)
    except Unreadable as error:
        print(f"antenna_record.py: {error}", file=sys.stderr)
        return 1
    Path(arguments[2]).write_text(text)
    found = len(checks[0].violations)
    if found:
        print(f"antenna_record.py: {found} antenna violations at the kit's limits; see {arguments[2]}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

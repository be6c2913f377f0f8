#!/usr/bin/env python3
"""Comparator noise figures from the tables of noise/comp_noise.sp, and the record written from them."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import MeasurementError, read_params, read_table  # noqa: E402

BOLTZMANN = 1.380649e-23
LOW_EDGE = 1e3
CORNERS = ("tt", "ss_cold", "ff_hot")
SWITCHES = ("s1a", "s1b", "s1c", "s2", "s2_b", "share")
CLOSED = {"phase1": {"s1a", "s1b", "s1c", "s2_b"}, "phase2": {"s2"}}
CAPACITORS = ("c_v6_first", "c_v6_second", "c_v6_wire", "c_v5", "c_v5_wire")
POLY = re.compile(r"^onoise_total_r\.(\S+)\.(rbody|rhead)$")
TOTAL = re.compile(r"^(\S+) = (\S+)$")


# tables

def read_totals(path):
    """Integrated noise of each device, as 'print all' wrote it after a noise run."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name}: missing")
    totals = {}
    for line in path.read_text().splitlines():
        match = TOTAL.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasurementError(f"{path.name}: {match[1]} is not a number") from None
        if math.isnan(value) or math.isinf(value) or value < 0:
            raise MeasurementError(f"{path.name}: {match[1]} is {match[2]}")
        totals[match[1]] = value
    if "onoise_total" not in totals:
        raise MeasurementError(f"{path.name}: no onoise_total")
    return totals


def poly_noise(totals):
    """Integrated output noise of each res_high_po instance, body and head together."""
    found = {}
    for name, value in totals.items():
        match = POLY.match(name)
        if match:
            found[match[1]] = math.hypot(found.get(match[1], 0.0), value)
    return found


# spectra

def power_at(frequency, density, at):
    """Power density at a frequency, interpolated on log scales."""
    for i in range(1, len(frequency)):
        if frequency[i - 1] <= at <= frequency[i]:
            low, high = density[i - 1] ** 2, density[i] ** 2
            if low == 0 or high == 0:
                return low + (high - low) * (at - frequency[i - 1]) / (frequency[i] - frequency[i - 1])
            share = math.log(at / frequency[i - 1]) / math.log(frequency[i] / frequency[i - 1])
            return low * (high / low) ** share
    raise MeasurementError(f"no data at {at:.4g} Hz")


def integrate(frequency, density, low, high):
    """rms of a noise density (V per root Hz) from low to high, trapezoidal on the power density."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasurementError(f"band {low:.4g} to {high:.4g} Hz lies outside the run")
    points = [(low, power_at(frequency, density, low))]
    points += [(f, d * d) for f, d in zip(frequency, density) if low < f < high]
    points.append((high, power_at(frequency, density, high)))
    return math.sqrt(sum((f1 - f0) * (p0 + p1) / 2 for (f0, p0), (f1, p1) in zip(points, points[1:])))


def bandwidth(frequency, gain):
    """Frequency at which the gain first falls 3 dB below its value at the lowest frequency."""
    if gain[0] <= 1:
        raise MeasurementError(f"first-stage gain {gain[0]:.3g} at {frequency[0]:.4g} Hz: not at its operating point")
    corner = gain[0] / math.sqrt(2)
    for i in range(1, len(frequency)):
        if gain[i] < corner:
            share = math.log(gain[i - 1] / corner) / math.log(gain[i - 1] / gain[i])
            return frequency[i - 1] * (frequency[i] / frequency[i - 1]) ** share
    raise MeasurementError("the first-stage gain never falls 3 dB")


# checks

def check_switches(params):
    """Each switch must stand as its phase needs: closed above half the supply, open below it."""
    for phase, closed in CLOSED.items():
        for switch in SWITCHES:
            level = params[f"{phase}_{switch}"]
            if (level > params["vdd"] / 2) != (switch in closed):
                state = "closed" if level > params["vdd"] / 2 else "open"
                raise MeasurementError(f"{phase}: {switch} is {state} ({level:.3g} V)")


def check_converged(path):
    """ngspice goes on after an operating point that failed, so its log is read for the failure."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name}: missing")
    if "source stepping failed" in path.read_text():
        raise MeasurementError(f"{path.name}: an operating point did not converge")


def check_transfer(gain_out, phase2):
    """The noise run's own gain to the second-stage output must be the ac run's, or its operating point differs."""
    own = phase2["onoise_spectrum"][0] / phase2["inoise_spectrum"][0]
    if not 0.98 < own / gain_out[0] < 1.02:
        raise MeasurementError(f"gain {own:.4g} in the noise run against {gain_out[0]:.4g} in the ac run")


def check_poly(phase1, phase2):
    """Every res_high_po must make noise in one phase at least, and the comparator's own must be found."""
    if not phase1 or set(phase1) != set(phase2):
        raise MeasurementError("the poly resistors differ between the phases, or none was found")
    if not any(name.startswith("xc.") for name in phase1):
        raise MeasurementError("no poly resistor of the comparator in the noise totals")
    silent = sorted(name for name in phase1 if phase1[name] == 0 and phase2[name] == 0)
    if silent:
        raise MeasurementError(f"poly resistors without noise: {' '.join(silent)}")


# figures

def figures(folder):
    folder = Path(folder)
    names = ["temperature", "vdd", *CAPACITORS] + [f"{phase}_{switch}" for phase in CLOSED for switch in SWITCHES]
    params = read_params(folder / "comp_noise_params.txt", names)
    check_switches(params)
    check_converged(folder / "run.log")
    gain = read_table(folder / "comp_noise_gain.txt", ["frequency", "gain", "coupling", "gain_out"])
    phase1 = read_table(folder / "comp_noise_phase1.txt", ["frequency", "onoise_spectrum"])
    phase2 = read_table(folder / "comp_noise_phase2.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    check_transfer(gain["gain_out"], phase2)
    totals1 = read_totals(folder / "comp_noise_phase1_totals.txt")
    totals2 = read_totals(folder / "comp_noise_phase2_totals.txt")

    # OUTN reaches V6 through C2 against C1 and the parasitics, so a V6 error is
    # worth 1/coupling of Vod.
    coupling = gain["coupling"][0]
    if not 0 < coupling < 1:
        raise MeasurementError(f"coupling from OUTN to V6 is {coupling:.3g}")
    first_stage = bandwidth(gain["frequency"], gain["gain"])
    band = math.pi / 2 * first_stage
    if phase1["frequency"][0] > LOW_EDGE or phase2["frequency"][0] > LOW_EDGE:
        raise MeasurementError(f"the runs start above {LOW_EDGE:.4g} Hz")

    phase2_rms = integrate(phase2["frequency"], phase2["inoise_spectrum"], LOW_EDGE, band)
    phase1_rms = integrate(phase1["frequency"], phase1["onoise_spectrum"], LOW_EDGE, phase1["frequency"][-1]) / coupling
    total = math.hypot(phase1_rms, phase2_rms)

    kelvin = params["temperature"] + 273.15
    if kelvin <= 0:
        raise MeasurementError(f"temperature {params['temperature']} C")
    c_v6 = params["c_v6_first"] + params["c_v6_second"] + params["c_v6_wire"]
    c_v5 = params["c_v5"] + params["c_v5_wire"]
    if c_v6 <= 0 or c_v5 <= 0:
        raise MeasurementError("V5 or V6 has no capacitance")
    ktc_v6 = math.sqrt(BOLTZMANN * kelvin / c_v6)
    ktc_v5 = math.sqrt(BOLTZMANN * kelvin / c_v5)

    poly1, poly2 = poly_noise(totals1), poly_noise(totals2)
    check_poly(poly1, poly2)
    poly1_rms = math.sqrt(sum(value ** 2 for value in poly1.values()))
    poly2_rms = math.sqrt(sum(value ** 2 for value in poly2.values()))

    return [
        ("first_stage_mhz", first_stage / 1e6),
        ("noise_band_mhz", band / 1e6),
        ("coupling", coupling),
        ("density_1mhz_nv", 1e9 * math.sqrt(power_at(phase2["frequency"], phase2["inoise_spectrum"], 1e6))),
        ("phase2_uv", 1e6 * phase2_rms),
        ("phase1_uv", 1e6 * phase1_rms),
        ("total_uv", 1e6 * total),
        ("total_3sigma_mv", 3e3 * total),
        ("c_v6_pf", 1e12 * c_v6),
        ("c_v5_pf", 1e12 * c_v5),
        ("ktc_v6_uv", 1e6 * ktc_v6),
        ("ktc_v5_uv", 1e6 * ktc_v5),
        ("ktc_vod_uv", 1e6 * math.hypot(ktc_v5, ktc_v6) / coupling),
        ("poly_phase1_uv", 1e6 * poly1_rms),
        ("poly_phase1_pct", 100 * (poly1_rms / totals1["onoise_total"]) ** 2),
        ("poly_phase2_uv", 1e6 * poly2_rms),
        ("poly_phase2_pct", 100 * (poly2_rms / totals2["onoise_total"]) ** 2),
    ]


# record

RECORD = """Comparator noise
================

Generated by ``noise/comp_noise.py`` from the runs of ``make noise`` ({source}). Do not edit.

Each corner is one ``signoff sim noise/abbcal_noise.toml comp_noise`` run of ``noise/comp_noise.sp``
on the schematic netlists of ``sc_comparator``, ``phase_gen`` and ``ref_mirror``. The configuration
sets no solver option, because KLU breaks ``.noise``. ngspice has no periodic noise analysis and its
devices are silent in a transient, so every figure here is an estimate from ``.noise`` at two static
operating points of one comparator: phase I (CLK held high, the amplifier a unity-gain buffer onto
V5) and phase II (CLK held low, open loop, OUTN reaching V6 through C2). Noise densities run from
1 kHz to 10 GHz.

Two noises add up in a decision. The end of phase I freezes the noise of V5 against V6 on C4, C1
and C2 (phase I below, integrated over the whole run and referred to Vod through the coupling from
OUTN to V6). In phase II the open-loop amplifier adds its own noise while it decides (phase II
below, input-referred to Vod and integrated from 1 kHz to the noise bandwidth of the first stage,
pi/2 times its 3 dB bandwidth, because the first stage's output pole limits what the later stages
see). The auto-zero removes most of the flicker noise below about 0.5 MHz, which both integrals
still count, so the sum errs high. Their root sum is the comparator's noise referred to Vod.

The kT/C lines are computed beside it from the MIM capacitors and wire loads of V6 (C1, C2) and V5
(C4) at the corner's temperature, and referred to Vod in the same way. They leave out the input
devices' gate capacitance. The phase I figure already holds the switch noise that kT/C stands for,
so kT/C is not added to the total.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

{table}

The poly resistors (``res_high_po``) make noise in ``.noise``. Their share of the integrated output
noise is given above for V5 less V6 in phase I and for the second-stage output in phase II, and
the script stops if any of them reads zero in both phases.
"""

ROWS = [
    ("first_stage_mhz", "First-stage 3 dB bandwidth, phase II (MHz)", "{:.2f}"),
    ("noise_band_mhz", "Noise bandwidth, pi/2 of it (MHz)", "{:.2f}"),
    ("coupling", "Coupling from OUTN to V6", "{:.3f}"),
    ("density_1mhz_nv", "Input-referred density at 1 MHz, phase II (nV per root Hz)", "{:.1f}"),
    ("phase2_uv", "Phase II, input-referred over the noise bandwidth (uV rms)", "{:.0f}"),
    ("phase1_uv", "Phase I, V5 less V6 referred to Vod (uV rms)", "{:.0f}"),
    ("total_uv", "Root sum (uV rms)", "{:.0f}"),
    ("total_3sigma_mv", "Root sum, 3 sigma (mV)", "{:.2f}"),
    ("c_v6_pf", "Capacitance of V6 (pF)", "{:.3f}"),
    ("c_v5_pf", "Capacitance of V5 (pF)", "{:.3f}"),
    ("ktc_v6_uv", "kT/C at V6 (uV rms)", "{:.1f}"),
    ("ktc_v5_uv", "kT/C at V5 (uV rms)", "{:.1f}"),
    ("ktc_vod_uv", "kT/C of both, referred to Vod (uV rms)", "{:.0f}"),
    ("poly_phase1_uv", "Poly resistors, phase I at V5 less V6 (uV rms)", "{:.1f}"),
    ("poly_phase1_pct", "Poly resistors, share of phase I noise power (%)", "{:.1f}"),
    ("poly_phase2_uv", "Poly resistors, phase II at the second-stage output (uV rms)", "{:.0f}"),
    ("poly_phase2_pct", "Poly resistors, share of phase II noise power (%)", "{:.1f}"),
]


def source(folder):
    """'run on commit ...' from the source.txt that noise/run.sh wrote."""
    path = Path(folder) / "source.txt"
    if not path.is_file():
        raise MeasurementError("source.txt: missing")
    fields = dict(line.split(" ", 1) for line in path.read_text().splitlines() if " " in line)
    if not re.fullmatch(r"[0-9a-f]{40}", fields.get("commit", "")) or not fields.get("changes", "").isdigit():
        raise MeasurementError("source.txt: no commit or change count")
    changes = int(fields["changes"])
    state = "with no uncommitted change" if changes == 0 else f"with {changes} uncommitted changed files"
    return f"run on commit {fields['commit'][:7]} {state}"


def record(folder):
    folder = Path(folder)
    found = {corner: dict(figures(folder / corner / "spec" / "comp_noise" / corner)) for corner in CORNERS}
    lines = ["   * - Figure"] + [f"     - {corner}" for corner in CORNERS]
    for name, label, form in ROWS:
        lines.append(f"   * - {label}")
        lines += [f"     - {form.format(found[corner][name])}" for corner in CORNERS]
    return RECORD.format(source=source(folder), table="\n".join(lines))


def main(arguments):
    if not arguments or arguments[0] not in ("measure", "record") or len(arguments) > 2:
        print("usage: comp_noise.py measure [RUN_FOLDER] | record FOLDER", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("comp_noise.py: no run folder (SIGNOFF_DIR is not set)", file=sys.stderr)
        return 2
    try:
        if arguments[0] == "record":
            print(record(folder), end="")
        else:
            for name, value in figures(folder):
                print(f"{name} = {value:.6g}")
    except MeasurementError as error:
        print(f"comp_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Figures of the abbcal benches, from the tables their decks write."""

import cmath
import math
import os
import sys
from pathlib import Path

TARGET_VOD = 0.5


class MeasurementError(Exception):
    pass


# tables

def read_table(path, columns):
    """Read a wrdata table (wr_singlescale, wr_vecnames) and return the named columns.

    A complex vector takes two columns under one name; ask for it as name.re and name.im.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name}: missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    names = []
    for name in header:
        if names and names[-1] == name:
            names[-1] = name + ".re"
            names.append(name + ".im")
        else:
            names.append(name)
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(f"{path.name}: no column {' '.join(missing)}")

    index = [names.index(name) for name in columns]
    table = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path.name}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(fields[i]) for i in index]
        except ValueError:
            raise MeasurementError(f"{path.name}:{number}: not a number") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasurementError(f"{path.name}:{number}: not a finite number")
        for name, value in zip(columns, values):
            table[name].append(value)
    if len(table[columns[0]]) < 2:
        raise MeasurementError(f"{path.name}: fewer than two rows")
    scale = table[columns[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasurementError(f"{path.name}: {columns[0]} goes backwards")
    return table


def read_params(path, names):
    """Read 'name value' lines that a deck echoed."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name}: missing")
    params = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            continue
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path.name}: {fields[0]} is not a number") from None
    missing = [name for name in names if name not in params]
    if missing:
        raise MeasurementError(f"{path.name}: no {' '.join(missing)}")
    return params


# waveforms

def sample(times, values, at):
    if not times[0] <= at <= times[-1]:
        raise MeasurementError(f"no data at {at:.4g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span == 0:
        return values[high]
    share = (at - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossings(times, values, level, rising):
    """Times at which the waveform crosses level upwards (rising) or downwards."""
    found = []
    for i in range(1, len(times)):
        before, after = values[i - 1] - level, values[i] - level
        if rising and before < 0 <= after or not rising and before > 0 >= after:
            share = before / (before - after)
            found.append(times[i - 1] + share * (times[i] - times[i - 1]))
    return found


def average(times, values, start, stop):
    """Time average over [start, stop], trapezoidal, for unequal time steps."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError(f"average over {start:.4g} to {stop:.4g} s lies outside the data")
    points = [(start, sample(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, sample(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


# code_sweep

CODES = 128


def code_steps(vod):
    """Range and steps from Vod at every code, in order of code."""
    if len(vod) != CODES:
        raise MeasurementError(f"{len(vod)} codes read, {CODES} expected")
    steps = [later - earlier for earlier, later in zip(vod, vod[1:])]
    return {
        "vod_code0_mv": 1e3 * vod[0],
        "vod_code127_mv": 1e3 * vod[-1],
        "step_min_pct": 100 * min(steps) / TARGET_VOD,
        "step_max_pct": 100 * max(steps) / TARGET_VOD,
    }


def code_sweep(directory):
    params = read_params(directory / "code_sweep_params.txt", ["t_start", "t_code", "t_before"])
    wave = read_table(directory / "code_sweep_wave.txt", ["time", "vod"])

    # Each code is read just before the next one is applied.
    reads = [params["t_start"] + (code + 1) * params["t_code"] - params["t_before"] for code in range(CODES)]
    vod = [sample(wave["time"], wave["vod"], at) for at in reads]
    return list(code_steps(vod).items())


# transmit

def edges(times, vod, start, stop):
    """20 to 80 % time of every edge whose mid crossing lies in [start, stop]."""
    window = [v for t, v in zip(times, vod) if start <= t <= stop]
    if not window:
        raise MeasurementError("no data in the measured period")
    low, high = min(window), max(window)
    if not high > 0 > low:
        raise MeasurementError("Vod does not change sign in the measured period")
    level_20 = low + 0.2 * (high - low)
    level_50 = low + 0.5 * (high - low)
    level_80 = low + 0.8 * (high - low)

    found = {"rise": [], "fall": []}
    for rising, kind in ((True, "rise"), (False, "fall")):
        start_level, end_level = (level_20, level_80) if rising else (level_80, level_20)
        starts = crossings(times, vod, start_level, rising)
        ends = crossings(times, vod, end_level, rising)
        for middle in crossings(times, vod, level_50, rising):
            if not start <= middle <= stop:
                continue
            before = [t for t in starts if t <= middle]
            after = [t for t in ends if t >= middle]
            if not before or not after:
                raise MeasurementError(f"edge at {middle:.4g} s is not complete")
            found[kind].append(after[0] - before[-1])
    if not found["rise"] or not found["fall"]:
        raise MeasurementError("no rising or no falling edge in the measured period")
    return found


def eye_level(times, vod, start, stop, unit_interval):
    """Least bit-end |Vod| as a share of |Vod| at the end of the longest run of its polarity.

    A bit ends a quarter of a unit interval before the next bit boundary, which is the
    mid crossing of Vod where the data changes.
    """
    boundaries = crossings(times, vod, 0.0, True) + crossings(times, vod, 0.0, False)
    boundaries = sorted(t for t in boundaries if start <= t <= stop)
    if len(boundaries) < 3:
        raise MeasurementError("fewer than three bit boundaries in the measured period")

    ends = {True: [], False: []}
    for earlier, later in zip(boundaries, boundaries[1:]):
        bits = round((later - earlier) / unit_interval)
        if bits < 1 or abs(later - earlier - bits * unit_interval) > unit_interval / 4:
            raise MeasurementError(f"run from {earlier:.4g} s is not a whole number of bits")
        level = sample(times, vod, (earlier + later) / 2)
        run = [abs(sample(times, vod, earlier + (bit + 0.75) * unit_interval)) for bit in range(bits)]
        ends[level > 0].append((bits, run))

    shares = []
    for polarity, runs in ends.items():
        if not runs:
            raise MeasurementError("one polarity has no bit in the measured period")
        longest = max(bits for bits, _ in runs)
        settled = min(run[-1] for bits, run in runs if bits == longest)
        shares += [level / settled for _, run in runs for level in run]
    return 100 * min(shares)


def transmit(directory):
    params = read_params(directory / "transmit_params.txt", ["t_from", "t_to", "unit_interval"])
    wave = read_table(directory / "transmit_wave.txt",
                      ["time", "vod", "supply_current", "load_current", "vsd_source"])
    times, start, stop = wave["time"], params["t_from"], params["t_to"]

    # Supply current apart from what passes through the load
    load = [abs(value) for value in wave["load_current"]]
    overhead = -average(times, wave["supply_current"], start, stop) - average(times, load, start, stop)
    figures = [("overhead_ma", 1e3 * overhead)]

    window = [v for t, v in zip(times, wave["vsd_source"]) if start <= t <= stop]
    figures.append(("vsd_source_min_mv", 1e3 * min(window)))

    found = edges(times, wave["vod"], start, stop)
    figures += [("t2080_ps", 1e12 * value) for value in found["rise"] + found["fall"]]
    figures.append(("eye_level_pct", eye_level(times, wave["vod"], start, stop, params["unit_interval"])))
    return figures


# loop gains

def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios (Middlebrook)."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequencies, loop):
    """Phase margin at the first fall of |loop| through 1, with the phase unwrapped from the lowest frequency."""
    phases = []
    for value in loop:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    if abs(loop[0]) <= 1:
        raise MeasurementError("loop gain below 1 at the lowest frequency")
    if abs(phases[0]) > 45:
        raise MeasurementError(f"loop phase {phases[0]:.0f} deg at the lowest frequency: not negative feedback")

    for i in range(1, len(loop)):
        before, after = math.log10(abs(loop[i - 1])), math.log10(abs(loop[i]))
        if before > 0 >= after:
            share = before / (before - after)
            phase = phases[i - 1] + share * (phases[i] - phases[i - 1])
            frequency = frequencies[i - 1] * (frequencies[i] / frequencies[i - 1]) ** share
            return 180 + phase, frequency
    raise MeasurementError("loop gain never falls through 1")


def complex_column(table, name):
    return [complex(re, im) for re, im in zip(table[name + ".re"], table[name + ".im"])]


def cmfb_loop(directory):
    table = read_table(directory / "cmfb_loop_ratios.txt",
                       ["frequency", "voltage_ratio.re", "voltage_ratio.im",
                        "current_ratio.re", "current_ratio.im"])
    voltage_ratio = complex_column(table, "voltage_ratio")
    current_ratio = complex_column(table, "current_ratio")
    loop = [middlebrook(tv, ti) for tv, ti in zip(voltage_ratio, current_ratio)]
    margin, unity = phase_margin(table["frequency"], loop)
    return [("pm_deg", margin), ("f_unity_mhz", unity / 1e6)]


def comp_loop(directory):
    table = read_table(directory / "comp_loop_nodes.txt",
                       ["frequency", "v5.re", "v5.im", "v6.re", "v6.im"])
    v5, v6 = complex_column(table, "v5"), complex_column(table, "v6")
    if any(b == a for a, b in zip(v5, v6)):
        raise MeasurementError("V6 equals V5: no test signal")
    loop = [a / (b - a) for a, b in zip(v5, v6)]
    margin, unity = phase_margin(table["frequency"], loop)
    return [("pm_deg", margin), ("f_unity_mhz", unity / 1e6)]


# calibrate

BITS = 7


def calibrate(directory):
    params = read_params(directory / "calibrate_params.txt", ["t_wake", "t_clock", "t_data", "vdd"])
    columns = ["time", "vod", "done", "fail"] + [f"code{bit}" for bit in range(BITS)]
    wave = read_table(directory / "calibrate_wave.txt", columns)
    times, threshold = wave["time"], params["vdd"] / 2

    # The loop stops at the first clock where done or fail rises.
    ends = crossings(times, wave["done"], threshold, True) + crossings(times, wave["fail"], threshold, True)
    if not ends:
        raise MeasurementError("neither done nor fail rose")
    stop = min(ends)
    settle = math.ceil((stop - params["t_wake"]) / params["t_clock"] - 1e-6)

    # Read 1.5 us into the next high half of DATA and into the low half after it.
    period = params["t_data"]
    read_high = period * math.ceil((stop + params["t_clock"] / 2) / period) + 1.5 * params["t_clock"]
    read_low = read_high + period / 2
    code = sum(2 ** bit for bit in range(BITS)
               if sample(times, wave[f"code{bit}"], read_high) > threshold)
    return [
        ("vod_cal_mv", 1e3 * sample(times, wave["vod"], read_high)),
        ("vod_cal_mv", -1e3 * sample(times, wave["vod"], read_low)),
        ("settle_clocks", settle),
        ("code_final", code),
    ]


BENCHES = {
    "code_sweep": code_sweep,
    "transmit": transmit,
    "cmfb_loop": cmfb_loop,
    "comp_loop": comp_loop,
    "calibrate": calibrate,
}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.py: no run folder (SIGNOFF_DIR is not set)", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments[0]](Path(folder))
    except MeasurementError as error:
        print(f"{arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

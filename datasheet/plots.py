#!/usr/bin/env python3
"""The datasheet's plots and their run list, from the runs of `make datasheet`."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasurementError  # noqa: E402

BITS = 7
CORNERS = ("tt", "ss_cold", "ff_hot")
START_CODES = (0, 127)
SCHEMATIC = "schematic, trim array extracted with its wiring capacitance"
TEMPERATURES = (-40.0, 85.0)
SUPPLIES = (1.62, 1.98)


def run_folder(out, name, bench):
    """The one run folder that `signoff sim ... --out OUT/NAME` left for the bench."""
    folders = sorted(path for path in (Path(out) / name / "spec" / bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise MeasurementError(f"{name}: {len(folders)} run folders of {bench}, one expected")
    return folders[0]


# Vod against code

def vod_at_codes(folder):
    """Vod at every code, read where measure.code_sweep reads it."""
    params = measure.read_params(folder / "code_sweep_params.txt", ["t_start", "t_code", "t_before"])
    wave = measure.read_table(folder / "code_sweep_wave.txt", ["time", "vod"])
    reads = [params["t_start"] + (code + 1) * params["t_code"] - params["t_before"] for code in range(measure.CODES)]
    vod = [measure.sample(wave["time"], wave["vod"], at) for at in reads]

    # The plot must show what the bench judged, so its figures are taken again and compared.
    if list(measure.code_steps(vod).items()) != measure.code_sweep(folder):
        raise MeasurementError(f"{folder}: Vod at the codes differs from the code_sweep bench's reading")
    return vod


# calibration trajectory

def code_trajectory(times, bits, t_wake, t_clock, vdd):
    """The code at every clock from wake to the end of the waveform, read a whole number of clock
    periods after the wake edge, where the code lines are settled."""
    if len(bits) != BITS:
        raise MeasurementError(f"{len(bits)} code bits, {BITS} expected")
    clocks = math.floor((times[-1] - t_wake) / t_clock + 1e-9)
    if clocks < 1:
        raise MeasurementError("the waveform ends before the first clock after wake")
    codes = []
    for clock in range(clocks + 1):
        at = min(t_wake + clock * t_clock, times[-1])
        code = 0
        for bit, values in enumerate(bits):
            level = measure.sample(times, values, at) / vdd
            if 0.2 < level < 0.8:
                raise MeasurementError(f"code bit {bit} at clock {clock} is at {level:.2f} of VDD")
            code += 2 ** bit if level >= 0.8 else 0
        codes.append(code)
    return codes


def calibration(folder):
    params = measure.read_params(folder / "calibrate_params.txt", ["t_wake", "t_clock", "t_data", "vdd"])
    columns = ["time", "vod"] + [f"code{bit}" for bit in range(BITS)]
    wave = measure.read_table(folder / "calibrate_wave.txt", columns)
    codes = code_trajectory(wave["time"], [wave[f"code{bit}"] for bit in range(BITS)],
                            params["t_wake"], params["t_clock"], params["vdd"])
    figures = {}
    for name, value in measure.calibrate(folder):
        figures.setdefault(name, []).append(value)
    return {"codes": codes, "time": wave["time"], "vod": wave["vod"], "t_wake": params["t_wake"],
            "t_clock": params["t_clock"], "settle_clocks": int(figures["settle_clocks"][0]),
            "code_final": int(figures["code_final"][0]), "vod_cal_mv": figures["vod_cal_mv"]}


# eye

def eye_phase(times, vod, start, stop, unit_interval):
    """Mean phase of the zero crossings within the unit interval (0 to 1, a circular mean) and
    their peak-to-peak spread about it, in unit intervals."""
    found = measure.crossings(times, vod, 0.0, True) + measure.crossings(times, vod, 0.0, False)
    found = [t for t in found if start <= t <= stop]
    if len(found) < 2:
        raise MeasurementError("fewer than two zero crossings in the measured period")
    angles = [2 * math.pi * t / unit_interval for t in found]
    mean = math.atan2(sum(map(math.sin, angles)), sum(map(math.cos, angles))) / (2 * math.pi) % 1
    offsets = [(t / unit_interval - mean + 0.5) % 1 - 0.5 for t in found]
    return mean, max(offsets) - min(offsets)


def fold_eye(times, vod, start, stop, unit_interval):
    """Vod over [start, stop] folded onto two unit intervals, with the crossings at 0.5 and 1.5 and
    the eye's centre at 1. Returns traces as (phase in unit intervals, Vod) lists, split at the fold."""
    phase, _ = eye_phase(times, vod, start, stop, unit_interval)
    traces, trace = [], ([], [])
    last = None
    for t, value in zip(times, vod):
        if not start <= t <= stop:
            continue
        position = (t / unit_interval - phase + 0.5) % 2
        if last is not None and position < last:
            traces.append(trace)
            trace = ([], [])
        trace[0].append(position)
        trace[1].append(value)
        last = position
    traces.append(trace)
    return [trace for trace in traces if len(trace[0]) > 1]


def eye_opening(times, vod, start, stop, unit_interval):
    """Least Vod above zero less the greatest below zero, read at the centre of every bit."""
    phase, spread = eye_phase(times, vod, start, stop, unit_interval)
    first = math.ceil(start / unit_interval - phase - 0.5)
    levels = []
    for bit in range(first, math.floor(stop / unit_interval - phase - 0.5) + 1):
        levels.append(measure.sample(times, vod, (bit + phase + 0.5) * unit_interval))
    high = [level for level in levels if level > 0]
    low = [level for level in levels if level < 0]
    if not high or not low:
        raise MeasurementError("the bit centres do not hold both polarities")
    return {"height": min(high) - max(low), "crossing_spread_ui": spread}


def eye(folder):
    params = measure.read_params(folder / "transmit_params.txt", ["t_from", "t_to", "unit_interval"])
    wave = measure.read_table(folder / "transmit_wave.txt", ["time", "vod"])
    span = (wave["time"], wave["vod"], params["t_from"], params["t_to"], params["unit_interval"])
    return {"traces": fold_eye(*span), "unit_interval": params["unit_interval"], **eye_opening(*span)}


# Vod against temperature and supply

def read_sweep(path, scale, low, high):
    """A DC sweep table of Vod that must run from low to high."""
    table = measure.read_table(path, [scale, "vod"])
    first, last = table[scale][0], table[scale][-1]
    if abs(first - low) > 1e-6 * max(1, abs(low)) or abs(last - high) > 1e-6 * max(1, abs(high)):
        raise MeasurementError(f"{Path(path).name}: {scale} runs from {first:g} to {last:g}, {low:g} to {high:g} expected")
    return table[scale], table["vod"]


def conditions(folder):
    params = measure.read_params(folder / "vod_conditions_params.txt", ["code_cal", "temp", "vdd"])
    temperature, vod_temperature = read_sweep(folder / "vod_temperature.txt", "temp-sweep", *TEMPERATURES)
    supply, vod_supply = read_sweep(folder / "vod_supply.txt", "v-sweep", *SUPPLIES)
    return {"code": int(params["code_cal"]), "temp": params["temp"], "vdd": params["vdd"],
            "temperature": temperature, "vod_temperature": vod_temperature,
            "supply": supply, "vod_supply": vod_supply}


# drawing

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot as plot

    plot.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    return plot


def save(plot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plot.close(figure)


def draw_vod_code(plot, sweeps, path):
    figure, axes = plot.subplots(figsize=(6, 3.4))
    for corner, vod in sweeps.items():
        axes.plot(range(measure.CODES), [1e3 * value for value in vod], label=corner, linewidth=1)
    axes.axhspan(497, 503, color="0.85", label="window 497 to 503 mV")
    axes.set_xlim(0, measure.CODES - 1)
    axes.set_xlabel("code")
    axes.set_ylabel("Vod (mV)")
    axes.set_title(f"Vod against code, Iref 100 uA, 50 ohm: code_sweep at {', '.join(sweeps)}\n({SCHEMATIC})")
    axes.grid(alpha=0.3)
    axes.legend()
    save(plot, figure, path)


def draw_calibration(plot, runs, path):
    figure, (codes, vod) = plot.subplots(2, 1, figsize=(6, 5.2))
    last = max(run["settle_clocks"] for run in runs.values()) + 3
    for start, run in runs.items():
        label = f"from {start}: code {run['code_final']} after {run['settle_clocks']} clocks"
        shown = run["codes"][:last + 1]
        line, = codes.step(range(len(shown)), shown, where="post", label=label, linewidth=1)
        stop = run["t_wake"] + (last + 1) * run["t_clock"]
        points = [(t, v) for t, v in zip(run["time"], run["vod"]) if t <= stop]
        vod.plot([1e6 * t for t, _ in points], [1e3 * v for _, v in points], color=line.get_color(),
                 linewidth=0.6, label=f"from {start}")
    codes.set_xlabel("CLK periods after wake")
    codes.set_ylabel("code")
    codes.set_title(f"Calibration from both end codes, tt, Iref 100 uA, 50 ohm: calibrate with "
                    f"start_code {' and '.join(map(str, runs))}\n({SCHEMATIC}, controller RTL in Icarus)")
    codes.grid(alpha=0.3)
    codes.legend()

    # The bridge is held with OUTP high until done, then follows DATA, so negative Vod is cut off.
    vod.axhspan(497, 503, color="0.85", label="window")
    vod.set_ylim(380, 580)
    vod.set_xlabel("time (us)")
    vod.set_ylabel("Vod (mV)")
    vod.grid(alpha=0.3)
    vod.legend()
    save(plot, figure, path)


def draw_eye(plot, found, path):
    figure, axes = plot.subplots(figsize=(6, 3.6))
    for phase, vod in found["traces"]:
        axes.plot(phase, [1e3 * value for value in vod], color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.set_xlim(0, 2)
    axes.set_xlabel(f"time (unit intervals of {1e9 * found['unit_interval']:g} ns)")
    axes.set_ylabel("Vod (mV)")
    axes.set_title(f"PRBS7 eye at 400 Mb/s, tt, code 48, 50 ohm and 2 pF per pin: transmit\n({SCHEMATIC})\n"
                   f"height {1e3 * found['height']:.1f} mV at the centre, crossings within "
                   f"{100 * found['crossing_spread_ui']:.1f} % of a unit interval")
    axes.grid(alpha=0.3)
    save(plot, figure, path)


def draw_conditions(plot, found, path):
    figure, (temperature, supply) = plot.subplots(1, 2, figsize=(6.4, 3.4), sharey=True)
    temperature.plot(found["temperature"], [1e3 * value for value in found["vod_temperature"]], linewidth=1)
    temperature.axvline(found["temp"], color="0.5", linestyle=":")
    temperature.set_xlabel(f"temperature (C), supply {found['vdd']:g} V")
    temperature.set_ylabel("Vod (mV)")
    supply.plot(found["supply"], [1e3 * value for value in found["vod_supply"]], linewidth=1)
    supply.axvline(found["vdd"], color="0.5", linestyle=":")
    supply.set_xlabel(f"supply (V), {found['temp']:g} C")
    for axes in (temperature, supply):
        axes.axhspan(495, 505, color="0.9", label="495 to 505 mV")
        axes.grid(alpha=0.3)
    temperature.legend(loc="lower right")
    figure.suptitle(f"Vod without recalibration at code {found['code']}, found at tt, {found['temp']:g} C, "
                    f"{found['vdd']:g} V, Iref 100 uA, 50 ohm:\nvod_conditions at tt ({SCHEMATIC})", fontsize=8)
    save(plot, figure, path)


# run list

def model_source(record):
    """The commit line of the model record."""
    found = re.search(r"run on commit (\S+) with (\d+) uncommitted changed files", Path(record).read_text())
    if not found:
        raise MeasurementError(f"{record}: no commit line")
    return f"commit {found.group(1)} with {found.group(2)} uncommitted changed files"


def command(out, name):
    path = Path(out) / f"{name}.cmd"
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    return path.read_text().strip()


def write_runs(out, doc, source, names):
    rows = [
        ("datasheet_vod_code.png", [f"code_sweep_{corner}" for corner in CORNERS], SCHEMATIC, source),
        ("datasheet_calibration.png", [f"calibrate_{start}" for start in START_CODES],
         SCHEMATIC + ", controller RTL in Icarus", source),
        ("datasheet_eye.png", ["transmit_tt"], SCHEMATIC, source),
        ("datasheet_drift.png", ["vod_conditions_tt"], SCHEMATIC, source),
    ]
    lines = ["Datasheet runs", "==============", "",
             f"Generated by ``datasheet/plots.py`` from ``make datasheet``, {source}. Each run wrote into",
             "``build/datasheet/NAME``, named after the run.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Plot", "     - Commands", "     - Netlist", "     - Source"]
    for plot, runs, netlist, commit in rows:
        missing = [run for run in runs if run not in names]
        if missing:
            raise MeasurementError(f"{plot}: no run {' '.join(missing)}")
        lines += [f"   * - ``{plot}``", "     - " + " ".join(f"``{command(out, run)}``" for run in runs),
                  f"     - {netlist}", f"     - {commit}"]
    lines += [
        "   * - ``model_vod_histogram.png``", "     - ``make model-records``", "     - model",
        f"     - {model_source(Path(doc) / 'model_records.rst')}",
        "   * - ``trim_array_layout.png``", "     - ``make layout-png``", "     - layout drawn by Magic",
        "     - not recorded",
        "   * - ``abbcal_ctrl_layout.png``", "     - ``make flow-png``", "     - layout from the OpenROAD flow",
        "     - not recorded", ""]
    (Path(doc) / "datasheet_runs.rst").write_text("\n".join(lines))


def main(out, doc):
    out, doc = Path(out), Path(doc)
    source_path = out / "source.txt"
    source = source_path.read_text().strip() if source_path.is_file() else ""
    if not source:
        raise MeasurementError(f"{source_path}: missing or empty")

    sweeps = {corner: vod_at_codes(run_folder(out, f"code_sweep_{corner}", "code_sweep")) for corner in CORNERS}
    runs = {start: calibration(run_folder(out, f"calibrate_{start}", "calibrate")) for start in START_CODES}
    found_eye = eye(run_folder(out, "transmit_tt", "transmit"))
    found_conditions = conditions(run_folder(out, "vod_conditions_tt", "vod_conditions"))

    plot = pyplot()
    draw_vod_code(plot, sweeps, doc / "datasheet_vod_code.png")
    draw_calibration(plot, runs, doc / "datasheet_calibration.png")
    draw_eye(plot, found_eye, doc / "datasheet_eye.png")
    draw_conditions(plot, found_conditions, doc / "datasheet_drift.png")
    names = [path.name for path in out.iterdir() if path.is_dir()]
    write_runs(out, doc, source, names)

    # figures for the datasheet's tables
    for corner, vod in sweeps.items():
        print(f"vod_code_{corner}: {1e3 * vod[0]:.2f} to {1e3 * vod[-1]:.2f} mV")
    for start, run in runs.items():
        print(f"calibrate_{start}: code {run['code_final']} after {run['settle_clocks']} clocks, "
              f"Vod {', '.join(f'{value:.2f}' for value in run['vod_cal_mv'])} mV")
    print(f"eye: height {1e3 * found_eye['height']:.2f} mV, crossings within "
          f"{found_eye['crossing_spread_ui']:.4f} UI")
    for name, scale in (("temperature", "temperature"), ("supply", "supply")):
        vod = found_conditions[f"vod_{name}"]
        print(f"vod_{name}: code {found_conditions['code']}, {1e3 * min(vod):.2f} to {1e3 * max(vod):.2f} mV, "
              f"{1e3 * vod[0]:.2f} at {found_conditions[scale][0]:g}, {1e3 * vod[-1]:.2f} at {found_conditions[scale][-1]:g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(*(sys.argv[1:3] if len(sys.argv) > 2 else ("build/datasheet", "doc"))))
    except MeasurementError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        sys.exit(1)

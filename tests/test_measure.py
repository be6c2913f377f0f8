"""Known-answer tests of the bench measurements in benches/measure.py."""

import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402


def write_table(path, columns):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names, rows = [], [[] for _ in next(iter(columns.values()))]
    for name, values in columns.items():
        if isinstance(values[0], complex):
            names += [name, name]
            for row, value in zip(rows, values):
                row += [value.real, value.imag]
        else:
            names.append(name)
            for row, value in zip(rows, values):
                row.append(value)
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_params(path, params):
    path.write_text("".join(f"{name} {value!r}\n" for name, value in params.items()))


def run(bench, folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), bench, str(folder)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return result.returncode, figures, result.stderr


# code_sweep

T_START, T_CODE = 15e-6, 1e-6


def staircase(vod):
    """Vod held for one code interval each, with a 200 ns linear move between codes."""
    times, values = [0.0, T_START], [vod[0], vod[0]]
    for code, level in enumerate(vod):
        start = T_START + code * T_CODE
        if code:
            times.append(start + 200e-9)
            values.append(level)
        times.append(start + T_CODE)
        values.append(level)
    times.append(T_START + len(vod) * T_CODE + 200e-9)
    values.append(vod[-1])
    return times, values


def sweep_folder(folder, vod):
    times, values = staircase(vod)
    write_table(folder / "code_sweep_wave.txt", {"time": times, "vod": values})
    write_params(folder / "code_sweep_params.txt", {"t_start": T_START, "t_code": T_CODE, "t_before": 20e-9})


def codes_with(small_at, large_at):
    steps = [2.1e-3] * 127
    steps[small_at] = 1.6e-3
    steps[large_at] = 2.7e-3
    vod = [0.4]
    for step in steps:
        vod.append(vod[-1] + step)
    return vod


@pytest.mark.parametrize("small_at, large_at", [(10, 100), (100, 10)])
def test_code_sweep_known_steps(tmp_path, small_at, large_at):
    vod = codes_with(small_at, large_at)
    sweep_folder(tmp_path, vod)
    status, figures, _ = run("code_sweep", tmp_path)
    assert status == 0
    assert figures["vod_code0_mv"] == [pytest.approx(400.0, abs=1e-3)]
    assert figures["vod_code127_mv"] == [pytest.approx(1e3 * vod[-1], abs=1e-3)]
    assert figures["step_min_pct"] == [pytest.approx(0.32, abs=1e-4)]
    assert figures["step_max_pct"] == [pytest.approx(0.54, abs=1e-4)]


def test_code_sweep_reversal_is_negative(tmp_path):
    vod = codes_with(10, 100)
    vod[64:] = [value - 4.2e-3 for value in vod[64:]]
    sweep_folder(tmp_path, vod)
    status, figures, _ = run("code_sweep", tmp_path)
    assert status == 0
    assert figures["step_min_pct"] == [pytest.approx(-0.42, abs=1e-4)]


def test_code_sweep_short_run_fails(tmp_path):
    vod = codes_with(10, 100)[:100]
    sweep_folder(tmp_path, vod)
    status, figures, stderr = run("code_sweep", tmp_path)
    assert status == 1 and not figures
    assert "no data" in stderr


def test_code_sweep_garbled_table_fails(tmp_path):
    sweep_folder(tmp_path, codes_with(10, 100))
    path = tmp_path / "code_sweep_wave.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    status, figures, stderr = run("code_sweep", tmp_path)
    assert status == 1 and not figures
    assert "not a number" in stderr


def test_code_sweep_missing_file_fails(tmp_path):
    sweep_folder(tmp_path, codes_with(10, 100))
    (tmp_path / "code_sweep_params.txt").unlink()
    status, figures, _ = run("code_sweep", tmp_path)
    assert status == 1 and not figures


# transmit

UNIT = 2.5e-9
BITS = [1, 1, 1, 0, 1, 0, 0, 0, 0, 1, 0, 1, 1, 0, 0, 1] * 3
LEVEL = 0.5


def settled(t, dip):
    """Vod between edges: each run starts dip below LEVEL and recovers linearly over two bits."""
    bit = min(max(int(t // UNIT), 0), len(BITS) - 1)
    start = bit
    while start > 0 and BITS[start - 1] == BITS[bit]:
        start -= 1
    age = t - start * UNIT
    amplitude = LEVEL - dip * max(0.0, 1 - age / (2 * UNIT)) if start else LEVEL
    return amplitude if BITS[bit] else -amplitude


def bit_stream(rise, fall, dip=0.0):
    """Vod of BITS with linear edges of full length rise or fall, centred on the bit boundaries."""
    times, values = [], []
    for index in range(int(len(BITS) * UNIT / 5e-12) + 1):
        t = index * 5e-12
        value = settled(t, dip)
        boundary = round(t / UNIT)
        if 0 < boundary < len(BITS) and BITS[boundary] != BITS[boundary - 1]:
            length = rise if BITS[boundary] else fall
            begin, end = boundary * UNIT - length / 2, boundary * UNIT + length / 2
            if begin <= t <= end:
                low, high = settled(begin - 1e-15, dip), settled(end, dip)
                value = low + (t - begin) / length * (high - low)
        times.append(t)
        values.append(value)
    return times, values


def transmit_folder(folder, rise, fall, dip=0.0):
    times, vod = bit_stream(rise, fall, dip=dip)
    write_table(folder / "transmit_wave.txt", {
        "time": times,
        "vod": vod,
        "supply_current": [-11.35e-3] * len(times),
        "load_current": [10e-3 if value > 0 else -10e-3 for value in vod],
        "vsd_source": [0.66 if abs(value) < 0.1 else 0.70 for value in vod],
    })
    write_params(folder / "transmit_params.txt", {"t_from": 15.5 * UNIT, "t_to": 47.5 * UNIT,
                                                  "unit_interval": UNIT})


@pytest.mark.parametrize("rise, fall", [(300e-12, 200e-12), (200e-12, 300e-12)])
def test_transmit_edges_by_direction(tmp_path, rise, fall):
    transmit_folder(tmp_path, rise, fall)
    status, figures, _ = run("transmit", tmp_path)
    assert status == 0
    edges = figures["t2080_ps"]
    assert len(edges) == sum(1 for k in range(16, 48) if BITS[k] != BITS[k - 1])
    rises = [value for value in edges if value == pytest.approx(0.6 * rise * 1e12, abs=0.5)]
    falls = [value for value in edges if value == pytest.approx(0.6 * fall * 1e12, abs=0.5)]
    assert len(rises) + len(falls) == len(edges)
    assert edges[:len(rises)] == rises


def test_transmit_overhead_and_source(tmp_path):
    transmit_folder(tmp_path, 200e-12, 200e-12)
    status, figures, _ = run("transmit", tmp_path)
    assert status == 0
    assert figures["overhead_ma"] == [pytest.approx(1.35, abs=1e-6)]
    assert figures["vsd_source_min_mv"] == [pytest.approx(660.0)]


def test_transmit_eye_level(tmp_path):
    transmit_folder(tmp_path, 200e-12, 200e-12, dip=0.02)
    status, figures, _ = run("transmit", tmp_path)
    assert status == 0
    # A single bit ends 0.75 of a bit after its edge, where 0.02 V * (1 - 0.375) is still missing.
    assert figures["eye_level_pct"] == [pytest.approx(100 * (0.5 - 0.02 * 0.625) / 0.5, abs=0.05)]


def test_transmit_flat_output_fails(tmp_path):
    transmit_folder(tmp_path, 200e-12, 200e-12)
    path = tmp_path / "transmit_wave.txt"
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    text = [lines[0]] + [" ".join([row[0], " 4.9e-01"] + row[2:]) for row in rows]
    path.write_text("\n".join(text) + "\n")
    status, figures, stderr = run("transmit", tmp_path)
    assert status == 1 and not figures
    assert "sign" in stderr


def test_transmit_missing_column_fails(tmp_path):
    transmit_folder(tmp_path, 200e-12, 200e-12)
    path = tmp_path / "transmit_wave.txt"
    path.write_text(path.read_text().replace("load_current", "load_voltage", 1))
    status, figures, stderr = run("transmit", tmp_path)
    assert status == 1 and "no column load_current" in stderr


# loop gains

def two_pole(frequency, gain, pole_1, pole_2):
    s = 1j * frequency
    return gain / ((1 + s / pole_1) * (1 + s / pole_2))


def frequencies():
    return [10 ** (exponent / 50) for exponent in range(0, 50 * 9 + 1)]


def expected_margin():
    # Gain 1e4 with poles at 100 Hz and 1 MHz: unity where x^4 + x^2 = 1, x = f / 1 MHz.
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    return 180 - math.degrees(math.atan(x * 1e4)) - math.degrees(math.atan(x))


@pytest.mark.parametrize("loading", [0.3, -0.2])
def test_cmfb_loop_middlebrook(tmp_path, loading):
    voltage_ratios, current_ratios = [], []
    for frequency in frequencies():
        loop = two_pole(frequency, 1e4, 100, 1e6)
        voltage = loop * (1 + loading) + loading
        voltage_ratios.append(voltage)
        current_ratios.append((1 + 2 * loop + loop * voltage) / (voltage - loop))
    write_table(tmp_path / "cmfb_loop_ratios.txt", {
        "frequency": frequencies(), "voltage_ratio": voltage_ratios, "current_ratio": current_ratios})
    status, figures, _ = run("cmfb_loop", tmp_path)
    assert status == 0
    assert figures["pm_deg"] == [pytest.approx(expected_margin(), abs=0.2)]
    assert figures["f_unity_mhz"] == [pytest.approx(0.786, abs=0.005)]


def comp_nodes(folder, loop):
    # V5 follows the amplifier; V6 carries the test signal, V6 - V5 is the amplifier input.
    v5 = [value / (1 + value) for value in loop]
    v6 = [1 + 0j] * len(loop)
    write_table(folder / "comp_loop_nodes.txt", {"frequency": frequencies(), "v5": v5, "v6": v6})


def test_comp_loop_known_margin(tmp_path):
    comp_nodes(tmp_path, [two_pole(f, 1e4, 100, 1e6) for f in frequencies()])
    status, figures, _ = run("comp_loop", tmp_path)
    assert status == 0
    assert figures["pm_deg"] == [pytest.approx(expected_margin(), abs=0.2)]


def test_comp_loop_lower_margin_with_closer_pole(tmp_path):
    comp_nodes(tmp_path, [two_pole(f, 1e4, 100, 0.5e6) for f in frequencies()])
    status, figures, _ = run("comp_loop", tmp_path)
    assert status == 0
    assert figures["pm_deg"][0] < expected_margin() - 10


def test_comp_loop_positive_feedback_fails(tmp_path):
    comp_nodes(tmp_path, [-two_pole(f, 1e4, 100, 1e6) for f in frequencies()])
    status, figures, stderr = run("comp_loop", tmp_path)
    assert status == 1 and "not negative feedback" in stderr


def test_loop_that_never_crosses_fails(tmp_path):
    comp_nodes(tmp_path, [two_pole(f, 1e4, 1e9, 1e10) for f in frequencies()])
    status, figures, stderr = run("comp_loop", tmp_path)
    assert status == 1 and "never falls" in stderr


# calibrate

def calibrate_folder(folder, stop, code, vod_high, vod_low, flag="done"):
    step = 50e-9
    times = [index * step for index in range(int((stop + 8.2e-6) / step) + 1)]
    vdd = 1.8

    def level(t, at):
        return vdd if t >= at else 0.0

    columns = {"time": times}
    columns["vod"] = [vod_high if (t % 4e-6) < 2e-6 else -vod_low for t in times]
    columns["done"] = [level(t, stop) if flag == "done" else 0.0 for t in times]
    columns["fail"] = [level(t, stop) if flag == "fail" else 0.0 for t in times]
    for bit in range(7):
        columns[f"code{bit}"] = [vdd if code >> bit & 1 else 0.0 for _ in times]
    write_table(folder / "calibrate_wave.txt", columns)
    write_params(folder / "calibrate_params.txt", {"t_wake": 15.25e-6, "t_clock": 1e-6, "t_data": 4e-6, "vdd": vdd})


@pytest.mark.parametrize("vod_high, vod_low", [(0.498, 0.5015), (0.5015, 0.498)])
def test_calibrate_reads(tmp_path, vod_high, vod_low):
    calibrate_folder(tmp_path, 70.3e-6, 47, vod_high, vod_low)
    status, figures, _ = run("calibrate", tmp_path)
    assert status == 0
    assert figures["vod_cal_mv"] == [pytest.approx(1e3 * vod_high), pytest.approx(1e3 * vod_low)]
    assert figures["settle_clocks"] == [56]
    assert figures["code_final"] == [47]


def test_calibrate_fail_counts_clocks(tmp_path):
    calibrate_folder(tmp_path, 175.4e-6, 127, 0.6, 0.6, flag="fail")
    status, figures, _ = run("calibrate", tmp_path)
    assert status == 0
    assert figures["settle_clocks"] == [161]


def test_calibrate_without_end_fails(tmp_path):
    calibrate_folder(tmp_path, 70.3e-6, 47, 0.5, 0.5, flag="none")
    status, figures, stderr = run("calibrate", tmp_path)
    assert status == 1 and "neither done nor fail" in stderr


def test_unknown_bench_is_refused(tmp_path):
    status, _, _ = run("nokit_bench", tmp_path)
    assert status == 2


def test_sample_outside_data_fails():
    with pytest.raises(measure.MeasurementError):
        measure.sample([0.0, 1.0], [0.0, 1.0], 1.5)


def test_complex_columns_are_paired(tmp_path):
    write_table(tmp_path / "table.txt", {"frequency": [1.0, 2.0], "h": [1 + 2j, 3 - 4j]})
    table = measure.read_table(tmp_path / "table.txt", ["frequency", "h.re", "h.im"])
    assert measure.complex_column(table, "h") == [1 + 2j, 3 - 4j]
    assert cmath.isclose(measure.middlebrook(1e6, 1e9), 1e6, rel_tol=1e-2)

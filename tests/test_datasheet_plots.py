"""The datasheet plots' readers: the eye fold, the code trajectory and the sweep tables."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/datasheet"

# loaded by path under its own name, because other folders have plotting scripts too
spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "datasheet/plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)
measure = plots.measure
MeasurementError = plots.MeasurementError

UNIT = 1e-9


def eye_wave():
    table = measure.read_table(CASES / "eye_wave.txt", ["time", "vod"])
    return table["time"], table["vod"]


# eye: 1 ns bits with 0.2 ns edges centred 0.3 ns into each interval, 0.5 V either way, except one
# bit that droops to 0.45 V and makes its falling edge cross 0.0053 ns early

def test_eye_phase_and_spread():
    times, vod = eye_wave()
    phase, spread = plots.eye_phase(times, vod, 0, 10e-9, UNIT)
    late = 0.2 * 0.45 / 0.95 - 0.1
    assert phase == pytest.approx(0.3 + late / 7, abs=1e-4)
    assert spread == pytest.approx(-late, abs=1e-6)


def test_eye_opening():
    times, vod = eye_wave()
    found = plots.eye_opening(times, vod, 0, 10e-9, UNIT)
    assert found["height"] == pytest.approx(0.95, abs=1e-6)


def test_fold_puts_the_crossings_at_half_and_one_and_a_half():
    times, vod = eye_wave()
    phase, _ = plots.eye_phase(times, vod, 0, 10e-9, UNIT)
    traces = plots.fold_eye(times, vod, 0, 10e-9, UNIT)
    points = [(x, v) for positions, values in traces for x, v in zip(positions, values)]
    assert len(points) == sum(1 for t in times if t <= 10e-9)
    assert all(0 <= x < 2 for x, _ in points)

    # 0.1 ns after the rising edge at 3.3 ns, and 0.1 ns before the falling edge at 1.3 ns
    assert (pytest.approx(1.6 + 0.3 - phase, abs=1e-6), 0.5) in points
    assert (pytest.approx(1.4 + 0.3 - phase, abs=1e-6), 0.5) in points
    assert (pytest.approx(1.6 + 0.3 - phase, abs=1e-6), -0.5) in points

    # every edge's corners lie 0.1 UI from a crossing, less the drooping bit's offset
    edges = [x for x, _ in points[1:]]
    assert all(min(abs(x - 0.5), abs(x - 1.5)) == pytest.approx(0.1, abs=0.006) for x in edges)


def test_eye_without_crossings_fails():
    times, vod = eye_wave()
    with pytest.raises(MeasurementError, match="zero crossings"):
        plots.fold_eye(times, [abs(v) for v in vod], 0, 10e-9, UNIT)


def test_eye_missing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        plots.eye(tmp_path)


# code trajectory: wake at 1 us, 1 us clocks, the code 66, 65, 64, 63 changing half a clock after each read

def calibrate_wave(path=CASES / "calibrate_wave.txt"):
    return measure.read_table(path, ["time"] + [f"code{bit}" for bit in range(7)])


def test_code_trajectory():
    wave = calibrate_wave()
    codes = plots.code_trajectory(wave["time"], [wave[f"code{bit}"] for bit in range(7)], 1e-6, 1e-6, 1.8)
    assert codes == [66, 65, 64, 63, 63]


def test_code_trajectory_bit_between_levels_fails(tmp_path):
    text = (CASES / "calibrate_wave.txt").read_text().replace(
        " 2.5e-06     0.4878 0     0     1.8 ", " 2.5e-06     0.4878 0     0     0.9 ")
    (tmp_path / "wave.txt").write_text(text)
    wave = calibrate_wave(tmp_path / "wave.txt")
    with pytest.raises(MeasurementError, match="code bit 0 at clock 1"):
        plots.code_trajectory(wave["time"], [wave[f"code{bit}"] for bit in range(7)], 1e-6, 1e-6, 1.8)


def test_code_trajectory_needs_seven_bits():
    wave = calibrate_wave()
    with pytest.raises(MeasurementError, match="6 code bits"):
        plots.code_trajectory(wave["time"], [wave[f"code{bit}"] for bit in range(6)], 1e-6, 1e-6, 1.8)


# temperature and supply tables

def test_conditions():
    found = plots.conditions(CASES / "conditions")
    assert (found["code"], found["temp"], found["vdd"]) == (63, 25, 1.8)
    assert found["temperature"][0] == -40 and found["temperature"][-1] == 85
    assert found["vod_temperature"][0] == pytest.approx(0.498) and found["vod_temperature"][-1] == pytest.approx(0.503)
    assert found["supply"][0] == 1.62 and found["supply"][-1] == 1.98
    assert found["vod_supply"][0] == pytest.approx(0.496) and found["vod_supply"][-1] == pytest.approx(0.501)


def test_sweep_short_of_its_range_fails(tmp_path):
    lines = (CASES / "conditions/vod_temperature.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasurementError, match="-40 to 53.75"):
        plots.read_sweep(tmp_path / "short.txt", "temp-sweep", -40, 85)


def test_sweeps_swapped_fail(tmp_path):
    folder = tmp_path / "conditions"
    shutil.copytree(CASES / "conditions", folder)
    (folder / "vod_supply.txt").write_text((CASES / "conditions/vod_temperature.txt").read_text())
    with pytest.raises(MeasurementError, match="no column v-sweep"):
        plots.conditions(folder)


def test_sweep_garbled_fails(tmp_path):
    text = (CASES / "conditions/vod_supply.txt").read_text().replace("4.99000000e-01", "4.99O00000e-01")
    (tmp_path / "garbled.txt").write_text(text)
    with pytest.raises(MeasurementError, match="not a number"):
        plots.read_sweep(tmp_path / "garbled.txt", "v-sweep", 1.62, 1.98)


def test_conditions_missing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        plots.conditions(tmp_path)

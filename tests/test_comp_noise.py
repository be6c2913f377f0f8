"""Known-answer tests of the comparator noise figures and record in noise/comp_noise.py."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "noise"))

import comp_noise  # noqa: E402
from measure import MeasurementError  # noqa: E402

KT = 1.380649e-23 * 298.15


def decades(low, high, per_decade=20):
    count = round(per_decade * math.log10(high / low))
    return [low * 10 ** (i / per_decade) for i in range(count + 1)]


def write_table(path, columns):
    names = list(columns)
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")


PHASES = {
    "phase1": {"s1a": 1.8, "s1b": 1.8, "s1c": 1.8, "s2": 0.0, "s2_b": 1.8, "share": 0.0},
    "phase2": {"s1a": 0.0, "s1b": 0.0, "s1c": 0.0, "s2": 1.8, "s2_b": 0.0, "share": 0.0},
}

PHASE1_TOTALS = {
    "onoise_total": 100e-6,
    "onoise_total_r.xc.xr2.rbody": 30e-6,
    "onoise_total_r.xc.xr2.rhead": 40e-6,
    "onoise_total_r.xc.xr2.rbody_thermal": 30e-6,
    "onoise_total.m.xc.xm9.msky130_fd_pr__pfet_01v8_lvt": 60e-6,
}
PHASE2_TOTALS = {
    "onoise_total": 1e-3,
    "onoise_total_r.xc.xr2.rbody": 0.0,
    "onoise_total_r.xc.xr2.rhead": 100e-6,
}


def run_folder(folder, pole=5e6, coupling=0.5, switches=PHASES, totals=(PHASE1_TOTALS, PHASE2_TOTALS),
               noise_gain=3000, log="Dynamic gmin stepping completed\n"):
    """A run folder as noise/comp_noise.sp writes it: first stage of gain 4 with one pole, gain 3000
    to the second-stage output, flat densities of 20 nV (phase I, to 100 MHz) and 50 nV (phase II),
    V6 of 2 pF and V5 of 1 pF at 25 C."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log)
    params = {"temperature": 25, "vdd": 1.8, "c_v6_first": 0.9e-12, "c_v6_second": 0.9e-12, "c_v6_wire": 0.2e-12,
              "c_v5": 0.95e-12, "c_v5_wire": 0.05e-12}
    for phase, levels in switches.items():
        params.update({f"{phase}_{switch}": level for switch, level in levels.items()})
    (folder / "comp_noise_params.txt").write_text("".join(f"{name} {value!r}\n" for name, value in params.items()))

    frequency = decades(1e3, 1e10)
    write_table(folder / "comp_noise_gain.txt", {
        "frequency": frequency,
        "gain": [4 / math.sqrt(1 + (f / pole) ** 2) for f in frequency],
        "coupling": [coupling] * len(frequency),
        "gain_out": [3000 / math.sqrt(1 + (f / 1e4) ** 2) for f in frequency],
    })
    phase1 = decades(1e3, 1e8)
    write_table(folder / "comp_noise_phase1.txt", {"frequency": phase1, "onoise_spectrum": [20e-9] * len(phase1)})
    write_table(folder / "comp_noise_phase2.txt", {
        "frequency": frequency,
        "inoise_spectrum": [50e-9] * len(frequency),
        "onoise_spectrum": [50e-9 * noise_gain / math.sqrt(1 + (f / 1e4) ** 2) for f in frequency],
    })
    for phase, values in zip(("phase1", "phase2"), totals):
        (folder / f"comp_noise_{phase}_totals.txt").write_text(
            "".join(f"{name} = {value:e}\n" for name, value in values.items()))
    return folder


# integration and bandwidth

def test_flat_density():
    frequency = decades(1e3, 1e7)
    found = comp_noise.integrate(frequency, [10e-9] * len(frequency), 1e3, 1.001e6)
    assert found == pytest.approx(10e-6, rel=1e-6)


def test_flicker_density():
    # 1/f power of 1e-12 V2 at 1 Hz: 1e-12 ln(1000) over 1 kHz to 1 MHz
    frequency = decades(1e2, 1e8)
    density = [math.sqrt(1e-12 / f) for f in frequency]
    found = comp_noise.integrate(frequency, density, 1e3, 1e6)
    assert found == pytest.approx(math.sqrt(1e-12 * math.log(1000)), rel=5e-3)


def test_band_outside_the_run_fails():
    frequency = decades(1e3, 1e7)
    with pytest.raises(MeasurementError):
        comp_noise.integrate(frequency, [10e-9] * len(frequency), 1e3, 2e7)


@pytest.mark.parametrize("pole", [2e6, 7.5e6])
def test_single_pole_bandwidth(pole):
    frequency = decades(1e3, 1e10)
    gain = [4 / math.sqrt(1 + (f / pole) ** 2) for f in frequency]
    assert comp_noise.bandwidth(frequency, gain) == pytest.approx(pole, rel=5e-3)


def test_bandwidth_takes_the_first_fall():
    frequency = [1e3, 1e4, 1e5, 1e6, 1e7]
    assert comp_noise.bandwidth(frequency, [4, 2, 4, 2, 1]) == pytest.approx(
        1e3 * 10 ** (math.log(4 / (4 / math.sqrt(2))) / math.log(2)), rel=1e-9)
    assert comp_noise.bandwidth(frequency, [4, 4, 4, 2, 4]) < 1e6


def test_bandwidth_without_gain_fails():
    frequency = [1e3, 1e4, 1e5]
    with pytest.raises(MeasurementError):
        comp_noise.bandwidth(frequency, [0.5, 0.2, 0.1])
    with pytest.raises(MeasurementError):
        comp_noise.bandwidth(frequency, [4, 4, 3.5])


# figures of one run

def test_figures_known_answer(tmp_path):
    found = dict(comp_noise.figures(run_folder(tmp_path / "run")))
    band = math.pi / 2 * 5e6
    phase2 = 50e-9 * math.sqrt(band - 1e3)
    phase1 = 20e-9 * math.sqrt(1e8 - 1e3) / 0.5
    assert found["first_stage_mhz"] == pytest.approx(5.0, rel=5e-3)
    assert found["noise_band_mhz"] == pytest.approx(band / 1e6, rel=5e-3)
    assert found["coupling"] == pytest.approx(0.5)
    assert found["density_1mhz_nv"] == pytest.approx(50.0, rel=1e-6)
    assert found["phase2_uv"] == pytest.approx(1e6 * phase2, rel=5e-3)
    assert found["phase1_uv"] == pytest.approx(1e6 * phase1, rel=1e-6)
    assert found["total_uv"] == pytest.approx(1e6 * math.hypot(phase1, phase2), rel=5e-3)
    assert found["total_3sigma_mv"] == pytest.approx(3e3 * math.hypot(phase1, phase2), rel=5e-3)


def test_ktc_known_answer(tmp_path):
    found = dict(comp_noise.figures(run_folder(tmp_path / "run")))
    assert found["c_v6_pf"] == pytest.approx(2.0)
    assert found["c_v5_pf"] == pytest.approx(1.0)
    assert found["ktc_v6_uv"] == pytest.approx(1e6 * math.sqrt(KT / 2e-12), rel=1e-6)
    assert found["ktc_v5_uv"] == pytest.approx(1e6 * math.sqrt(KT / 1e-12), rel=1e-6)
    assert found["ktc_vod_uv"] == pytest.approx(1e6 * math.sqrt(KT / 2e-12 + KT / 1e-12) / 0.5, rel=1e-6)


def test_poly_resistor_share(tmp_path):
    found = dict(comp_noise.figures(run_folder(tmp_path / "run")))
    assert found["poly_phase1_uv"] == pytest.approx(50.0, rel=1e-6)
    assert found["poly_phase1_pct"] == pytest.approx(25.0, rel=1e-6)
    assert found["poly_phase2_uv"] == pytest.approx(100.0, rel=1e-6)
    assert found["poly_phase2_pct"] == pytest.approx(1.0, rel=1e-6)


def test_silent_poly_resistor_fails(tmp_path):
    silent = {name: 0.0 if "_r." in name else value for name, value in PHASE1_TOTALS.items()}
    quiet = {name: 0.0 if "_r." in name else value for name, value in PHASE2_TOTALS.items()}
    with pytest.raises(MeasurementError, match="without noise"):
        comp_noise.figures(run_folder(tmp_path / "run", totals=(silent, quiet)))


def test_no_comparator_resistor_fails(tmp_path):
    renamed = [{name.replace("r.xc.", "r.xbias."): value for name, value in totals.items()}
               for totals in (PHASE1_TOTALS, PHASE2_TOTALS)]
    with pytest.raises(MeasurementError, match="comparator"):
        comp_noise.figures(run_folder(tmp_path / "run", totals=renamed))


@pytest.mark.parametrize("phase, switch, level", [("phase2", "s1b", 1.8), ("phase1", "s2", 1.8),
                                                  ("phase1", "s2_b", 0.0)])
def test_switch_in_the_wrong_state_fails(tmp_path, phase, switch, level):
    switches = {name: dict(levels) for name, levels in PHASES.items()}
    switches[phase][switch] = level
    with pytest.raises(MeasurementError, match=f"{phase}: {switch}"):
        comp_noise.figures(run_folder(tmp_path / "run", switches=switches))


def test_failed_operating_point_fails(tmp_path):
    log = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
    with pytest.raises(MeasurementError, match="did not converge"):
        comp_noise.figures(run_folder(tmp_path / "run", log=log))


@pytest.mark.parametrize("noise_gain", [2900, 3100])
def test_noise_run_off_the_ac_operating_point_fails(tmp_path, noise_gain):
    with pytest.raises(MeasurementError, match="in the ac run"):
        comp_noise.figures(run_folder(tmp_path / "run", noise_gain=noise_gain))


def test_coupling_above_one_fails(tmp_path):
    with pytest.raises(MeasurementError, match="coupling"):
        comp_noise.figures(run_folder(tmp_path / "run", coupling=1.2))


def test_missing_totals_fail(tmp_path):
    folder = run_folder(tmp_path / "run")
    (folder / "comp_noise_phase2_totals.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        comp_noise.figures(folder)


def test_garbled_spectrum_fails(tmp_path):
    folder = run_folder(tmp_path / "run")
    path = folder / "comp_noise_phase2.txt"
    path.write_text(path.read_text().replace("5.0000000000e-08", "nan", 1))
    with pytest.raises(MeasurementError):
        comp_noise.figures(folder)


def test_command_fails_on_an_empty_folder(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "noise" / "comp_noise.py"), "measure", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert not result.stdout


# record

def record_folder(tmp_path, corners=comp_noise.CORNERS, source=True):
    folder = tmp_path / "noise"
    for number, corner in enumerate(corners):
        run_folder(folder / corner / "spec" / "comp_noise" / corner, pole=(2 + number) * 1e6)
    if source:
        (folder / "source.txt").write_text("commit " + "0123456789abcdef" * 2 + "01234567\nchanges 2\n")
    return folder


def test_record_names_the_run_and_each_corner(tmp_path):
    text = comp_noise.record(record_folder(tmp_path))
    assert "Generated by ``noise/comp_noise.py``" in text
    assert "run on commit 0123456 with 2 uncommitted changed files" in text
    table = text[text.index("* - Figure"):]
    assert [line.split("- ")[1] for line in table.splitlines()[1:4]] == list(comp_noise.CORNERS)
    bandwidths = table.split("First-stage 3 dB bandwidth, phase II (MHz)\n")[1].splitlines()[:3]
    assert [line.split("- ")[1] for line in bandwidths] == ["2.00", "3.00", "4.00"]


def test_record_without_source_fails(tmp_path):
    with pytest.raises(MeasurementError, match="source.txt"):
        comp_noise.record(record_folder(tmp_path, source=False))


def test_record_with_a_corner_missing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        comp_noise.record(record_folder(tmp_path, corners=("tt", "ff_hot")))

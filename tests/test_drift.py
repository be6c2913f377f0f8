"""The drift bench's code search and leakage reads, run as the bench deck on stand-in cells."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from stub_deck import run_deck  # noqa: E402

STUBS = Path(__file__).resolve().parent / "cases"
KIT_CELLS = ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELLS = ("ref_mirror", "gate_bus", "main_source", "trim_array", "predriver", "hbridge", "sense_res",
         "cmfb_amp", "sink")


def drift(tmp_path, leak, slope, temp, cells=CELLS):
    """Run benches/drift.sp on the stand-ins at temp; return its printed figures by name, in order."""
    known = f".param stub_leak={leak} stub_slope={slope}\n.temp {temp}"
    log = run_deck(tmp_path, "drift", cells, known,
                   replace=[(KIT_CELLS, f".include {STUBS / 'array_steps' / 'inverters.spice'}")])
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log, flags=re.MULTILINE):
        figures.setdefault(name, []).append(float(value))
    return figures, log


def vod(code, leak):
    return 50 * (8e-3 + 42e-6 * code + leak * (127 - code) / 127)


def test_leakage_at_three_temperatures(tmp_path):
    # 20 uA at -40 C and 0.4 uA more for each degree: 46 uA at 25 C, 70 uA at 85 C
    found, log = drift(tmp_path, 20e-6, 0.4e-6, 25)
    assert found["leak_code0_ua"] == pytest.approx([46.0], abs=1e-3), log[-2000:]
    assert found["leak_code0_cold_ua"] == pytest.approx([20.0], abs=1e-3)
    assert found["leak_code0_hot_ua"] == pytest.approx([70.0], abs=1e-3)
    assert found["array_code127_ua"] == pytest.approx([127 * 42.0], abs=1e-3)


def test_code_found_with_the_leakage(tmp_path):
    # At 25 C code 45 gives 495.98 mV and code 46 gives 498.07 mV, the first at or above 497 mV.
    found, log = drift(tmp_path, 20e-6, 0.4e-6, 25)
    assert found["code_cal"] == [46], log[-2000:]
    expected = [100 * (vod(46, leak) - 0.5) / 0.5 for leak in (46e-6, 20e-6, 70e-6)]
    assert found["vod_error_pct"] == pytest.approx(expected, abs=1e-4)


def test_leakage_falling_with_temperature(tmp_path):
    # 80 uA at -40 C and 0.5 uA less for each degree: 60 uA at 0 C, 17.5 uA at 85 C
    found, log = drift(tmp_path, 80e-6, -0.5e-6, 0)
    assert found["leak_code0_ua"] == pytest.approx([60.0], abs=1e-3), log[-2000:]
    assert found["leak_code0_cold_ua"] == pytest.approx([80.0], abs=1e-3)
    assert found["leak_code0_hot_ua"] == pytest.approx([17.5], abs=1e-3)


def test_missing_array_prints_no_leakage(tmp_path):
    found, log = drift(tmp_path, 20e-6, 0.4e-6, 25, cells=CELLS[:3] + CELLS[4:])
    assert "leak_code0_ua" not in found
    assert "array_code127_ua" not in found

"""The comp_offset flip search, run as the bench deck on ideal comparators with known offsets."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from stub_deck import run_deck  # noqa: E402

CELLS = ("ref_mirror", "phase_gen", "sc_comparator")


def search(tmp_path, upper, lower, smp_level=1.8):
    """Run benches/comp_offset.sp with the stand-in cells; return its figures and its log."""
    known = f".param stub_offset_upper={upper} stub_offset_lower={lower} stub_smp_level={smp_level}"
    log = run_deck(tmp_path, "comp_offset", CELLS, known)
    figures = {name: float(value) for name, value in
               re.findall(r"^(offset_\w+_mv) = (\S+)$", log, flags=re.MULTILINE)}
    return figures, log


@pytest.mark.parametrize("upper, lower", [(0.7e-3, -0.35e-3), (-0.35e-3, 0.7e-3)])
def test_known_offsets(tmp_path, upper, lower):
    figures, log = search(tmp_path, upper, lower)
    assert set(figures) == {"offset_upper_mv", "offset_lower_mv"}, log[-2000:]
    assert figures["offset_upper_mv"] == pytest.approx(1e3 * upper, abs=0.01)
    assert figures["offset_lower_mv"] == pytest.approx(1e3 * lower, abs=0.01)


def test_missing_strobe_gives_no_figure(tmp_path):
    figures, log = search(tmp_path, 0.7e-3, -0.35e-3, smp_level=0)
    assert not figures
    assert "smp edge missing" in log

"""The array_steps step extraction, run as the bench deck on an ideal array with known steps."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from stub_deck import run_deck  # noqa: E402

STUBS = Path(__file__).resolve().parent / "cases" / "array_steps"
KIT_CELLS = ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def steps(tmp_path, step, extra=0.0, jump_code=64, base=7e-3, cells=("ref_mirror", "gate_bus", "trim_array")):
    """Run benches/array_steps.sp with the stand-in cells; return the printed steps and the log."""
    known = f".param stub_base={base} stub_step={step} stub_extra={extra} stub_jump_code={jump_code}"
    log = run_deck(tmp_path, "array_steps", cells, known,
                   replace=[(KIT_CELLS, f".include {STUBS / 'inverters.spice'}")])
    return [float(value) for value in re.findall(r"^step_pct = (\S+)$", log, flags=re.MULTILINE)], log


def test_uniform_steps(tmp_path):
    found, log = steps(tmp_path, 45e-6)
    assert len(found) == 127, log[-2000:]
    # 45 uA into 50 ohm is 2.25 mV, 0.45 % of 500 mV.
    assert found == pytest.approx([0.45] * 127, abs=1e-4)


@pytest.mark.parametrize("jump_code, extra", [(64, 10e-6), (10, -10e-6)])
def test_one_odd_step_stands_at_its_code(tmp_path, jump_code, extra):
    found, log = steps(tmp_path, 45e-6, extra=extra, jump_code=jump_code)
    assert len(found) == 127, log[-2000:]
    odd = jump_code - 1  # the step from jump_code - 1 to jump_code
    assert found[odd] == pytest.approx(0.45 + 100 * extra * 50 / 0.5, abs=1e-4)
    others = found[:odd] + found[odd + 1:]
    assert others == pytest.approx([0.45] * 126, abs=1e-4)


def test_missing_array_prints_no_step(tmp_path):
    found, log = steps(tmp_path, 45e-6, cells=("ref_mirror", "gate_bus"))
    assert not found

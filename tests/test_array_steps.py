"""The array_steps step extraction, run as the bench deck on an ideal array with known steps."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STUBS = ROOT / "tests" / "cases" / "array_steps"
KIT_CELLS = ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def steps(tmp_path, step, extra=0.0, jump_code=64, base=7e-3, cells=("ref_mirror", "gate_bus", "trim_array")):
    """Run benches/array_steps.sp with the stand-in cells; return the printed steps and the log."""
    (tmp_path / "benches").mkdir()
    folder = tmp_path / "build" / "xschem"
    folder.mkdir(parents=True)
    for cell in cells:
        shutil.copy(STUBS / f"{cell}.spice", folder / f"{cell}.spice")

    title, rest = (ROOT / "benches" / "array_steps.sp").read_text().split("\n", 1)
    assert KIT_CELLS in rest
    rest = rest.replace(KIT_CELLS, f".include {STUBS / 'inverters.spice'}")
    known = (f".param stub_base={base} stub_step={step} stub_extra={extra} "
             f"stub_jump_code={jump_code}\n")
    deck = tmp_path / "benches" / "array_steps.sp"
    deck.write_text(f"{title}\n{known}{rest}")

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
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

"""Tests of the trim array generator against the committed xschem files."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_trim_array  # noqa: E402

GENERATOR = ROOT / "scripts" / "gen_trim_array.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(GENERATOR), *arguments],
                          capture_output=True, text=True, cwd=ROOT)


def test_committed_files_match():
    result = run("--check")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("name, before, after", [
    ("trim_array.sch", "lab=vsrc", "lab=vsrc_x"),
    ("trim_array.sym", "dir=out", "dir=inout"),
])
def test_changed_copy_is_caught(tmp_path, name, before, after):
    assert run("--out", str(tmp_path)).returncode == 0
    assert run("--check", "--out", str(tmp_path)).returncode == 0

    path = tmp_path / name
    text = path.read_text()
    assert before in text
    path.write_text(text.replace(before, after, 1))
    result = run("--check", "--out", str(tmp_path))
    assert result.returncode != 0
    assert name in result.stderr


def test_check_writes_nothing(tmp_path):
    assert run("--check", "--out", str(tmp_path)).returncode != 0
    assert list(tmp_path.iterdir()) == []


def test_trim_array_junctions():
    # the unit source (fingers of 40 um, two drain and three source stripes) and its switch
    assert gen_trim_array.junctions(160, 4) == pytest.approx((23.2, 34.8, 161.16, 241.74))
    assert gen_trim_array.junctions(6, 1) == pytest.approx((1.74, 1.74, 12.58, 12.58))


def test_trim_array_as_drawn():
    text = gen_trim_array.schematic()
    assert "capa.sym" not in text
    assert text.count("name=Msrc_b") == 127
    assert text.count("name=Msrc_dummy") == 53

"""Tests of the schematic generators against the committed xschem files."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import schematic  # noqa: E402

GENERATORS = [ROOT / "scripts" / "schematic.py", ROOT / "scripts" / "gen_trim_array.py"]


def run(script, *arguments):
    return subprocess.run([sys.executable, str(script), *arguments],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("script", GENERATORS, ids=lambda path: path.name)
def test_committed_files_match(script):
    result = run(script, "--check")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("script, name, before, after", [
    (GENERATORS[0], "ref_mirror.sch", "\nW=8\n", "\nW=9\n"),
    (GENERATORS[0], "main_source.sym", "dir=out", "dir=inout"),
    (GENERATORS[1], "trim_array.sch", "lab=vsrc", "lab=vsrc_x"),
])
def test_changed_copy_is_caught(tmp_path, script, name, before, after):
    assert run(script, "--out", str(tmp_path)).returncode == 0
    assert run(script, "--check", "--out", str(tmp_path)).returncode == 0

    path = tmp_path / name
    text = path.read_text()
    assert before in text
    path.write_text(text.replace(before, after, 1))
    result = run(script, "--check", "--out", str(tmp_path))
    assert result.returncode != 0
    assert name in result.stderr
    assert len(result.stderr.splitlines()) == 1


def test_check_writes_nothing(tmp_path):
    assert run(GENERATORS[0], "--check", "--out", str(tmp_path), "main_source").returncode != 0
    assert list(tmp_path.iterdir()) == []


def test_missing_file_is_caught(tmp_path):
    run(GENERATORS[0], "--out", str(tmp_path), "main_source")
    (tmp_path / "main_source.sym").unlink()
    result = run(GENERATORS[0], "--check", "--out", str(tmp_path), "main_source")
    assert result.returncode != 0
    assert "main_source.sym" in result.stderr


def test_unknown_cell_is_refused(tmp_path):
    assert run(GENERATORS[0], "--out", str(tmp_path), "sense_res").returncode != 0


def test_every_sheet_names_its_source():
    for cell in schematic.CELLS:
        text = schematic.draw(cell)[f"{cell}.sch"]
        assert f"from scripts/cells/{cell}.py" in text


def test_junctions_single_finger():
    # W 8: one drain and one source stripe of 8 um by 0.29 um
    ad, as_, pd, ps = schematic.junctions(8, 1)
    assert ad == pytest.approx(2.32)
    assert as_ == pytest.approx(2.32)
    assert pd == pytest.approx(16.58)
    assert ps == pytest.approx(16.58)


def test_junctions_four_fingers():
    # W 160 nf 4: fingers of 40 um, two drain stripes and three source stripes
    ad, as_, pd, ps = schematic.junctions(160, 4)
    assert ad == pytest.approx(23.2)
    assert as_ == pytest.approx(34.8)
    assert pd == pytest.approx(161.16)
    assert ps == pytest.approx(241.74)


def test_junction_numbers_as_written():
    sheet = schematic.Sheet("probe", [("VDD", "inout")])
    sheet.mos("MD", "pfet_01v8_lvt", "d", "g", "VDD", "VDD", 373, 4, 4, at=(0, 0))
    assert "ad=54.085\npd=374.16\nas=81.1275\nps=561.24\n" in sheet.lines[0]


def test_trim_array_junctions():
    import gen_trim_array
    # the unit source, as in test_junctions_four_fingers, and its switch
    assert gen_trim_array.junctions(160, 4) == pytest.approx((23.2, 34.8, 161.16, 241.74))
    assert gen_trim_array.junctions(6, 1) == pytest.approx((1.74, 1.74, 12.58, 12.58))


def test_trim_array_as_drawn():
    import gen_trim_array
    text = gen_trim_array.schematic()
    assert "capa.sym" not in text
    assert text.count("name=Msrc_b") == 127
    assert text.count("name=Msrc_dummy") == 53

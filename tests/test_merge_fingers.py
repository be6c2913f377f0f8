"""Merging the fingers of an extracted netlist keeps every other line and sums the geometry."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

UNIT = """* unit
.subckt unit VDD vbp out sw
X0 VDD vbp n1 VDD sky130_fd_pr__pfet_01v8_lvt ad=11.6 pd=80.58 as=5.8 ps=40.29 w=40 l=4
X1 n1 vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.29 as=11.6
+ ps=80.58 w=40 l=4
X2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=11.6 pd=80.58 as=7.67k ps=53k w=40 l=4
X3 out sw n1 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.35
X4 VDD vbp n1 VDD sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.29 as=5.8 ps=40.29 w=40 l=2
C0 n1 VDD 12.5f
.ends
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            found[fields[0]] = (fields[1:6], dict(field.split("=") for field in fields[6:]))
    return found


def test_swapped_fingers_merge_and_shorted_dummy_goes():
    merged = devices(merge_fingers.merge(UNIT))
    assert set(merged) == {"X0", "X3", "X4"}
    terminals, params = merged["X0"]
    assert terminals[1] == "vbp" and {terminals[0], terminals[2]} == {"VDD", "n1"}
    assert float(params["w"]) == pytest.approx(80) and params["nf"] == "2"
    side = "ad" if terminals[0] == "VDD" else "as"
    other = "as" if side == "ad" else "ad"
    assert float(params[side]) == pytest.approx(23.2)
    assert float(params[other]) == pytest.approx(11.6)


def test_other_lengths_and_capacitors_stay():
    text = merge_fingers.merge(UNIT)
    assert float(devices(text)["X4"][1]["l"]) == 2
    assert "C0 n1 VDD 12.5f" in text
    assert text.splitlines()[1].startswith(".subckt unit") and ".ends" in text


def test_garbled_device_fails(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text(UNIT.replace("w=6 l=0.35", "w=six l=0.35"))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(source),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1 and "not a number" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1

"""Tests of flow/flow_figures.py on report excerpts in tests/cases/logic_flow."""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic_flow"
SCRIPT = ROOT / "flow" / "flow_figures.py"

# Loaded by path, because model/ has a figures module of its own
spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def read(name):
    return (CASES / name).read_text()


def with_slacks(text, slacks):
    """The timing excerpt with every path of a check and corner given that slack."""
    blocks = re.split(r"\n(?=Startpoint:)", text)
    for index, block in enumerate(blocks):
        delay = re.search(r"^Path Type: (\w+)$", block, re.M)
        corner = re.search(r"^Corner: (\w+)$", block, re.M)
        if delay and corner:
            slack = slacks[(delay.group(1), corner.group(1))]
            state = "MET" if slack >= 0 else "VIOLATED"
            blocks[index] = re.sub(r"-?\d+\.\d+(\s+)slack \(\w+\)", rf"{slack:.4f}\g<1>slack ({state})", block)
    return "\n".join(blocks)


def run(folder, route="route.log", timing="timing.rpt", gates="gates.log"):
    paths = [folder / name for name in (route, timing, gates)]
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                            capture_output=True, text=True)
    figures_printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, figures_printed


@pytest.fixture
def folder(tmp_path):
    for name in ("route.log", "timing.rpt", "gates.log"):
        (tmp_path / name).write_text(read(name))
    return tmp_path


# router

def test_route_reads_the_last_iteration():
    assert figures.route_violations(read("route.log")) == 3


@pytest.mark.parametrize("change", [
    lambda text: text.replace("DRT-0199", "DRT-0000"),
    lambda text: text.replace("Number of violations = 3.", "Number of violations = three."),
    lambda text: text.split("[INFO DRT-0198]")[0],
])
def test_route_fails_on_a_broken_log(change):
    with pytest.raises(ValueError):
        figures.route_violations(change(read("route.log")))


# timing

def test_slack_known_answer():
    assert figures.worst_slack(read("timing.rpt")) == pytest.approx(0.1683, abs=1e-6)


ORDERS = {
    "hold at fast": ({("max", "slow"): 94.1, ("min", "slow"): 0.31, ("max", "fast"): 98.4, ("min", "fast"): 0.12}, 0.12),
    "hold at slow": ({("max", "slow"): 94.1, ("min", "slow"): 0.12, ("max", "fast"): 98.4, ("min", "fast"): 0.31}, 0.12),
    "setup at slow": ({("max", "slow"): -0.25, ("min", "slow"): 0.31, ("max", "fast"): 0.40, ("min", "fast"): 0.12}, -0.25),
    "setup at fast": ({("max", "slow"): 0.40, ("min", "slow"): 0.31, ("max", "fast"): -0.25, ("min", "fast"): 0.12}, -0.25),
}


@pytest.mark.parametrize("case", ORDERS)
def test_slack_takes_the_worst(case):
    slacks, worst = ORDERS[case]
    assert figures.worst_slack(with_slacks(read("timing.rpt"), slacks)) == pytest.approx(worst, abs=1e-6)


def test_slack_takes_the_worst_path_of_a_check():
    slacks = {("max", "slow"): 94.1, ("min", "slow"): 0.31, ("max", "fast"): 98.4, ("min", "fast"): 0.2}
    text = with_slacks(read("timing.rpt"), slacks)
    text = text.replace("0.2000   slack (MET)", "0.0500   slack (MET)", 1)
    assert figures.worst_slack(text) == pytest.approx(0.05, abs=1e-6)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Corner: fast", "Corner: slow"),
    lambda text: text.replace("0.1726   slack (MET)", "slack (MET)"),
    lambda text: text.replace("Path Type: max", "Path Type: "),
    lambda text: "Warning: There are 2 unconstrained endpoints.\n" + text,
    lambda text: "",
])
def test_slack_fails_on_a_broken_report(change):
    with pytest.raises(ValueError):
        figures.worst_slack(change(read("timing.rpt")))


# gate-level testbench

def test_gates_known_answer():
    assert figures.gate_failures(read("gates.log")) == 1


def test_gates_read_the_last_result_line():
    assert figures.gate_failures("3 passed, 0 failed\n" + read("gates.log")) == 1
    assert figures.gate_failures(read("gates.log") + "12 passed, 0 failed\n") == 0


@pytest.mark.parametrize("line", ["12 passed", "0 passed, 0 failed"])
def test_gates_fail_without_a_result(line):
    with pytest.raises(ValueError):
        figures.gate_failures(read("gates.log").replace("12 passed, 1 failed", line))


# command

def test_command_prints_every_figure(folder):
    status, printed = run(folder)
    assert status == 0
    assert printed == {"route_violations": "3", "slack_ns": "0.1683", "gate_failures": "1"}


def test_command_fails_on_a_missing_report(folder):
    (folder / "timing.rpt").unlink()
    status, printed = run(folder)
    assert status != 0
    assert "slack_ns" not in printed
    assert printed["route_violations"] == "3"

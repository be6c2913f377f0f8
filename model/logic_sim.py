#!/usr/bin/env python3
"""logic_sim: the controller's self-checking testbench around the model, in Icarus (signoff command bench)."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLANT = ROOT / "tests/cases/logic_sim/plant.params"
SOURCES = [ROOT / "model/logic_tb.sv", ROOT / "model/abbcal_model.sv"]


class LogicError(Exception):
    pass


def results(log):
    """failures and unknown_outputs from the testbench's last lines."""
    totals = re.findall(r"^(\d+) passed, (\d+) failed$", log, flags=re.MULTILINE)
    unknown = re.findall(r"^unknown_outputs = (\d+)$", log, flags=re.MULTILINE)
    if len(totals) != 1 or len(unknown) != 1:
        raise LogicError("the testbench printed no result")
    passed, failed = (int(value) for value in totals[0])
    if passed == 0:
        raise LogicError("the testbench checked nothing")
    return {"failures": failed, "unknown_outputs": int(unknown[0])}


def simulate(folder, design):
    """Compile the testbench with the controller's design files and run it; return its log."""
    image = Path(folder) / "logic_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in SOURCES + design], check=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+params={PLANT}"], capture_output=True, text=True)
    log = run.stdout + run.stderr
    (Path(folder) / "logic_tb.log").write_text(log)
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_sim"))
    folder.mkdir(parents=True, exist_ok=True)
    found = results(simulate(folder, [ROOT / "rtl/abbcal_ctrl.sv"]))
    print(f"failures = {found['failures']}")
    print(f"unknown_outputs = {found['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LogicError, subprocess.CalledProcessError) as error:
        print(f"logic_sim: {error}", file=sys.stderr)
        sys.exit(1)

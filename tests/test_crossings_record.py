"""The crossings record keeps every figure and row line of the logs, and refuses an empty folder."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "crossings" / "record.py"


def test_record_lists_figures_rows_and_exit(tmp_path):
    (tmp_path / "transmit_ss_hot_low.log").write_text(
        "transmit_ss_hot_low: signoff sim crossings/abbcal_crossings.toml transmit --corner ss_hot_low\n"
        "transmit ss_hot_low: overhead_ma=1.2, t2080_ps=150..210\n"
        "row transition, missed on the schematic: 612 ps (at most 500) at ss_hot_low\n"
        "exit 1\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "- transmit ss_hot_low: overhead_ma=1.2, t2080_ps=150..210" in result.stdout
    assert "- row transition, missed on the schematic: 612 ps" in result.stdout
    assert "(exit 1)" in result.stdout


def test_log_without_figures_says_so(tmp_path):
    (tmp_path / "calibrate_ss_hot_low.log").write_text("calibrate_ss_hot_low: signoff sim x calibrate\nexit 2\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert "no figure printed" in result.stdout and "(exit 2)" in result.stdout


def test_empty_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1

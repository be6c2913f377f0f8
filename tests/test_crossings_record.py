"""The crossings record keeps every figure and row line of the logs, names the commit, and refuses an
empty folder or a run without its source record."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "crossings" / "record.py"


COMMIT = "0123456789abcdef0123456789abcdef01234567"


def write_source(folder, changes=0, commit=COMMIT):
    (folder / "source.txt").write_text(f"commit {commit}\nchanges {changes}\n")


def test_record_lists_figures_rows_and_exit(tmp_path):
    write_source(tmp_path)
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
    assert "run on commit 0123456 with no uncommitted change" in result.stdout


def test_uncommitted_changes_are_named(tmp_path):
    write_source(tmp_path, changes=3)
    (tmp_path / "comp_loop_tt.log").write_text("comp_loop_tt: signoff sim x comp_loop\nexit 0\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert "with 3 uncommitted changed files" in result.stdout


def test_missing_or_garbled_source_fails(tmp_path):
    (tmp_path / "comp_loop_tt.log").write_text("comp_loop_tt: signoff sim x comp_loop\nexit 0\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1 and "source.txt" in result.stderr
    write_source(tmp_path, commit="not-a-hash")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1


def test_log_without_figures_says_so(tmp_path):
    write_source(tmp_path)
    (tmp_path / "calibrate_ss_hot_low.log").write_text("calibrate_ss_hot_low: signoff sim x calibrate\nexit 2\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert "no figure printed" in result.stdout and "(exit 2)" in result.stdout


def test_empty_folder_fails(tmp_path):
    write_source(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1

"""Run a bench deck on stand-in cells from tests/cases, with known parameters put after its title."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_deck(tmp_path, bench, cells, known, replace=()):
    """Copy the stand-ins of cells into build/xschem, write benches/BENCH.sp with the line known after
    its title and each (old, new) of replace applied, run it in ngspice, and return its log."""
    stubs = ROOT / "tests" / "cases" / bench
    (tmp_path / "benches").mkdir()
    folder = tmp_path / "build" / "xschem"
    folder.mkdir(parents=True)
    for cell in cells:
        shutil.copy(stubs / f"{cell}.spice", folder / f"{cell}.spice")

    title, rest = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    for old, new in replace:
        assert old in rest, old
        rest = rest.replace(old, new)
    deck = tmp_path / "benches" / f"{bench}.sp"
    deck.write_text(f"{title}\n{known}\n{rest}")

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            capture_output=True, text=True, timeout=600)
    return result.stdout + result.stderr

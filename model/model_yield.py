#!/usr/bin/env python3
"""model_yield: calibration yield of the model over load, supply, Iref, start code and mismatch
(signoff command bench)."""

import os
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import figures  # noqa: E402
from agreement import compile_model  # noqa: E402
from blocks import BlockError, measure  # noqa: E402

DRAWS = 10000
DRAW_SEED = 20261225
COMPARATOR_SEEDS = range(101, 113)
UNIT_SEEDS = (201, 202)


def main():
    at = blocks.corner()
    folder = at["folder"]
    workers = int(os.environ.get("MODEL_WORKERS", "3"))

    decks = blocks.parameter_decks(at)
    for seed in COMPARATOR_SEEDS:
        decks[f"comparator_{seed}"] = blocks.comparator_deck(at, seed)
    for seed in UNIT_SEEDS:
        decks[f"units_{seed}"] = blocks.units_deck(at, seed)
    logs = blocks.run_all(folder, decks, workers)
    values = blocks.parameters(at, logs, folder)

    # comparator offset spread over the seeds
    offsets = [blocks.parse_comparator(logs[f"comparator_{seed}"], charge=False) for seed in COMPARATOR_SEEDS]
    upper = [offset["offset_upper_mv"] / 1e3 for offset in offsets]
    lower = [offset["offset_lower_mv"] / 1e3 for offset in offsets]
    if len(set(upper)) == 1 or len(set(lower)) == 1:
        raise BlockError("comparator offsets equal at every seed: the mismatch draw did not take effect")

    # unit spread from one mismatch operating point; the second seed proves that the draw took effect
    units = [blocks.parse_units(logs[f"units_{seed}"]) for seed in UNIT_SEEDS]
    if units[0] == units[1]:
        raise BlockError("unit currents equal at two seeds: the mismatch draw did not take effect")
    unit_sigma = statistics.stdev(units[0]) / statistics.mean(units[0])

    params = folder / "model_params.txt"
    blocks.write_parameters(params, values, f"block runs at {at['name']}")
    image = compile_model(folder)
    result = subprocess.run(
        ["vvp", "-n", str(image), f"+params={params}", "+mode=yield", f"+draws={DRAWS}", f"+seed={DRAW_SEED}",
         f"+unit_sigma={unit_sigma}", f"+os_hi_sigma={statistics.stdev(upper)}",
         f"+os_lo_sigma={statistics.stdev(lower)}"],
        capture_output=True, text=True, check=True)
    (folder / "yield_draws.txt").write_text(result.stdout)
    found = figures.yield_figures(result.stdout, DRAWS)

    print(f"unit_sigma_pct = {100 * unit_sigma:.4f}")
    print(f"offset_upper_sigma_mv = {1e3 * statistics.stdev(upper):.4f}")
    print(f"offset_lower_sigma_mv = {1e3 * statistics.stdev(lower):.4f}")
    print(f"draws = {DRAWS}")
    print(f"misses = {found['misses']}")
    print(f"yield_point_pct = {found['yield_point_pct']:.4f}")
    print(f"yield_pct = {found['yield_pct']:.4f}")
    print(f"step_yield_pct = {found['step_yield_pct']:.4f}")
    print(f"vod_nominal_mv = {found['vod_nominal_mv']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockError, figures.FigureError, measure.MeasurementError, subprocess.CalledProcessError) as error:
        print(f"model_yield: {error}", file=sys.stderr)
        sys.exit(1)

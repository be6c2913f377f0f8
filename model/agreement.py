#!/usr/bin/env python3
"""model_agreement: the model against the transistor top level, from both end codes (signoff command bench)."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import figures  # noqa: E402
from blocks import ROOT, BlockError, measure  # noqa: E402

# The conditions of cal_vod_up and cal_vod_down. The transistors start SHORT codes before the
# model's final code on the side that the walk comes from, and may take up to BOUND_CLOCKS.
CASES = {
    "up": {"iref": 90e-6, "rload": 48, "start": 0, "side": -1},
    "down": {"iref": 110e-6, "rload": 53, "start": 127, "side": 1},
}
SHORT = 6
BOUND_CLOCKS = 30
WAKE = 15.25e-6


def compile_model(folder):
    image = Path(folder) / "model.vvp"
    sources = [ROOT / "model/model_tb.sv", ROOT / "model/abbcal_model.sv", ROOT / "rtl/abbcal_ctrl.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources], check=True)
    return image


def model_run(image, params, case, vdd):
    result = subprocess.run(
        ["vvp", "-n", str(image), f"+params={params}", "+mode=calibrate", f"+start={case['start']}",
         f"+iref={case['iref']}", f"+rload={case['rload']}", f"+vdd={vdd}"],
        capture_output=True, text=True, check=True)
    run = figures.parse_run(result.stdout, ["code_final", "vod_mv", "settle_clocks", "done"])
    if run["done"] != 1:
        raise figures.FigureError(f"model from code {case['start']} did not end with done")
    return run


def transistor_deck(at, case, start):
    """benches/calibrate.sp from the given code, with ngspice's default solver settings and a bound
    of BOUND_CLOCKS after wake."""
    title, rest = (ROOT / "benches/calibrate.sp").read_text().split("\n", 1)
    includes = "\n".join([f".include {at['header']}", f".include {at['netlist']}", f".include {at['cells']}",
                          f".include {ROOT / 'spice/abbcal_analog.spice'}"]) + "\n"
    replace = [
        (".include abbcal_top.spice\n", includes),
        (".param vdd=1.8 iref=100u rload=50 start_code=0\n",
         f".param iref={case['iref']} rload={case['rload']} start_code={start}\n"),
        (".options chgtol=1e-13 bypass=1\n", ""),
        ("tran 2n 300u 0 10n uic", f"tran 2n {WAKE + BOUND_CLOCKS * 1e-6} 0 10n uic"),
        ('sim_args=["$ROOT/build/abbcal_cosim.vvp"]', 'sim_args=["abbcal_cosim.vvp"]'),
        (".control\n", ".control\nset num_threads=1\n"),
    ]
    for old, new in replace:
        if old not in rest:
            raise BlockError(f"calibrate.sp has changed: no '{old.strip()}'")
        rest = rest.replace(old, new, 1)
    return f"model_agreement transistor run: {title}\n{rest}"


def transistor_run(at, name, case, start):
    folder = at["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "abbcal_cosim.vvp"
    if not link.exists():
        link.symlink_to(ROOT / "build/abbcal_cosim.vvp")
    blocks.run(at["folder"], name, transistor_deck(at, case, start))

    # A loop that has not stopped by the bound reads as its code and Vod there.
    try:
        read = dict()
        for key, value in measure.calibrate(folder):
            read.setdefault(key, []).append(value)
        return {"code": read["code_final"][0], "vod_mv": read["vod_cal_mv"], "done": 1,
                "clocks": read["settle_clocks"][0]}
    except measure.MeasurementError as error:
        if "neither done nor fail rose" not in str(error):
            raise
    wave = measure.read_table(folder / "calibrate_wave.txt", ["time", "vod"] + [f"code{bit}" for bit in range(7)])
    params = measure.read_params(folder / "calibrate_params.txt", ["vdd"])
    code = sum(2 ** bit for bit in range(7) if wave[f"code{bit}"][-1] > params["vdd"] / 2)
    return {"code": code, "vod_mv": [1e3 * wave["vod"][-1]], "done": 0, "clocks": BOUND_CLOCKS}


def main():
    # The block runs take the corner's supply, or block_vdd where a crossing checks the model's
    # supply slopes: blocks at the corner's own supply, model and transistors at the crossing's.
    at = blocks.corner()
    folder = at["folder"]
    workers = int(os.environ.get("MODEL_WORKERS", "3"))

    logs = blocks.run_all(folder, blocks.parameter_decks(at), workers)
    values = blocks.parameters(at, logs, folder)
    params = folder / "model_params.txt"
    blocks.write_parameters(params, values, f"block runs at {at['name']}, {at['block_vdd']} V")

    image = compile_model(folder)
    model = {name: model_run(image, params, case, at["vdd"]) for name, case in CASES.items()}

    starts = {name: int(model[name]["code_final"]) + SHORT * case["side"] for name, case in CASES.items()}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(transistor_run, at, f"transistors_{name}", CASES[name], min(127, max(0, start)))
                   for name, start in starts.items()}
        transistors = {name: future.result() for name, future in futures.items()}

    result = figures.agreement(
        {name: {"code": run["code_final"], "vod_mv": run["vod_mv"]} for name, run in model.items()},
        transistors)

    for name in CASES:
        print(f"model_code_{name} = {model[name]['code_final']:.0f}")
        print(f"model_vod_{name}_mv = {model[name]['vod_mv']:.4f}")
        print(f"model_settle_{name} = {model[name]['settle_clocks']:.0f}")
        print(f"transistor_start_{name} = {starts[name]}")
        print(f"transistor_code_{name} = {transistors[name]['code']:.0f}")
        print(f"transistor_done = {transistors[name]['done']}")
        for vod in transistors[name]["vod_mv"]:
            print(f"transistor_vod_{name}_mv = {vod:.4f}")
    print(f"code_error_steps = {result['code_error_steps']:.0f}")
    print(f"vod_error_pct = {result['vod_error_pct']:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockError, figures.FigureError, measure.MeasurementError, subprocess.CalledProcessError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        sys.exit(1)

"""Figures of the model benches: agreement with the transistors, and yield."""

import math
import re

TARGET_MV = 500.0
WINDOW_MV = 5.0


class FigureError(Exception):
    pass


def parse_run(text, names):
    """The "key value" lines that model_tb prints for one calibration."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} (\S+)$", text, flags=re.MULTILINE)
        if len(values) != 1:
            raise FigureError(f"model run: {len(values)} lines of {name}, one expected")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise FigureError(f"model run: {name} is not a number") from None
    return found


def agreement(model, transistors):
    """Worst absolute difference in final code (steps) and in calibrated Vod (share of 500 mV)
    over the cases that both ran. Each transistor case may give Vod in several bridge states."""
    if not model or set(model) != set(transistors):
        raise FigureError(f"cases differ: model {sorted(model)}, transistors {sorted(transistors)}")
    code_error = 0
    vod_error = 0.0
    for case in model:
        reads = transistors[case]["vod_mv"]
        if not reads:
            raise FigureError(f"{case}: no transistor Vod")
        code_error = max(code_error, abs(transistors[case]["code"] - model[case]["code"]))
        for vod in reads:
            vod_error = max(vod_error, 100 * abs(vod - model[case]["vod_mv"]) / TARGET_MV)
    return {"code_error_steps": code_error, "vod_error_pct": vod_error}


def binomial_cdf(misses, draws, probability):
    """Chance of at most misses in draws, each missing with probability."""
    if probability <= 0:
        return 1.0
    if probability >= 1:
        return 1.0 if misses >= draws else 0.0
    total = 0.0
    for count in range(misses + 1):
        log_term = (math.lgamma(draws + 1) - math.lgamma(count + 1) - math.lgamma(draws - count + 1)
                    + count * math.log(probability) + (draws - count) * math.log1p(-probability))
        total += math.exp(log_term)
    return min(total, 1.0)


def yield_lower_bound(passes, draws, confidence=0.95):
    """One-sided lower confidence bound of the pass rate (Clopper-Pearson), in percent."""
    if draws < 1 or not 0 <= passes <= draws:
        raise FigureError(f"{passes} passes of {draws} draws")
    misses = draws - passes
    if misses == draws:
        return 0.0

    # the highest miss rate that still gives at most this many misses with 1 - confidence
    low, high = 0.0, 1.0
    for _ in range(200):
        middle = (low + high) / 2
        if binomial_cdf(misses, draws, middle) > 1 - confidence:
            low = middle
        else:
            high = middle
    return 100 * (1 - high)


DRAW = re.compile(r"^draw (\d+) done ([01]) code (\d+) vod_mv (\S+) clocks (\d+) steps_within ([01])$")
NOMINAL = re.compile(r"^nominal done ([01]) code (\d+) vod_mv (\S+) clocks (\d+)$", re.MULTILINE)


def yield_figures(text, draws):
    """yield_pct, step_yield_pct and the nominal part's calibrated Vod from the model's yield run."""
    nominal = NOMINAL.findall(text)
    if len(nominal) != 1:
        raise FigureError("yield run: no nominal line")
    done, _, vod, _ = nominal[0]
    if done != "1":
        raise FigureError("yield run: the nominal part did not end with done")

    lines = [line for line in text.splitlines() if line.startswith("draw ")]
    rows = [DRAW.match(line) for line in lines]
    if any(row is None for row in rows):
        raise FigureError("yield run: a draw line cannot be read")
    if [int(row.group(1)) for row in rows] != list(range(1, draws + 1)):
        raise FigureError(f"yield run: {len(rows)} draws, 1 to {draws} expected")

    passes = sum(1 for row in rows if row.group(2) == "1" and abs(float(row.group(4)) - TARGET_MV) <= WINDOW_MV)
    steps = sum(1 for row in rows if row.group(6) == "1")
    return {
        "yield_pct": yield_lower_bound(passes, draws),
        "yield_point_pct": 100 * passes / draws,
        "misses": draws - passes,
        "step_yield_pct": 100 * steps / draws,
        "vod_nominal_mv": float(vod),
    }

"""Measurements of the comparator timing benches, run on waveforms with a known answer."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VALUE = re.compile(r"^(\w+)\s*=\s*(-?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.I | re.M)


TRAN = {"comp_timing.sp": "tran 0.05n 21.2u 20.4u 0.05n", "comp_decision.sp": "tran 0.2n 4.95u 0 0.2n"}


def control(bench):
    text = (ROOT / "benches" / bench).read_text()
    block = text[text.index(".control"):text.index(".endc") + len(".endc")]
    return re.sub(r"(?m)^tran .*$", TRAN[bench], block)


def pwl(name, node, points):
    pairs = " ".join(f"{time}u {value}" for time, value in points)
    return f"v{name} {node} 0 pwl(0 {points[0][1]} {pairs})"


def run(tmp_path, circuit, bench):
    deck = tmp_path / "probe.sp"
    deck.write_text("probe\n" + circuit + "\n" + control(bench) + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    return {name.lower(): float(value) for name, value in VALUE.findall(result.stdout)}


# Edges of the comp_timing probe, in us. A falling ramp crosses 10 % of
# 1.8 V at 0.9 of its length and a rising one at 0.1.
def timing_circuit(vod, smp=True, s2_rises=True, outn=((0, 0),)):
    s2 = [(0, 0), (20.514, 0), (20.515, 1.8), (21.0005, 1.8), (21.0015, 0)]
    if not s2_rises:
        s2 = [(0, 0)]
    lines = [
        "vvdd vdd 0 1.8",
        pwl("clk", "clk", [(0, 1.8), (20.5, 1.8), (20.501, 0), (21.0, 0), (21.001, 1.8)]),
        pwl("smp", "smp", [(0, 0), (20.8, 0), (20.801, 1.8)] if smp else [(0, 0)]),
        pwl("outp", "outp", vod),
        pwl("outn", "outn", list(outn)),
        ".subckt comparator_probe",
        pwl("inv", "s2_b_inv", [(0, 0), (20.5045, 0), (20.5055, 1.8), (21.004, 1.8), (21.005, 0)]),
        ".ends",
        ".subckt driver_probe",
        pwl("s2b", "s2_b", [(0, 1.8), (20.504, 1.8), (20.505, 0), (21.005, 0), (21.006, 1.8)]),
        pwl("share", "share", [(0, 0), (20.507, 0), (20.508, 1.8), (20.510, 1.8), (20.511, 0)]),
        pwl("s2", "s2", s2),
        "xcmp_hi comparator_probe",
        ".ends",
        "xdut driver_probe",
    ]
    return "\n".join(lines)


STEADY = [(0, 0.5), (20.505, 0.5), (20.506, 0.498), (20.52, 0.5003)]


def test_timing_known_answer(tmp_path):
    found = run(tmp_path, timing_circuit(STEADY), "comp_timing.sp")
    assert found["gap_fall_ns"] == pytest.approx(9.2, abs=0.05)
    assert found["gap_rise_ns"] == pytest.approx(3.7, abs=0.05)
    assert found["share_lead_ns"] == pytest.approx(1.7, abs=0.05)
    assert found["share_lag_ns"] == pytest.approx(3.2, abs=0.05)
    assert found["share_rise_v"] == pytest.approx(0, abs=1e-3)
    assert found["vod_error_mv"] == pytest.approx(0.3, abs=0.005)
    assert found["kick_left_mv"] == pytest.approx(0.3, abs=0.005)
    assert found["kick_mv"] == pytest.approx(2.0, abs=0.01)
    assert found["smp_delay_ns"] == pytest.approx(300.0, abs=0.1)
    # OUTN is 0 V, so the common mode is half of OUTP.
    assert found["cm_move_mv"] == pytest.approx(0.15, abs=0.005)


@pytest.mark.parametrize("vod, error, kick", [
    ([(0, 0.5), (20.505, 0.5), (20.506, 0.499), (20.51, 0.503), (20.52, 0.4998)], -0.2, 3.0),
    ([(0, 0.5), (20.505, 0.5), (20.506, 0.497), (20.51, 0.501), (20.52, 0.4998)], -0.2, 3.0),
])
def test_timing_kick_in_either_direction(tmp_path, vod, error, kick):
    found = run(tmp_path, timing_circuit(vod), "comp_timing.sp")
    assert found["vod_error_mv"] == pytest.approx(error, abs=0.005)
    assert found["kick_left_mv"] == pytest.approx(-error, abs=0.005)
    assert found["kick_mv"] == pytest.approx(kick, abs=0.01)


# Both outputs move between the end of phase I (20.4955 us) and smp (20.8005 us).
@pytest.mark.parametrize("outp, outn, error, move", [
    ([(0, 1.0), (20.6, 1.0), (20.7, 1.0004)], [(0, 0.5), (20.6, 0.5), (20.7, 0.5004)], 0.0, 0.4),
    ([(0, 1.0), (20.6, 1.0), (20.7, 0.99975)], [(0, 0.5), (20.6, 0.5), (20.7, 0.49975)], 0.0, -0.25),
    ([(0, 1.0), (20.6, 1.0), (20.7, 1.0003)], [(0, 0.5), (20.6, 0.5), (20.7, 0.4999)], 0.4, 0.1),
])
def test_timing_common_mode_move(tmp_path, outp, outn, error, move):
    found = run(tmp_path, timing_circuit(outp, outn=outn), "comp_timing.sp")
    assert found["vod_error_mv"] == pytest.approx(error, abs=0.005)
    assert found["cm_move_mv"] == pytest.approx(move, abs=0.005)
    assert found["cm_move_abs_mv"] == pytest.approx(abs(move), abs=0.005)


def test_timing_missing_smp_gives_no_figure(tmp_path):
    found = run(tmp_path, timing_circuit(STEADY, smp=False), "comp_timing.sp")
    assert "vod_error_mv" not in found
    assert "kick_left_mv" not in found
    assert "cm_move_mv" not in found
    assert "smp_delay_ns" not in found


def test_timing_missing_s2_edge_gives_no_gap(tmp_path):
    found = run(tmp_path, timing_circuit(STEADY, s2_rises=False), "comp_timing.sp")
    assert "gap_fall_ns" not in found
    assert "share_lag_ns" not in found


# comp_decision probe: CLK falls at 0.5 us and every 1 us after, smp rises
# 300 ns after the fourth and fifth falls (3.8 and 4.8 us).
def clock_points():
    points = [(0, 1.8)]
    for period in range(5):
        fall = period + 0.5
        points += [(fall, 1.8), (fall + 0.001, 0), (fall + 0.5, 0), (fall + 0.501, 1.8)]
    return points


def output(level_before, crossings):
    points, level = [(0, level_before)], level_before
    for time in crossings:
        points += [(time, level), (time + 0.001, 1.8 - level)]
        level = 1.8 - level
    return points


def decision_circuit(upper, lower, smp_edges=(3.8, 4.8)):
    smp = [(0, 0)]
    for time in smp_edges:
        smp += [(time - 0.0005, 0), (time + 0.0005, 1.8), (time + 0.1, 1.8), (time + 0.101, 0)]
    return "\n".join(["vvdd vdd 0 1.8", pwl("clk", "clk", clock_points()), pwl("smp", "smp", smp),
                      pwl("up", "out_upper", upper), pwl("lo", "out_lower", lower)])


def test_decision_known_answer(tmp_path):
    upper = output(1.8, [3.51, 3.5595, 4.5795])
    lower = output(0, [3.5995, 4.5195])
    found = run(tmp_path, decision_circuit(upper, lower), "comp_decision.sp")
    assert found["lead_upper_above_ns"] == pytest.approx(240, abs=0.5)
    assert found["lead_lower_above_ns"] == pytest.approx(200, abs=0.5)
    assert found["lead_upper_below_ns"] == pytest.approx(220, abs=0.5)
    assert found["lead_lower_below_ns"] == pytest.approx(280, abs=0.5)
    assert found["lead_min_ns"] == pytest.approx(200, abs=0.5)
    assert found["smp_delay_ns"] == pytest.approx(300, abs=0.5)


def test_decision_worst_in_the_other_place(tmp_path):
    upper = output(1.8, [3.51, 3.5595, 4.6995])
    lower = output(0, [3.5995, 4.5195])
    found = run(tmp_path, decision_circuit(upper, lower), "comp_decision.sp")
    assert found["lead_upper_below_ns"] == pytest.approx(100, abs=0.5)
    assert found["lead_min_ns"] == pytest.approx(100, abs=0.5)


def test_decision_held_since_the_fall(tmp_path):
    upper = output(1.8, [4.5795])
    lower = output(1.8, [4.5195])
    found = run(tmp_path, decision_circuit(upper, lower), "comp_decision.sp")
    assert found["lead_upper_above_ns"] == pytest.approx(300, abs=0.5)
    assert found["lead_lower_above_ns"] == pytest.approx(300, abs=0.5)


def test_decision_wrong_level_is_negative(tmp_path):
    upper = output(1.8, [3.51, 3.5595])
    lower = output(0, [3.5995, 4.5195])
    found = run(tmp_path, decision_circuit(upper, lower), "comp_decision.sp")
    assert found["lead_upper_below_ns"] == pytest.approx(-300, abs=0.5)
    assert found["lead_min_ns"] == pytest.approx(-300, abs=0.5)


def test_decision_missing_smp_gives_no_figure(tmp_path):
    upper = output(1.8, [3.51, 3.5595, 4.5795])
    lower = output(0, [3.5995, 4.5195])
    found = run(tmp_path, decision_circuit(upper, lower, smp_edges=(3.8,)), "comp_decision.sp")
    assert "lead_min_ns" not in found
    assert "lead_upper_below_ns" not in found

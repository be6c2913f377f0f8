"""The model benches' figures and readers, on inputs with known answers."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import figures  # noqa: E402
import logic_sim  # noqa: E402


# agreement

def case(code, vod):
    return {"code": code, "vod_mv": vod}


@pytest.mark.parametrize("model_code, transistor_code", [(32, 34), (34, 32)])
def test_code_error_is_absolute_in_either_direction(model_code, transistor_code):
    result = figures.agreement({"down": case(model_code, 501.0)},
                               {"down": case(transistor_code, [501.0, 501.0])})
    assert result["code_error_steps"] == 2


@pytest.mark.parametrize("model_vod, transistor_vod", [(500.0, 503.0), (503.0, 500.0)])
def test_vod_error_is_a_share_of_500_mv(model_vod, transistor_vod):
    result = figures.agreement({"up": case(98, model_vod)}, {"up": case(98, [transistor_vod])})
    assert result["vod_error_pct"] == pytest.approx(0.6, abs=1e-9)
    assert result["code_error_steps"] == 0


@pytest.mark.parametrize("order", [("up", "down"), ("down", "up")])
def test_worst_of_two_cases_in_either_order(order):
    model = {order[0]: case(98, 497.0), order[1]: case(32, 501.0)}
    transistors = {order[0]: case(99, [497.5, 496.0]), order[1]: case(32, [502.0])}
    result = figures.agreement(model, transistors)
    assert result["code_error_steps"] == 1
    assert result["vod_error_pct"] == pytest.approx(0.2 if order[0] == "up" else 0.2, abs=1e-9)


def test_worst_bridge_state_counts():
    result = figures.agreement({"up": case(98, 500.0)}, {"up": case(98, [500.5, 498.5])})
    assert result["vod_error_pct"] == pytest.approx(0.3, abs=1e-9)


def test_missing_case_or_vod_fails():
    with pytest.raises(figures.FigureError):
        figures.agreement({"up": case(98, 500.0), "down": case(32, 500.0)}, {"up": case(98, [500.0])})
    with pytest.raises(figures.FigureError):
        figures.agreement({"up": case(98, 500.0)}, {"up": case(98, [])})
    with pytest.raises(figures.FigureError):
        figures.agreement({}, {})


def test_model_run_lines():
    text = "code_final 63\nvod_mv 497.968\nsettle_clocks 71\ndone 1\n"
    run = figures.parse_run(text, ["code_final", "vod_mv", "settle_clocks", "done"])
    assert run == {"code_final": 63, "vod_mv": 497.968, "settle_clocks": 71, "done": 1}
    with pytest.raises(figures.FigureError):
        figures.parse_run("code_final 63\n", ["code_final", "vod_mv"])
    with pytest.raises(figures.FigureError):
        figures.parse_run("code_final x63\nvod_mv 1\n", ["code_final", "vod_mv"])


# yield

@pytest.mark.parametrize("misses, bound", [(0, 99.9700), (4, 99.9085), (5, 99.8949), (10, 99.8304)])
def test_lower_bound_known_answers(misses, bound):
    assert figures.yield_lower_bound(10000 - misses, 10000) == pytest.approx(bound, abs=2e-4)


def test_lower_bound_all_pass_in_ten():
    assert figures.yield_lower_bound(10, 10) == pytest.approx(100 * 0.05 ** 0.1, abs=1e-6)


def test_lower_bound_rejects_impossible_counts():
    with pytest.raises(figures.FigureError):
        figures.yield_lower_bound(11, 10)
    with pytest.raises(figures.FigureError):
        figures.yield_lower_bound(0, 0)


def draw(number, done=1, vod=500.0, steps=1):
    return f"draw {number} done {done} code 60 vod_mv {vod:.6f} clocks 30 steps_within {steps}"


def test_yield_figures_count_done_and_window():
    lines = ["nominal done 1 code 63 vod_mv 497.968063 clocks 71",
             draw(1), draw(2, vod=505.2), draw(3, done=0), draw(4, vod=495.0, steps=0)]
    found = figures.yield_figures("\n".join(lines), 4)
    assert found["misses"] == 2
    assert found["yield_point_pct"] == pytest.approx(50.0)
    assert found["step_yield_pct"] == pytest.approx(75.0)
    assert found["vod_nominal_mv"] == pytest.approx(497.968063)
    assert found["yield_pct"] < 50.0


def test_yield_figures_fail_on_bad_input():
    good = ["nominal done 1 code 63 vod_mv 497.9 clocks 71", draw(1), draw(2)]
    with pytest.raises(figures.FigureError):
        figures.yield_figures("\n".join(good[1:]), 2)
    with pytest.raises(figures.FigureError):
        figures.yield_figures("\n".join(good), 3)
    with pytest.raises(figures.FigureError):
        figures.yield_figures("\n".join(good + ["draw 3 done 1 code"]), 3)
    with pytest.raises(figures.FigureError):
        figures.yield_figures("\n".join([good[0].replace("done 1", "done 0")] + good[1:]), 2)


# block runs

def test_bit_currents_from_the_basis_codes():
    currents = {0: 8e-3, **{2 ** bit: 8e-3 + 40e-6 * 2 ** bit * (1.01 if bit == 3 else 1) for bit in range(7)}}
    bits = [currents[2 ** bit] - 8e-3 for bit in range(7)]
    for code, coefficient in ((63, 0.5), (127, 2.0)):
        selected = [bits[bit] for bit in range(7) if code >> bit & 1]
        pairs = sum(selected) ** 2 - sum(bit ** 2 for bit in selected)
        currents[code] = 8e-3 + sum(selected) - coefficient * pairs
    main, bits, interaction = blocks.bit_currents(currents)
    assert main == 8e-3
    assert bits[0] == pytest.approx(40e-6)
    assert bits[3] == pytest.approx(323.2e-6)
    assert bits[6] == pytest.approx(2.56e-3)
    assert interaction[63] == pytest.approx(0.5) and interaction[127] == pytest.approx(2.0)


def test_iref_figures_keep_each_plane_apart():
    # At 90 uA the main source gives 92 % of its 100 uA value and loses 3.6 % at the second supply,
    # 0.36 V below (10 %/V); at 110 uA 108 % and 1.8 % (5 %/V). Bit k gives 89 and 111 %.
    bits_100 = [40e-6 * 2 ** bit for bit in range(7)]
    planes = {}
    for iref, gain, loss, bit_gain in ((90, 0.92, 0.036, 0.89), (110, 1.08, 0.018, 1.11)):
        bits = [bit_gain * value for value in bits_100]
        planes[iref] = ((8e-3 * gain, bits, {63: 1.0, 127: 2.0}),
                        (8e-3 * gain * (1 - loss), [value * (1 - loss / 2) for value in bits], {63: 1.5, 127: 1.0}))
    found = blocks.iref_figures(8e-3, bits_100, planes, -0.36)
    assert found["g_main_90"] == pytest.approx(0.92) and found["g_main_110"] == pytest.approx(1.08)
    assert found["s_main_90"] == pytest.approx(0.1) and found["s_main_110"] == pytest.approx(0.05)
    assert found["g_bit6_90"] == pytest.approx(0.89) and found["g_bit0_110"] == pytest.approx(1.11)
    assert found["s_bit3_90"] == pytest.approx(0.05) and found["s_bit3_110"] == pytest.approx(0.025)
    assert found["k63_90"] == pytest.approx(1.0) and found["s_k63_90"] == pytest.approx(-0.5 / 0.36)
    assert found["k127_110"] == pytest.approx(2.0) and found["s_k127_110"] == pytest.approx(1.0 / 0.36)
    assert len(found) == 2 * (2 + 14 + 4)


def test_currents_need_every_basis_code():
    log = "\n".join(f"current {code} 0.008" for code in blocks.BASIS)
    assert blocks.parse_currents(log)[64] == 0.008 and blocks.parse_currents(log)[63] == 0.008
    with pytest.raises(blocks.BlockError):
        blocks.parse_currents(log.replace("current 64 0.008", ""))
    with pytest.raises(blocks.BlockError):
        blocks.parse_currents(log.replace("current 4 0.008", "current 4 -0.008"))


def test_comparator_reads():
    log = "offset_upper_mv = -0.0234\noffset_lower_mv = 0.05\nq_outp 3e-15\nq_outn 2e-15\nsmp_delay 2.5e-07\n"
    found = blocks.parse_comparator(log)
    assert found["offset_upper_mv"] == -0.0234 and found["offset_lower_mv"] == 0.05
    assert found["smp_delay"] == 2.5e-7
    with pytest.raises(blocks.BlockError):
        blocks.parse_comparator("offset_upper_mv = 0.1\n")


def test_unit_reads_need_127():
    log = "\n".join(f"unit x{index} 4.44e-05" for index in range(127))
    assert len(blocks.parse_units(log)) == 127
    with pytest.raises(blocks.BlockError):
        blocks.parse_units(log + "\nunit x999 4.4e-05")


def write_tran(folder, level):
    times = [index * 1e-9 for index in range(int(blocks.TRAN_END / 1e-9) + 1)]
    rows = ["time vod"] + [f"{time:.12e} {level(time):.12e}" for time in times]
    (Path(folder) / "driver_tran.txt").write_text("\n".join(rows) + "\n")


def test_residue_and_kick_signs_and_scale(tmp_path):
    smp_delay = 250e-9
    smp = 500e-9 + smp_delay

    def level(time):
        vod = 0.5
        if time >= blocks.STEP_UP:
            vod += 2e-3
            if time < blocks.STEP_UP + 2 * smp:
                vod += 60e-6
        if time >= blocks.STEP_DOWN:
            vod -= 2e-3
            if time < blocks.STEP_DOWN + 2 * smp:
                vod -= 30e-6
        if blocks.CHARGE_AT <= time < blocks.CHARGE_AT + 2 * smp_delay:
            vod -= 10e-6
        return vod

    write_tran(tmp_path, level)
    found = blocks.tran_figures(tmp_path, smp_delay, 2e-15, 4e-15)
    assert found["residue_up"] == pytest.approx(60e-6, abs=1e-9)
    assert found["residue_down"] == pytest.approx(-30e-6, abs=1e-9)
    assert found["kick"] == pytest.approx(-10e-6 * 3e-15 / blocks.TEST_CHARGE, rel=1e-6)


def test_tran_missing_table_fails(tmp_path):
    with pytest.raises(blocks.measure.MeasurementError):
        blocks.tran_figures(tmp_path, 250e-9, 1e-15, 1e-15)


# logic testbench results

def test_logic_results():
    assert logic_sim.results("unknown_outputs = 0\n632 passed, 3 failed\n") == {"failures": 3, "unknown_outputs": 0}
    assert logic_sim.results("unknown_outputs = 2\n10 passed, 0 failed\n")["unknown_outputs"] == 2
    with pytest.raises(logic_sim.LogicError):
        logic_sim.results("632 passed, 0 failed\n")
    with pytest.raises(logic_sim.LogicError):
        logic_sim.results("unknown_outputs = 0\n0 passed, 0 failed\n")
    with pytest.raises(logic_sim.LogicError):
        logic_sim.results("unknown_outputs = 0\nsegmentation fault\n")


# the model's equations, in Icarus

def model_params(tmp_path, **changes):
    values = {"vdd_corner": 1.8, "i_main_48": 8e-3, "i_main_53": 8e-3, "s_main": 0.0, "r_sense": 1e9,
              "k63_48": 0.0, "k63_53": 0.0, "k127_48": 0.0, "k127_53": 0.0, "s_k63": 0.0, "s_k127": 0.0,
              "os_hi": 0.0, "os_lo": 0.0, "residue_up": 0.0, "residue_down": 0.0, "kick": 0.0,
              "g_main_90": 0.9, "g_main_110": 1.1, "s_main_90": 0.0, "s_main_110": 0.0}
    for bit in range(7):
        values.update({f"i_bit{bit}_48": 40e-6 * 2 ** bit, f"i_bit{bit}_53": 40e-6 * 2 ** bit, f"s_bit{bit}": 0.0,
                       f"g_bit{bit}_90": 0.9, f"g_bit{bit}_110": 1.1, f"s_bit{bit}_90": 0.0, f"s_bit{bit}_110": 0.0})
    for code in (63, 127):
        values.update({f"k{code}_90": 0.0, f"k{code}_110": 0.0, f"s_k{code}_90": 0.0, f"s_k{code}_110": 0.0})
    values.update(changes)
    path = tmp_path / "params.txt"
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    return path


@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model/model_tb.sv"),
                    str(ROOT / "model/abbcal_model.sv"), str(ROOT / "rtl/abbcal_ctrl.sv")], check=True)
    return image


def calibrate(image, params, *arguments):
    result = subprocess.run(["vvp", "-n", str(image), f"+params={params}", "+mode=calibrate"] + list(arguments),
                            capture_output=True, text=True)
    return result


def test_model_stops_at_the_first_code_in_the_window(model_image, tmp_path):
    # 8 mA + 40 uA a code into 50 ohm: 2 mV a code, 497 mV first reached at code 49 (498 mV)
    result = calibrate(model_image, model_params(tmp_path), "+start=0")
    run = figures.parse_run(result.stdout, ["code_final", "vod_mv", "settle_clocks", "done"])
    assert run["code_final"] == 49 and run["vod_mv"] == pytest.approx(498.0, abs=1e-4)
    assert run["settle_clocks"] == 49 + 8 and run["done"] == 1

    # from above, the first code at or below 503 mV is 51 (502 mV); 110 uA scales every current
    result = calibrate(model_image, model_params(tmp_path), "+start=127", "+iref=110e-6")
    run = figures.parse_run(result.stdout, ["code_final", "vod_mv"])
    assert run["vod_mv"] == pytest.approx(1.1 * (400 + 2 * run["code_final"]), abs=1e-4)
    assert 1.1 * (400 + 2 * (run["code_final"] + 1)) > 503 >= run["vod_mv"]


def test_model_offsets_and_supply_slope(model_image, tmp_path):
    # an upper offset of +2 mV lets the walk down stop at 505 mV less than a step
    params = model_params(tmp_path, os_hi=2e-3)
    run = figures.parse_run(calibrate(model_image, params, "+start=127").stdout, ["code_final"])
    assert run["code_final"] == 52

    # 10 %/V on the main source alone: 0.18 V below the corner takes 7.2 mV, so code 53 (498.8 mV)
    params = model_params(tmp_path, s_main=0.1)
    run = figures.parse_run(calibrate(model_image, params, "+start=0", "+vdd=1.62").stdout, ["code_final", "vod_mv"])
    assert run["vod_mv"] == pytest.approx(400 * (1 - 0.018) + 2 * run["code_final"], abs=1e-4)
    assert run["code_final"] == 53


@pytest.mark.parametrize("iref, main_gain, main_slope", [(90e-6, 0.92, 0.1), (110e-6, 1.08, 0.0)])
def test_model_takes_iref_gain_and_slope_at_each_end(model_image, tmp_path, iref, main_gain, main_slope):
    # The main source gives 92 % of its 100 uA current at 90 uA and 108 % at 110 uA, and its supply
    # slope is 10 %/V at 90 uA only. At 1.62 V the main source reads 8 mA x gain x (1 - slope x 0.18)
    # and each code 40 uA x Iref / 100 uA; the walk up stops at the first code at or above 497 mV.
    params = model_params(tmp_path, g_main_90=0.92, g_main_110=1.08, s_main_90=0.1)
    run = figures.parse_run(calibrate(model_image, params, "+start=0", f"+iref={iref}", "+vdd=1.62").stdout,
                            ["code_final", "vod_mv"])
    main_mv = 400 * main_gain * (1 - main_slope * 0.18)
    step_mv = 2 * iref / 100e-6
    code = math.ceil((497 - main_mv) / step_mv)
    assert run["code_final"] == code
    assert run["vod_mv"] == pytest.approx(main_mv + step_mv * code, abs=1e-4)


def test_model_refuses_a_garbled_or_short_parameter_file(model_image, tmp_path):
    path = model_params(tmp_path)
    text = path.read_text()
    path.write_text(text.replace("r_sense 1000000000.0\n", ""))
    assert "parameters" in calibrate(model_image, path, "+start=0").stdout
    path.write_text(text.replace("kick 0.0", "kick zero"))
    assert "cannot read" in calibrate(model_image, path, "+start=0").stdout
    path.write_text(text + "kick 0.0\n")
    assert "given twice" in calibrate(model_image, path, "+start=0").stdout


def test_block_header_sets_supply_switch_and_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param mismatch_factor=1\n.option seed=1 klu\n.temp 25\n"
                      ".param vdd=1.62\n")
    at = {"header": str(header), "folder": tmp_path, "vdd": 1.62, "block_vdd": 1.98}
    text = blocks.block_header(at, 107).read_text()
    assert ".param MC_MM_SWITCH=1\n" in text and ".option seed=107 klu\n" in text
    assert ".param vdd=1.98\n" in text
    assert "MC_MM_SWITCH=0" not in text and "seed=1 " not in text and "vdd=1.62" not in text

    text = blocks.block_header(at).read_text()
    assert ".param MC_MM_SWITCH=0\n" in text and ".option seed=1 klu\n" in text and ".param vdd=1.98\n" in text

    header.write_text("* tt\n.option seed=1 klu\n.param vdd=1.62\n")
    with pytest.raises(blocks.BlockError):
        blocks.block_header(at, 107)
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 klu\n")
    with pytest.raises(blocks.BlockError):
        blocks.block_header(at)


def interaction_loss(code, low, high):
    """The loss of the model's pairs of bits at a code, units of 40 uA times 2^k."""
    bits = [40e-6 * 2 ** bit for bit in range(7) if code >> bit & 1]
    full, low_share = 127 * 40e-6, 63 / 127
    share = sum(bits) / full
    k = low if share <= low_share else low + (high - low) * (share - low_share) / (1 - low_share)
    return k * (sum(bits) ** 2 - sum(bit ** 2 for bit in bits))


@pytest.mark.parametrize("low, high", [(20.0, 20.0), (4.0, 20.0), (20.0, 4.0)])
def test_model_interaction_takes_pairs_of_bits(model_image, tmp_path, low, high):
    # A loss per pair of 20 /A takes 2 x 40u x 80u x 20 = 0.128 uA from code 3 at 100 uA. At 80 uA
    # the loop stops above code 63, and the end code reads its linear Vod less the loss of its own
    # pairs, with the coefficient between its values at codes 63 and 127 by the share of the whole
    # trim current, so that swapping them shows. Every current scales with Iref, so each pair's
    # product takes its square.
    params = model_params(tmp_path, k63_48=low, k63_53=low, k127_48=high, k127_53=high,
                          k63_90=low, k63_110=low, k127_90=high, k127_110=high)
    run = figures.parse_run(calibrate(model_image, params, "+start=127", "+iref=80e-6").stdout,
                            ["code_final", "vod_mv"])
    code = int(run["code_final"])
    bits = [40e-6 * 2 ** bit for bit in range(7) if code >> bit & 1]
    loss = interaction_loss(code, low, high)
    assert code > 63 and loss > 2e-6
    assert run["vod_mv"] == pytest.approx(1e3 * (0.8 * (8e-3 + sum(bits)) - 0.64 * loss) * 50, abs=1e-4)

"""Block runs that give the model its parameters at a corner, each block driven at its own pins."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

BASIS = sorted([0] + [2 ** bit for bit in range(7)] + [63, 127])
LOADS = (48, 53)
OTHER_IREFS = (90, 110)
TEST_CHARGE = 1e-12

# Driver transient: code 63 from the operating point, 64 at STEP_UP, 63 again at STEP_DOWN, and a
# test charge out of OUTP into OUTN at CHARGE_AT, each step read 15 us later as settled. The run
# goes on 2 us past the charge, because at ff_hot a run that ended 1 us after it stopped on a time
# step too small at its last point.
STEP_UP = 2e-6
STEP_DOWN = 17e-6
CHARGE_AT = 32e-6
TRAN_END = 34e-6


class BlockError(Exception):
    pass


def corner():
    """The run's corner from signoff's environment."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not set: {' '.join(missing)}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "block_vdd": float(os.environ.get("SIGNOFF_BLOCK_VDD") or os.environ["SIGNOFF_VDD"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "cells": Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    }


def second_supply(vdd):
    """The far end of the supply range, where the supply slopes are read."""
    return 1.98 if vdd < 1.71 else 1.62


def block_header(at, seed=None):
    """signoff's header for the corner, with the blocks' own supply and, given a seed, device
    mismatch on with that seed. ngspice keeps the first seed option it reads, so a second one after
    the header would change nothing."""
    text = Path(at["header"]).read_text()
    changes = [(r"^\.param vdd=\S+$", f".param vdd={at['block_vdd']}")]
    if seed is not None:
        changes += [(r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1"), (r"^\.option seed=\d+", f".option seed={seed}")]
    for pattern, line in changes:
        if len(re.findall(pattern, text, flags=re.MULTILINE)) != 1:
            raise BlockError(f"signoff's header has changed: no single '{pattern}'")
        text = re.sub(pattern, line, text, flags=re.MULTILINE)
    path = at["folder"] / f"header_blocks{'' if seed is None else f'_seed{seed}'}.spice"
    path.write_text(text)
    return path


def head(title, at, seed=None):
    """Title, models, corner and cells; a seed turns device mismatch on."""
    header = at["header"] if seed is None and at["block_vdd"] == at["vdd"] else block_header(at, seed)
    lines = [title, f".include {header}", f".include {at['netlist']}", f".include {at['cells']}",
             f".include {ROOT / 'model/driver_block.spice'}"]
    return "\n".join(lines) + "\n"


SUPPLIES = """
vdd vdd 0 {supply}
iiref iref 0 {iref}
riref iref 0 1meg
ciref iref 0 10p
vvcm vcm_src 0 0.75
rvcm vcm_src vcm 1k
cvcm vcm 0 100p
"""

STATIC_CODE = "".join(f"vcode{bit} a{bit} 0 {{supply*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}\n"
                      for bit in range(7))

DRIVER = """
xdrv vdd 0 iref vcm a0 a1 a2 a3 a4 a5 a6 outp outn driver_block
rload outp outn {rload}
coutp outp 0 2p
coutn outn 0 2p
"""


def driver_dc_deck(at, rload, supply, iref="100u"):
    """Source current at each basis code, at one load, supply and Iref."""
    codes = " ".join(str(code) for code in BASIS)
    return (head("model block run: driver source current at the basis codes", at)
            + f".param code=0 supply={supply} iref={iref} rload={rload}\n" + SUPPLIES + STATIC_CODE + DRIVER + f"""
.control
set num_threads=1
foreach code {codes}
  alterparam code=$code
  reset
  op
  let current = i(v.xdrv.vsource)
  echo "current $code $&current"
end
.endc
.end
""")


def parse_currents(log):
    found = {int(code): float(value) for code, value in
             re.findall(r"^current (\d+) (\S+)$", log, flags=re.MULTILINE)}
    if sorted(found) != BASIS:
        raise BlockError(f"driver op: currents at codes {sorted(found)}, {BASIS} expected")
    if any(not value > 0 for value in found.values()):
        raise BlockError("driver op: a source current is not positive")
    return found


def units_deck(at, seed):
    """One mismatch operating point with every unit on; the current of each unit source."""
    netlist = Path(at["netlist"]).read_text()
    body = re.search(r"^\.subckt trim_array .*?^\.ends", netlist, flags=re.MULTILINE | re.DOTALL)
    if not body:
        raise BlockError("no trim_array in the netlist")
    units = [line.split()[0].lower() for line in body.group(0).splitlines()
             if re.match(r"^X\S+ VDD vbp \S+ VDD sky130_fd_pr__pfet_01v8_lvt ", line)]
    if len(units) != 127:
        raise BlockError(f"{len(units)} unit sources in trim_array, 127 expected")
    probes = [f"@m.xdrv.xtrim.{unit}.msky130_fd_pr__pfet_01v8_lvt[id]" for unit in units]
    reads = "".join(f"let unit = {probe}\necho \"unit {unit} $&unit\"\n" for unit, probe in zip(units, probes))
    return (head("model block run: unit source currents with mismatch", at, seed)
            + ".param code=127 supply={vdd} iref=100u rload=50\n" + SUPPLIES + STATIC_CODE + DRIVER + f"""
.control
set num_threads=1
save {' '.join(probes)}
op
{reads}.endc
.end
""")


def parse_units(log):
    found = [float(value) for value in re.findall(r"^unit \S+ (\S+)$", log, flags=re.MULTILINE)]
    if len(found) != 127:
        raise BlockError(f"{len(found)} unit currents read, 127 expected")
    return found


def sense_deck(at):
    """The sense pair alone, 0.5 V across it."""
    return (head("model block run: sense resistors", at) + """
voutp outp 0 1.0
voutn outn 0 0.5
xsense outp outn vmid 0 sense_res
.control
set num_threads=1
op
let r_sense = 0.25 / abs(i(voutp))
echo "r_sense $&r_sense"
.endc
.end
""")


def parse_sense(log):
    found = re.findall(r"^r_sense (\S+)$", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise BlockError("sense: no resistance")
    return float(found[0])


# The comparators run in the comp_offset bench's own flip search. The block run also reads the
# charge that the bottom plates move at a CLK fall and the delay of smp after it.
COMPARATOR_READS = """
meas tran kick_fall when v(clk)=$&smp_threshold fall=5
meas tran kick_smp when v(smp)=$&smp_threshold rise=1 td=$&kick_fall
let kick_end = kick_fall + 200n
meas tran q_upper_p integ i(vpu) from=$&kick_fall to=$&kick_end
meas tran q_lower_p integ i(vpl) from=$&kick_fall to=$&kick_end
meas tran q_upper_n integ i(vnu) from=$&kick_fall to=$&kick_end
meas tran q_lower_n integ i(vnl) from=$&kick_fall to=$&kick_end
let q_outp = -(q_upper_p + q_lower_p)
let q_outn = q_upper_n + q_lower_n
let smp_delay = kick_smp - kick_fall
echo "q_outp $&q_outp"
echo "q_outn $&q_outn"
echo "smp_delay $&smp_delay"
"""


def comparator_deck(at, seed=None):
    title, rest = (ROOT / "benches/comp_offset.sp").read_text().split("\n", 1)
    replace = [
        (".include ../build/xschem/ref_mirror.spice\n", ""),
        (".include ../build/xschem/phase_gen.spice\n", ""),
        (".include ../build/xschem/sc_comparator.spice\n", ""),
        (".param vdd=1.8\n", ""),
        (".save v(out_upper) v(out_lower) v(smp) v(vdd)\n",
         ".save v(out_upper) v(out_lower) v(smp) v(vdd) v(clk) i(vpu) i(vnu) i(vpl) i(vnl)\n"),
        (".control\n", ".control\nset num_threads=1\n"),
    ]
    for old, new in replace:
        if old not in rest:
            raise BlockError(f"comp_offset.sp has changed: no '{old.strip()}'")
        rest = rest.replace(old, new, 1)
    rest = rest.replace("\n.endc\n", "\n" + COMPARATOR_READS + ".endc\n")
    return head(f"model block run: {title}", at, seed) + rest


def parse_comparator(log, charge=True):
    names = ["offset_upper_mv", "offset_lower_mv"] + (["q_outp", "q_outn", "smp_delay"] if charge else [])
    found = {}
    for name in names:
        values = re.findall(rf"^{name} =? ?(\S+)$", log, flags=re.MULTILINE)
        if len(values) != 1:
            raise BlockError(f"comparator: no {name}")
        found[name] = float(values[0])
    return found


def driver_tran_deck(at):
    """Code 63 to 64 and back, then a test charge from OUTP into OUTN."""
    bits = []
    for bit in range(7):
        high = bit < 6
        levels = ["{vdd}" if high else "0", "0" if high else "{vdd}", "{vdd}" if high else "0"]
        bits.append(f"vcode{bit} a{bit} 0 pwl(0 {levels[0]} {STEP_UP:.6g} {levels[0]} {STEP_UP + 200e-12:.6g} {levels[1]} "
                    f"{STEP_DOWN:.6g} {levels[1]} {STEP_DOWN + 200e-12:.6g} {levels[2]})")
    peak = 2 * TEST_CHARGE / 10e-9
    return (head("model block run: driver code steps and a test charge", at)
            + ".param supply={vdd} iref=100u rload=50\n" + SUPPLIES + "\n".join(bits) + "\n" + DRIVER + f"""
iq outp outn pwl(0 0 {CHARGE_AT:.6g} 0 {CHARGE_AT + 5e-9:.6g} {peak:.6g} {CHARGE_AT + 10e-9:.6g} 0)
.control
set num_threads=1
save v(outp) v(outn)
tran 1n {TRAN_END:.6g} 0 2n
set wr_singlescale
set wr_vecnames
let vod = v(outp) - v(outn)
wrdata driver_tran.txt vod
.endc
.end
""")


def tran_figures(folder, smp_delay, q_outp, q_outn):
    """Residue of each step at its smp, against the value settled 15 us later, and the kick of the
    comparators' charge at smp, scaled from the test charge's."""
    wave = measure.read_table(Path(folder) / "driver_tran.txt", ["time", "vod"])
    times, vod = wave["time"], wave["vod"]

    def at(time):
        return measure.sample(times, vod, time)

    smp = 500e-9 + smp_delay
    figures = {
        "residue_up": at(STEP_UP + smp) - at(STEP_DOWN - 20e-9),
        "residue_down": at(STEP_DOWN + smp) - at(CHARGE_AT - 20e-9),
    }
    response = at(CHARGE_AT + smp_delay) - at(CHARGE_AT - 5e-9)
    figures["kick"] = response * (q_outp + q_outn) / 2 / TEST_CHARGE
    return figures


def run(folder, name, deck):
    """Run one deck in ngspice in its own folder; return its log."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exit {result.returncode}")
    return log


def run_all(folder, decks, workers):
    """Run named decks, at most workers at once; return their logs by name."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run, folder, name, deck) for name, deck in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def bit_currents(currents):
    """Main source, each bit and the bits' interaction from the basis codes. Each bit is measured
    alone; with more bits on, vsrc stands higher and each unit gives a little less. The model takes
    that as a loss in proportion to the products of every pair of selected bits' currents, with a
    coefficient read at code 63 and at code 127 (it grows as vsrc rises)."""
    main = currents[0]
    bits = [currents[2 ** bit] - main for bit in range(7)]

    def coefficient(code):
        selected = [bits[bit] for bit in range(7) if code >> bit & 1]
        pairs = sum(selected) ** 2 - sum(bit ** 2 for bit in selected)
        return (main + sum(selected) - currents[code]) / pairs

    return main, bits, {code: coefficient(code) for code in (63, 127)}


def iref_figures(main_100, bits_100, planes, span):
    """Each share at the other Irefs (50 ohm) over its value at 100 uA, its supply slope there over
    the supply span, and the pair loss coefficients there. planes maps each Iref in uA to the
    bit_currents of its runs at the corner's supply and at the second supply."""
    values = {}
    for iref, ((main, bits, pairs), (main_far, bits_far, pairs_far)) in planes.items():
        values[f"g_main_{iref}"] = main / main_100
        values[f"s_main_{iref}"] = (main_far / main - 1) / span
        for bit in range(7):
            values[f"g_bit{bit}_{iref}"] = bits[bit] / bits_100[bit]
            values[f"s_bit{bit}_{iref}"] = (bits_far[bit] / bits[bit] - 1) / span
        for code in (63, 127):
            values[f"k{code}_{iref}"] = pairs[code]
            values[f"s_k{code}_{iref}"] = (pairs_far[code] - pairs[code]) / span
    return values


def parameters(at, logs, folder):
    """The model's parameters from the logs of the block runs."""
    supply = second_supply(at["block_vdd"])
    main_48, bits_48, pairs_48 = bit_currents(parse_currents(logs["driver_48"]))
    main_53, bits_53, pairs_53 = bit_currents(parse_currents(logs["driver_53"]))
    main_far, bits_far, pairs_far = bit_currents(parse_currents(logs["driver_supply"]))
    planes = {iref: (bit_currents(parse_currents(logs[f"driver_{iref}u"])),
                     bit_currents(parse_currents(logs[f"driver_supply_{iref}u"]))) for iref in OTHER_IREFS}
    comparator = parse_comparator(logs["comparator"])

    def at_50(at_48, at_53):
        return at_48 + (at_53 - at_48) * (50 - 48) / (53 - 48)

    def slope(far, at_48, at_53):
        return (far / at_50(at_48, at_53) - 1) / (supply - at["block_vdd"])

    values = {
        "vdd_corner": at["block_vdd"],
        "i_main_48": main_48,
        "i_main_53": main_53,
        "s_main": slope(main_far, main_48, main_53),
        "r_sense": parse_sense(logs["sense"]),
        "k63_48": pairs_48[63],
        "k63_53": pairs_53[63],
        "s_k63": (pairs_far[63] - at_50(pairs_48[63], pairs_53[63])) / (supply - at["block_vdd"]),
        "k127_48": pairs_48[127],
        "k127_53": pairs_53[127],
        "s_k127": (pairs_far[127] - at_50(pairs_48[127], pairs_53[127])) / (supply - at["block_vdd"]),
        "os_hi": comparator["offset_upper_mv"] / 1e3,
        "os_lo": comparator["offset_lower_mv"] / 1e3,
    }
    for bit in range(7):
        values[f"i_bit{bit}_48"] = bits_48[bit]
        values[f"i_bit{bit}_53"] = bits_53[bit]
        values[f"s_bit{bit}"] = slope(bits_far[bit], bits_48[bit], bits_53[bit])

    values.update(iref_figures(at_50(main_48, main_53), [at_50(bits_48[bit], bits_53[bit]) for bit in range(7)],
                               planes, supply - at["block_vdd"]))
    values.update(tran_figures(Path(folder) / "driver_tran", comparator["smp_delay"],
                               comparator["q_outp"], comparator["q_outn"]))
    return values


def parameter_decks(at):
    """The decks behind every parameter of the model."""
    return {
        "driver_48": driver_dc_deck(at, 48, "{vdd}"),
        "driver_53": driver_dc_deck(at, 53, "{vdd}"),
        "driver_supply": driver_dc_deck(at, 50, second_supply(at["block_vdd"])),
        **{f"driver_{iref}u": driver_dc_deck(at, 50, "{vdd}", f"{iref}u") for iref in OTHER_IREFS},
        **{f"driver_supply_{iref}u": driver_dc_deck(at, 50, second_supply(at["block_vdd"]), f"{iref}u")
           for iref in OTHER_IREFS},
        "sense": sense_deck(at),
        "comparator": comparator_deck(at),
        "driver_tran": driver_tran_deck(at),
    }


def write_parameters(path, values, source):
    lines = [f"# model parameters, {source}"]
    lines += [f"{name} {value:.9e}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")

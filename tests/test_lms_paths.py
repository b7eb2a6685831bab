# ============================================================================
# test_lms_paths.py: rtl/ge_lms.sv and model/lms_rule.py on the same inputs
# ============================================================================
"""ge_lms under Icarus and the model's LmsRule are fed one sequence of sign,
residue and control inputs, edge by edge; their trim, rng, ofs, cal_fail,
centred, ofs_rail and cal_done must agree at every edge. The sequences come
from a toy plant closed around the model's rule (full scale linear in trim
in each range, sign from (full scale - T) x (r - 1/2) plus the lock point's
offset and noise) and are then replayed to both; each case also checks what
the rule must do there (converge, rail, switch or not, fail, freeze)."""
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import analysis as an  # noqa: E402
from model import gen_ge_lms, lms_rule  # noqa: E402
from model.lms_rule import BLOCK, LmsRule  # noqa: E402

TB = ROOT / "tests" / "cases" / "lms_paths_tb.sv"
RTL = [ROOT / "rtl" / "ge_lms_pkg.sv", ROOT / "rtl" / "ge_lms.sv"]
OUTPUTS = ("trim", "rng", "ofs", "cal_fail", "centred", "ofs_rail", "cal_done")
FRAC = 1 << 24


# ---------------------------------------------------------------- inputs
def edge_inputs(sign=0, residue=0, load=0, rng_start=0, lockpt_enable=1, lms_enable=1,
                trim_override_en=0, trim_override=0, rng_override=0, ofs_override_en=0,
                ofs_override=0):
    return dict(load=load, rng_start=rng_start, lockpt_enable=lockpt_enable,
                lms_enable=lms_enable, sign=sign, residue=residue,
                trim_override_en=trim_override_en, trim_override=trim_override,
                rng_override=rng_override, ofs_override_en=ofs_override_en,
                ofs_override=ofs_override & 0x7F)


def apply(rule, e):
    """One edge of the model's rule on one line of inputs; its outputs."""
    for name in ("lockpt_enable", "lms_enable", "trim_override_en", "trim_override",
                 "rng_override", "ofs_override_en", "ofs_override"):
        setattr(rule, name, e[name])
    rule.edge(e["sign"], e["residue"] >> 23, load=e["load"], rng_start=e["rng_start"])
    return (rule.trim, rule.rng, rule.ofs & 0x7F, int(rule.cal_fail), int(rule.centred),
            int(rule.ofs_rail), int(rule.cal_done))


def model_paths(inputs, **rule_args):
    rule = LmsRule(**rule_args)
    return [apply(rule, e) for e in inputs]


def closed_loop(blocks, scale, fraction, rng_start, seed, target_ofs=0, noise=0.02, gain=4.0,
                controls=None):
    """Inputs from a toy plant around the model's rule.

    scale(trim, rng): full scale over T (1 is right). The sign input of edge
    e belongs to the residue input of edge e - 2 (ge_lms's pairing): 1 (the
    reference leads) when gain x (scale - 1) x (r - 1/2) + (target_ofs - ofs)
    x 0.01 + noise > 0. controls(e) -> dict of control inputs for edge e
    (overrides, enables, load); a load at edge 0 starts the run.
    """
    rand = random.Random(seed)
    rule = LmsRule()
    step = int(round(fraction * FRAC)) % FRAC
    residue = 0
    residues = []
    inputs = []
    for e in range(blocks * BLOCK):
        extra = dict(controls(e)) if controls else {}
        if e == 0:
            extra.update(load=1, rng_start=rng_start)
        paired = residues[e - 2] if e >= 2 else 0
        lead = gain * (scale(rule.trim, rule.rng) - 1.0) * (paired / FRAC - 0.5) \
            + (target_ofs - rule.ofs) * 0.01 + rand.gauss(0.0, noise)
        e_in = edge_inputs(sign=int(lead > 0), residue=residue, **extra)
        inputs.append(e_in)
        residues.append(residue)
        apply(rule, e_in)
        residue = (residue + step) % FRAC
    return inputs


def linear(*ranges):
    """scale(trim, rng) from (at trim 0, per code) of range 0 and range 1."""
    return lambda trim, rng: ranges[rng][0] + ranges[rng][1] * trim


# ---------------------------------------------------------------- the RTL
@pytest.fixture(scope="module")
def rtl(tmp_path_factory):
    tool = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert tool and vvp, "iverilog and vvp must be on PATH: ge_lms cannot be compared"
    folder = tmp_path_factory.mktemp("lms_paths")
    image = folder / "lms_paths.vvp"
    subprocess.run([tool, "-g2012", "-o", str(image), "-s", "lms_paths_tb",
                    *map(str, RTL), str(TB)], check=True, capture_output=True, text=True)

    def run(name, inputs):
        source = folder / f"{name}.in"
        result = folder / f"{name}.out"
        source.write_text("".join(
            f"{e['load']} {e['rng_start']} {e['lockpt_enable']} {e['lms_enable']} {e['sign']} "
            f"{e['residue']:06x} {e['trim_override_en']} {e['trim_override']} "
            f"{e['rng_override']} {e['ofs_override_en']} {e['ofs_override']}\n" for e in inputs))
        done = subprocess.run([vvp, "-n", str(image), f"+in={source}", f"+out={result}"],
                              capture_output=True, text=True, timeout=600)
        assert done.returncode == 0, done.stdout + done.stderr
        lines = result.read_text().splitlines()
        assert lines and lines[-1] == f"END {len(inputs)}", f"{name}: the bench stopped early"
        return [tuple(int(v) for v in line.split()) for line in lines[:-1]]
    return run


def first_difference(rtl_rows, model_rows):
    for e, (a, b) in enumerate(zip(rtl_rows, model_rows)):
        if a != b:
            return e, dict(zip(OUTPUTS, a)), dict(zip(OUTPUTS, b))
    if len(rtl_rows) != len(model_rows):
        return min(len(rtl_rows), len(model_rows)), None, None
    return None


def column(rows, name):
    return [row[OUTPUTS.index(name)] for row in rows]


# ---------------------------------------------------------------- cases
def overrides(e):
    """Trim, rng and ofs held by override over blocks 10 to 19, released mid-block;
    the LMS off for blocks 30 to 33; the lock-point loop off for 40 edges."""
    c = {}
    if 10 * BLOCK + 5 <= e < 20 * BLOCK + 17:
        c.update(trim_override_en=1, trim_override=170, rng_override=1)
    if 12 * BLOCK <= e < 16 * BLOCK + 30:
        c.update(ofs_override_en=1, ofs_override=-16)
    if 30 * BLOCK <= e < 34 * BLOCK:
        c.update(lms_enable=0)
    if 45 * BLOCK + 20 <= e < 45 * BLOCK + 60:
        c.update(lockpt_enable=0)
    return c


def fuzz(seed=12, edges=60000):
    """Random segments of 512 to 6144 edges: each with its own sign bias against
    r[23], its residues (random, or an accumulator at a random or near-integer
    fraction, so that the spread walks through the gate's limits), its held
    controls (none, an enable low, a trim override at or near a rail, an ofs
    override) and now and then a load."""
    rand = random.Random(seed)
    inputs = []
    residue = 0
    while len(inputs) < edges:
        length = rand.randrange(512, 6145)
        bias = rand.choice([0.05, 0.2, 0.4, 0.5, 0.6, 0.8, 0.95])
        lead = rand.choice([0.3, 0.5, 0.5, 0.7, 0.97])
        step = rand.choice([None, rand.randrange(FRAC), FRAC // 130, FRAC // 97,
                            FRAC - FRAC // 150, 0])
        held = rand.choice([{}, {}, {}, dict(lms_enable=0), dict(lockpt_enable=0),
                            dict(trim_override_en=1,
                                 trim_override=rand.choice([0, 1, 190, 191, 192, 255,
                                                            rand.randrange(256)]),
                                 rng_override=rand.randrange(2)),
                            dict(ofs_override_en=1,
                                 ofs_override=rand.choice([63, 62, -64, -63,
                                                           rand.randrange(128)]))])
        load = not inputs or rand.random() < 0.25
        for k in range(length):
            residue = rand.randrange(FRAC) if step is None else (residue + step) % FRAC
            high = residue >> 23
            chance = lead if rand.random() < 0.5 else (bias if high else 1 - bias)
            e = edge_inputs(sign=int(rand.random() < chance), residue=residue,
                            load=int(load and k == 0), rng_start=rand.randrange(2), **held)
            inputs.append(e)
    return inputs[:edges]


CASES = {
    # trim 100 is right in range 0: from 128 down, then parked; ofs to 5
    "converge": lambda: closed_loop(60, linear((0.6, 0.004), (0.3, 0.002)), 0.3, 0, 1,
                                    target_ofs=5),
    # N < 18: range 0 too short at the ceiling, range 1 would be worse: no switch
    "rail_up_rng0": lambda: closed_loop(80, linear((0.3, 0.002), (0.15, 0.001)), 0.37, 0, 2),
    # N >= 18: range 1 too short at the ceiling: range 0, where trim 125 is right
    "rail_up_rng1": lambda: closed_loop(105, linear((0.5, 0.004), (0.25, 0.002)), 0.71, 1, 3),
    # range 0 too long at trim 0: range 1, where trim 150 is right
    "rail_down": lambda: closed_loop(170, linear((1.2, 0.004), (0.7, 0.002)), 0.43, 0, 4),
    # range 1 too long at trim 0: range 0 would be worse: no switch
    "rail_down_rng1": lambda: closed_loop(140, linear((2.4, 0.008), (1.2, 0.004)), 0.43, 1, 6),
    # integer channel: r[23] never set, trim frozen, ofs still walks
    "no_spread": lambda: closed_loop(30, linear((0.488, 0.004), (0.244, 0.002)), 0.0, 0, 7,
                                     target_ofs=-6),
    # overrides held, then released: the LMS goes on from the overridden values
    "overrides": lambda: closed_loop(70, linear((0.6, 0.004), (0.3, 0.002)), 0.3, 0, 8,
                                     target_ofs=3, controls=overrides),
    "fuzz": fuzz,
}


@pytest.fixture(scope="module")
def runs(rtl):
    out = {}
    for name, make in CASES.items():
        inputs = make()
        out[name] = (inputs, rtl(name, inputs), model_paths(inputs))
    return out


@pytest.mark.parametrize("name", list(CASES))
def test_rtl_and_model_agree_edge_for_edge(runs, name):
    inputs, rtl_rows, model_rows = runs[name]
    assert len(rtl_rows) == len(inputs) == len(model_rows)
    diff = first_difference(rtl_rows, model_rows)
    assert diff is None, f"{name}: edge {diff[0]}: RTL {diff[1]}, model {diff[2]}"


def test_converging_parks_at_the_right_trim(runs):
    _, rows, _ = runs["converge"]
    trims = column(rows, "trim")
    assert set(column(rows, "rng")) == {0} and not any(column(rows, "cal_fail"))
    assert trims[0] == lms_rule.SAFE_TRIM and abs(trims[-1] - 100) <= 2
    # one step a block at most
    assert all(abs(b - a) <= 1 for a, b in zip(trims[::BLOCK], trims[BLOCK::BLOCK]))
    assert abs(column(rows, "ofs")[-1] - 5) <= 1


def test_too_short_in_range_0_fails_without_a_switch(runs):
    _, rows, _ = runs["rail_up_rng0"]
    assert set(column(rows, "rng")) == {0}
    trims = column(rows, "trim")
    fail = column(rows, "cal_fail")
    assert max(trims) == lms_rule.TRIM_CEILING and trims[-1] == lms_rule.TRIM_CEILING
    assert fail[-1] == 1
    # load at edge 0, a step at the end of every block (edges 64, 128, ...): the
    # ceiling at the 63rd block's end, four blocks at it, then the flag
    reached = trims.index(lms_rule.TRIM_CEILING)
    flagged = fail.index(1)
    assert reached == (lms_rule.TRIM_CEILING - lms_rule.SAFE_TRIM) * BLOCK
    assert flagged - reached == lms_rule.RAIL_BLOCKS * BLOCK


def test_too_short_in_range_1_switches_to_range_0(runs):
    _, rows, _ = runs["rail_up_rng1"]
    rng = column(rows, "rng")
    switch = rng.index(0)
    assert rng[0] == 1 and set(rng[switch:]) == {0}
    trims = column(rows, "trim")
    assert trims[switch - 1] == lms_rule.TRIM_CEILING and trims[switch] == lms_rule.SAFE_TRIM
    assert not any(column(rows, "cal_fail")) and abs(trims[-1] - 125) <= 2


def test_too_long_in_range_0_switches_to_range_1(runs):
    _, rows, _ = runs["rail_down"]
    rng = column(rows, "rng")
    switch = rng.index(1)
    assert set(rng[:switch]) == {0} and set(rng[switch:]) == {1}
    trims = column(rows, "trim")
    assert trims[switch - 1] == 0 and trims[switch] == lms_rule.SAFE_TRIM
    assert not any(column(rows, "cal_fail")) and abs(trims[-1] - 150) <= 2


def test_too_long_in_range_1_fails_at_trim_0(runs):
    _, rows, _ = runs["rail_down_rng1"]
    assert set(column(rows, "rng")) == {1}
    assert column(rows, "cal_fail")[-1] == 1 and column(rows, "trim")[-1] == 0


def test_no_spread_freezes_the_trim(runs):
    _, rows, _ = runs["no_spread"]
    assert set(column(rows, "trim")) == {lms_rule.SAFE_TRIM}
    assert column(rows, "cal_done")[-1] == 1 and not any(column(rows, "cal_fail"))
    ofs = column(rows, "ofs")[-1]
    assert ofs - 128 == pytest.approx(-6, abs=1)          # 7-bit code of -6


def test_overrides_hold_and_release(runs):
    _, rows, _ = runs["overrides"]
    trims, rng = column(rows, "trim"), column(rows, "rng")
    held = range(10 * BLOCK + 5, 20 * BLOCK + 17)
    assert {trims[e] for e in held} == {170} and {rng[e] for e in held} == {1}
    assert {column(rows, "ofs")[e] for e in range(12 * BLOCK, 16 * BLOCK + 30)} == {128 - 16}
    # released in range 1 at 170 (full scale 0.64 of T): the LMS goes on from there
    after = trims[20 * BLOCK + 17]
    assert after == 170 and rng[20 * BLOCK + 17] == 1
    assert max(trims[20 * BLOCK + 17:30 * BLOCK]) > 170
    # the LMS held off: no step over blocks 30 to 33
    assert len(set(trims[30 * BLOCK + 1:34 * BLOCK])) == 1


def test_fuzz_reaches_every_branch(runs):
    _, rows, _ = runs["fuzz"]
    for name in ("cal_fail", "centred", "ofs_rail", "cal_done"):
        assert set(column(rows, name)) == {0, 1}, name
    assert set(column(rows, "rng")) == {0, 1}


def test_a_planted_difference_is_caught(runs):
    """The model with LMS_THRESHOLD 11 (the RTL keeps 12) must part from the RTL."""
    parted = []
    for name, (inputs, rtl_rows, _) in runs.items():
        if first_difference(rtl_rows, model_paths(inputs, lms_threshold=11)) is not None:
            parted.append(name)
    assert parted, "a threshold of 11 in the model went unseen"
    for args in (dict(rail_blocks=3), dict(min_spread=15), dict(trim_ceiling=190)):
        assert any(first_difference(rtl_rows, model_paths(inputs, **args)) is not None
                   for inputs, rtl_rows, _ in runs.values()), args


# ---------------------------------------------------------------- one source
def test_generated_package_is_current():
    text = (ROOT / "rtl" / "ge_lms_pkg.sv").read_text()
    assert text == gen_ge_lms.text()
    assert "Generated by model/gen_ge_lms.py" in text
    assert f"TRIM_CEILING   = 8'd{lms_rule.TRIM_CEILING};" in text


def test_ge_lms_takes_its_defaults_from_the_package():
    text = (ROOT / "rtl" / "ge_lms.sv").read_text()
    for name in ("BLOCK_LOG2", "OFS_THRESHOLD", "LMS_THRESHOLD", "MIN_SPREAD", "RAIL_BLOCKS",
                 "SETTLED_BLOCKS", "TRIM_CEILING", "SAFE_TRIM"):
        assert re.search(rf"parameter\s+[\w\[\]: ]*\b{name}\s*=\s*ge_lms_pkg::{name}\b", text), name


def test_ge_ctrl_passes_the_same_constants():
    """ge_ctrl's own TRIM_CEILING, SAFE_TRIM and range-1 threshold are the rule's
    (as the package's names or as the same numbers)."""
    text = (ROOT / "rtl" / "ge_ctrl.sv").read_text()
    for name, value in (("TRIM_CEILING", lms_rule.TRIM_CEILING),
                        ("SAFE_TRIM", lms_rule.SAFE_TRIM)):
        m = re.search(rf"parameter\s+logic\s*\[7:0\]\s*{name}\s*=\s*([^,\n]+)", text)
        assert m, name
        assert m.group(1).strip() in (f"8'd{value}", f"ge_lms_pkg::{name}"), (name, m.group(1))
    m = re.search(r"assign\s+rng_start\s*=\s*\(fcw_used\[28:24\]\s*>=\s*([^)]+)\)", text)
    assert m and m.group(1).strip() in (f"5'd{lms_rule.RNG_START_N}", "ge_lms_pkg::RNG_START_N")


def test_the_model_reads_the_one_source():
    assert an.TRIM_CEILING == lms_rule.TRIM_CEILING and an.RNG_START_N == lms_rule.RNG_START_N
    assert an.DECISIONS == lms_rule.BLOCK
    assert an.OFS_LIMIT == (lms_rule.OFS_MIN, lms_rule.OFS_MAX)
    assert lms_rule.start_range(17.99) == 0 and lms_rule.start_range(18.0) == 1

# ============================================================================
# test_model_bench.py: the model bench's tuning deck and its frequencies
# ============================================================================
import importlib.util
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ge import pump_bias, vco_char  # noqa: E402

# benches/model.py under another name: the model package holds the name "model"
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

import numpy as np  # noqa: E402
import pytest  # noqa: E402

from ge.spice import SimError  # noqa: E402

# mid-range (0.85 V) and end frequencies (MHz) as the tt run of aedb28e read them
TT = {1: (906.4, 1045.4, 1191.8), 2: (797.8, 922.7, 1055.8), 3: (706.7, 819.2, 940.1),
      4: (640.6, 743.5, 854.8), 5: (580.4, 674.6, 777.0), 6: (534.0, 621.3, 716.3),
      7: (491.5, 572.5, 660.8)}


def ladder(known, ratio=1.1):
    """Every band's three frequencies (Hz): the known ones, the others by a fixed ratio."""
    out = {}
    for band in range(vco_char.BANDS):
        near = min(known, key=lambda k: abs(k - band))
        out[band] = tuple(f * 1e6 * ratio ** (near - band) for f in known[near])
    return out


class _Corner:
    folder = Path(".")


def fake_chain(table, calls):
    def chain(bands, vctrl, step):
        calls.append((list(bands), vctrl, step))
        k = [0.45, 0.85, 1.25].index(vctrl)
        return [{"band": b, "freq": table[b][k]} for b in bands]
    return chain


def test_ring_walks_the_tt_bands_in_chains():
    calls = []
    curves = bench.Ring(_Corner(), fake_chain(ladder(TT), calls)).curves()
    # the walk's bands: mid-range from 1045 MHz (>= 1000) down to 572 MHz (<= 600)
    assert sorted(curves) == [1, 2, 3, 4, 5, 6, 7]
    v, f = curves[3]
    assert list(v) == bench.TUNE_V and list(f) == pytest.approx([706.7e6, 819.2e6, 940.1e6])
    mids = [c for c in calls if c[1] == 0.85]
    assert mids[0] == ([3, 4, 5], 0.85, bench.FIRST_CHAIN_STEP_PS)
    # the faster extension reaches band 0 (ratio 1.10 from bands 3 and 4 predicts 3 bands)
    assert mids[1][0] == [0, 1, 2] and mids[2][0] == [6, 7]
    # the ends run the walked bands only, at 50 steps a cycle of their bound
    low, high = calls[-2], calls[-1]
    assert low[:2] == ([1, 2, 3, 4, 5, 6, 7], 0.45) and low[2] == vco_char.step_for(1045.4e6)
    assert high[:2] == ([1, 2, 3, 4, 5, 6, 7], 1.25)
    assert high[2] == vco_char.step_for(bench.HIGH_OVER_MID * 1045.4e6)
    assert high[2] * 1191.8e6 * 50 <= 1e12


def test_plan_extension_directions_and_steps():
    first, step = bench.plan_extension({}, 3)
    assert first == list(bench.FIRST_CHAIN) and step == bench.FIRST_CHAIN_STEP_PS
    mid = {3: 800e6, 4: 800e6 / 1.1, 5: 800e6 / 1.21}
    # faster: 800 * 1.1^3 = 1065 MHz >= 1000, three bands, step at 1.1 times that
    bands, step = bench.plan_extension(mid, 2)
    assert bands == [0, 1, 2] and step == vco_char.step_for(1.1 * 800e6 * 1.1 ** 3)
    # slower: 661 MHz down to 600 at 1.1 a band is 1.02 bands, stretched 1.15: 2 bands,
    # the measured band 5 bounds their step
    bands, step = bench.plan_extension(mid, 6)
    assert bands == [6, 7] and step == vco_char.step_for(mid[5])
    # clipped at the code range
    assert bench.plan_extension({14: 620e6, 15: 600e6}, 13)[0][0] >= 0
    with pytest.raises(ValueError):
        bench.plan_extension(mid, 16)
    with pytest.raises(ValueError):
        bench.plan_extension({}, 9)           # not in the first chain


def test_ring_fails_on_garbled_chains():
    table = ladder(TT)
    # a chain that returns other bands than asked
    def wrong(bands, vctrl, step):
        return [{"band": b + 1, "freq": table[b][1]} for b in bands]
    with pytest.raises(SimError):
        bench.Ring(_Corner(), wrong).curves()
    # bands in the wrong order of speed (slow codes faster): no ratio above 1
    swapped = {b: table[vco_char.BANDS - 1 - b] for b in table}
    with pytest.raises(SimError):
        bench.Ring(_Corner(), fake_chain(swapped, [])).curves()


def test_ring_at_a_fast_corner_walks_slower_only():
    # ff_cold of aedb28e: band 3 already runs at 1061 MHz at 0.85 V
    ff = {3: (914.8, 1061.5, 1225.8), 8: (608.3, 709.7, 825.6), 11: (506.2, 591.7, 690.0)}
    table = ladder(ff, 1.07)
    calls = []
    curves = bench.Ring(_Corner(), fake_chain(table, calls)).curves()
    assert min(curves) == 3 and np.interp(0.85, *curves[max(curves)]) <= 600e6
    assert np.interp(0.85, *curves[max(curves) - 1]) > 600e6
    assert all(c[0][0] >= 3 for c in calls)


PUMP = {"points": [[0, 0.85, -7e-12, 10e-6]], "sign_offset_s": 6e-12,
        "ofs_step_s": {"0": -1.8e-12}, "sign_noise_s": 0.0}


def _fake_bench(monkeypatch, tmp_path, corner="tt", dtc_fails=False, logic_fails=False):
    """main() with every run and scan replaced: the threads' plumbing only."""
    class Corner:
        name = corner
        folder = tmp_path
    monkeypatch.setattr(bench, "Corner", Corner)
    monkeypatch.setattr(bench, "rescap", lambda c: ("nom", "nom"))
    curves = {b: (np.array(bench.TUNE_V), np.array(f) * 1e6) for b, f in TT.items()}
    c_in = ((0.45, 0.85, 1.25), (0.30e-12, 0.35e-12, 0.50e-12))
    ib = {"low": 11.0e-6, "nom": 9.5e-6, "high": 8.4e-6}
    monkeypatch.setattr(bench, "ring_runs",
                        lambda c: ({"r1": 33e3, "c1": 17e-12, "c2": 1.4e-12, "ib_cp": ib,
                                    "vpre": (0.648, 0.848, 1.047)}, curves, c_in))

    def spur_dtc(c):
        if dtc_fails:
            raise SimError("no edge")
        return "curve", "trim_for", [(255, 2.7e-9)], "rec0"
    monkeypatch.setattr(bench, "spur_dtc", spur_dtc)
    monkeypatch.setattr(bench, "cal_dtc", lambda c, top: (0.98, ("settings", "delays", 0.98)))
    monkeypatch.setattr(bench, "lock_dtc",
                        lambda c, curve, pairs, rec0: ("both", {0: pairs}, {0: rec0, 1: "rec1"}))

    def pump_runs(c, points):
        seen["points"] = points
        return PUMP
    monkeypatch.setattr(bench, "pump_runs_timed", pump_runs)

    def lock_figures(plant, pump, dtc, scans):
        seen["lock"] = (pump, dtc, scans, plant.c2_at(0.85))
        return {"lock_error_s": 61.5e-12}
    monkeypatch.setattr(bench, "lock_figures", lock_figures)
    def loop_figures(p, r, c, ib_cp):
        # the pump at ge_bias's measured ib_cp, the rule on the measured taps
        seen["loop"] = (p.icp_amps[0], p.vpre, ib_cp["high"])
        return {"bw_min": 0.7e6, "bw_max": 1.3e6, "pm_min": 55.0}
    monkeypatch.setattr(bench, "loop_figures", loop_figures)
    seen = {}

    def spur_figures(plant, pump, curve, trim_for, ranged, scans):
        seen["spur"] = (pump, curve, trim_for, ranged, scans)
        return {"spur_dbc": -33.0}
    monkeypatch.setattr(bench, "spur_figures", spur_figures)

    def write_plant_file(c, plant, sweeps, cal, pump):
        seen["plant"] = (sweeps, cal, pump)
        return tmp_path / "plant.json"
    monkeypatch.setattr(bench, "write_plant_file", write_plant_file)

    def logic_runs(c, path):
        seen["logic"] = path
        cal = {"line": None, "error": "case cal: failure", "cpu_s": 20.0, "wall_s": 21.0} \
            if logic_fails else {"line": "cal_fail_flag = 1", "error": None, "cpu_s": 20.0,
                                 "wall_s": 21.0}
        return {"lock": {"line": "lock_time_us = 117.430", "error": None, "cpu_s": 10.0,
                         "wall_s": 11.0}, "cal": cal}
    monkeypatch.setattr(bench, "logic_runs", logic_runs)
    monkeypatch.setattr(bench.jitter, "jitter_figures",
                        lambda c, plot, op, log, plant: {"jitter_ps": 40.0,
                                                         "vctrl_v": op["vctrl"],
                                                         "c2_pf": plant.c2_at(op["vctrl"]) * 1e12})
    return seen


def test_main_prints_every_row(monkeypatch, tmp_path, capsys):
    seen = _fake_bench(monkeypatch, tmp_path)
    assert bench.main([]) == 0
    out = capsys.readouterr().out
    for line in ("bw_mhz = 0.7000", "bw_mhz = 1.3000", "pm_deg = 55.000", "spur_dbc = -33.000",
                 "cal_fail_flag = 1", "jitter_ps = 40.0000", "lock_error_ps = 61.500",
                 "lock_time_us = 117.430"):
        assert line in out
    points = seen.pop("points")
    assert seen == {"spur": (PUMP, "curve", "trim_for", "both", {0: [(255, 2.7e-9)]}),
                    "lock": (PUMP, "both", {0: [(255, 2.7e-9)]}, pytest.approx(1.75e-12)),
                    "loop": (pytest.approx(9.5e-6), (0.648, 0.848, 1.047), 8.4e-6),
                    "plant": ({0: "rec0", 1: "rec1"}, ("settings", "delays", 0.98), PUMP),
                    "logic": tmp_path / "plant.json"}
    # every model channel's operating point, and the logic's channels at codes either side
    codes = {c for c, _ in points}
    assert all(0 <= c <= 7 for c in codes) and len(points) == len(set(points))
    for n in bench.LOGIC_N:
        code, vctrl = bench.pump_zero.operating_point(
            bench.Plant(bands=dict((b, (np.array(bench.TUNE_V), np.array(f) * 1e6))
                                   for b, f in TT.items()), vpre=(0.648, 0.848, 1.047)), n)
        v = round(vctrl, 2)
        assert {(c, v) for c in (code - 1, code, code + 1) if 0 <= c <= 7} <= set(points)


def test_main_prints_no_figure_for_a_failed_logic_case(monkeypatch, tmp_path, capsys):
    _fake_bench(monkeypatch, tmp_path, logic_fails=True)
    # a non-zero exit would void every figure of the run in signoff: the bench
    # ends normally and the failed case's row goes unmeasured, which fails it
    assert bench.main([]) == 0
    captured = capsys.readouterr()
    # the case that ran prints its figure; the failed one none, never a zero
    assert "lock_time_us = 117.430" in captured.out and "cal_fail_flag" not in captured.out
    assert "case cal: no figure" in captured.err


def test_attempt_gives_no_figure_on_a_model_error(capsys):
    def broken():
        raise bench.ModelError("the LMS did not park")
    assert bench.attempt("spur", broken) == {}
    assert "spur: no figure: the LMS did not park" in capsys.readouterr().err
    assert bench.attempt("spur", lambda: {"spur_dbc": -40.0}) == {"spur_dbc": -40.0}


def test_search_bands_follows_ge_band():
    mid = {b: 1400e6 / 1.1 ** b for b in range(16)}
    asked = []

    def freq(b):
        asked.append(b)
        return mid[b]
    # band 0 (the reset band of the ring's wait); 990 MHz: band 3 (1052 MHz) is the
    # slowest faster band; trials 8, 4, 2, 3, then 3 and 4
    assert bench.search_bands(freq, [19.8], 50e6) == {0, 8, 4, 2, 3}
    assert asked == [0, 8, 4, 2, 3]
    assert bench.search_bands(freq, [], 50e6) == set()
    # a trial within the margin is followed both ways
    near = dict(mid)
    near[4] = 990e6 * 1.005
    both = bench.search_bands(near.__getitem__, [19.8], 50e6)
    assert {8, 4, 6, 5, 2, 3} <= both
    # 602 MHz: trials 8 (653 MHz, faster), 12, 10, 9, then 9 and 10
    assert bench.search_bands(mid.__getitem__, [12.04], 50e6) == {0, 8, 12, 10, 9}


def test_ring_measures_the_search_bands_beyond_the_walk():
    calls = []
    # tt of the CI run: the walk takes bands 3 to 11; the ring's wait runs band 0,
    # the search at 990 MHz visits band 2 and at 602 MHz band 12
    tt = {3: (911.4, 1049.5, 1200.1), 4: (825.3, 951.5, 1089.5), 11: (514.8, 597.0, 688.0)}
    table = ladder(tt, 1.08)
    curves = bench.Ring(_Corner(), fake_chain(table, calls)).curves(search_n=bench.LOGIC_N)
    assert sorted(curves) == list(range(13))
    walked = bench.Ring(_Corner(), fake_chain(table, [])).curves()
    assert sorted(walked) == list(range(3, 12))
    low, high = calls[-2], calls[-1]
    assert low[0] == sorted(curves) == high[0]


def test_main_copies_the_phase_noise_plot(monkeypatch, tmp_path, capsys):
    _fake_bench(monkeypatch, tmp_path)

    def figures(c, plot, op, log, plant):
        Path(plot).write_bytes(b"png of the run")
        return {"jitter_ps": 40.0}
    monkeypatch.setattr(bench.jitter, "jitter_figures", figures)
    out = tmp_path / "doc.png"
    assert bench.main(["--plot", str(out)]) == 0
    assert out.read_bytes() == b"png of the run" == (tmp_path / "phase_noise_tt.png").read_bytes()


def test_main_jitter_at_tt_only(monkeypatch, tmp_path, capsys):
    _fake_bench(monkeypatch, tmp_path, corner="ss_hot")
    assert bench.main([]) == 0
    assert "jitter_ps" not in capsys.readouterr().out


def test_main_fails_when_a_dtc_run_fails(monkeypatch, tmp_path, capsys):
    _fake_bench(monkeypatch, tmp_path, dtc_fails=True)
    with pytest.raises(SimError):
        bench.main([])
    assert "spur_dbc" not in capsys.readouterr().out


def test_pump_bias_variant_rewrites_res_and_temperature(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text("* ss_hot\n.include /k/parameters_res_high.spice\n"
                      ".include /k/parameters_cap_high.spice\n.temp 125\n.param vdd=1.71\n")

    class C:
        pass
    c = C()
    c.header, c.folder, c.netlist, c.vdd = header, tmp_path, tmp_path / "n.spice", 1.71
    at = pump_bias.variant(c, "low", -40, tmp_path / "v" / "h.spice")
    text = at.header.read_text()
    assert "parameters_res_low.spice" in text and "parameters_res_high" not in text
    assert ".temp -40\n" in text and ".temp 125" not in text
    assert "parameters_cap_high.spice" in text and at.folder == tmp_path / "v"
    assert c.header == header        # the corner itself is left as it was
    same = pump_bias.variant(c, "nom", None, tmp_path / "w" / "h.spice").header.read_text()
    assert ".temp 125\n" in same and "parameters_res_nom.spice" in same
    header.write_text("* no res\n.temp 25\n")
    with pytest.raises(SimError):
        pump_bias.variant(c, "low", None, tmp_path / "x" / "h.spice")


def test_logic_case_child_process(monkeypatch, tmp_path):
    """The bench reads a case's one figure line from its child, else no figure."""
    script = tmp_path / "run.py"
    monkeypatch.setattr(bench, "LOGIC_RUN", script)
    script.write_text("import sys\nprint('lock_time_us = 117.430')\n")
    out = bench.logic_case("lock", tmp_path / "plant.json", tmp_path / "lock")
    assert out["line"] == "lock_time_us = 117.430" and out["error"] is None
    assert out["cpu_s"] >= 0 and out["wall_s"] > 0
    # a child that fails, or prints the other case's figure or none, gives nothing
    script.write_text("import sys\nprint('model_logic: no lock', file=sys.stderr)\nsys.exit(1)\n")
    out = bench.logic_case("lock", tmp_path / "plant.json", tmp_path / "lock")
    assert out["line"] is None and "no lock" in out["error"]
    script.write_text("print('cal_fail_flag = 1')\n")
    assert bench.logic_case("lock", tmp_path / "p.json", tmp_path / "l")["line"] is None
    script.write_text("print('lock_time_us = 1')\nprint('lock_time_us = 2')\n")
    assert bench.logic_case("lock", tmp_path / "p.json", tmp_path / "l")["line"] is None

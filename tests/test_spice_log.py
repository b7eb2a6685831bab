# ============================================================================
# test_spice_log.py: reading ngspice logs for figures and failures
# ============================================================================
import numpy as np
import pytest

from ge import spice

GOOD = """
No. of Data Rows : 232
tpd                 =   1.50000e-09
fosc = 9.9e+08
"""

FAILED = GOOD + """Error: measure  t2  when(WHEN) : out of interval
 .meas tran t2 when v(a)=0.5 rise=5 failed!
"""


def test_values_are_read():
    values = spice.parse_log(GOOD)
    assert values == {"tpd": pytest.approx(1.5e-9), "fosc": pytest.approx(9.9e8)}


def test_failed_measure_fails_unless_expected():
    with pytest.raises(spice.SimError):
        spice.parse_log(FAILED)
    values = spice.parse_log(FAILED, may_fail=["t2"])
    assert "t2" not in values and values["tpd"] == pytest.approx(1.5e-9)


def test_error_line_fails():
    with pytest.raises(spice.SimError):
        spice.parse_log(GOOD + "Error: unknown subckt: x1 a b foo\n")
    with pytest.raises(spice.SimError):
        spice.parse_log(GOOD + "doAnalyses: TRAN:  Timestep too small\n")


def test_wrdata_missing_or_garbled(tmp_path):
    with pytest.raises(spice.SimError):
        spice.read_wrdata(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a) v(b)\n0 1\n")
    with pytest.raises(spice.SimError):
        spice.read_wrdata(bad)
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1e-9 2\n")
    data = spice.read_wrdata(good)
    assert list(data["v(a)"]) == [1.0, 2.0]


def test_wrdata_repeated_name_keeps_first(tmp_path):
    # wrdata of "all" writes the time scale again among the vectors
    path = tmp_path / "all.txt"
    path.write_text("time v(a) TIME\n0 1 5\n1e-9 2 6\n")
    data = spice.read_wrdata(path)
    assert list(data["time"]) == [0.0, 1e-9]
    assert list(data["v(a)"]) == [1.0, 2.0]


def fake_corner(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return type("C", (), {"header": header, "netlist": netlist, "folder": tmp_path})()


def test_deck_sets_the_solver(tmp_path):
    corner = fake_corner(tmp_path)
    text = spice.deck("t", corner, "R1 a 0 1k")
    assert "\n.option klu\n" in text and "sparse" not in text
    text = spice.deck("t", corner, "R1 a 0 1k", solver="sparse")
    assert "\n.option sparse\n" in text and "klu" not in text


def test_deck_refuses_an_unknown_solver(tmp_path):
    with pytest.raises(spice.SimError):
        spice.deck("t", fake_corner(tmp_path), "R1 a 0 1k", solver="nokit")


def test_write_whole_replaces_and_keeps(tmp_path):
    path = tmp_path / ".spiceinit"
    spice.write_whole(path, "set ngbehavior=hsa\n")
    assert path.read_text() == "set ngbehavior=hsa\n"
    spice.write_whole(path, "set num_threads=1\n")
    assert path.read_text() == "set num_threads=1\n"
    assert not list(tmp_path.glob("*.part"))


def test_run_folder_gets_the_compatibility_mode(tmp_path, monkeypatch):
    """The .spiceinit that spice.run leaves holds the kit's compatibility mode."""
    calls = []

    class Done:
        returncode, stdout, stderr = 0, "x = 1\n", ""

    def fake(argv, cwd, **kwargs):
        calls.append((tmp_path / ".spiceinit").read_text())
        return Done()
    monkeypatch.setattr(spice.subprocess, "run", fake)
    assert spice.run("* t\n.end\n", tmp_path, "t") == {"x": 1.0}
    assert "set ngbehavior=hsa" in calls[0]


# ---------------------------------------------------------------- raw files
def write_raw(path, names, rows, flags="real", points=None):
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_raw_state_interpolated_by_node(tmp_path):
    path = tmp_path / "state.raw"
    write_raw(path, ["time", "v(a)", "i(v1)", "v(x1.b)"],
              [[0.0, 0.0, 1e-3, 1.8], [1e-9, 1.0, 2e-3, 0.8]])
    names, data = spice.read_raw(path)
    state = spice.state_at(names, data, 0.25e-9)
    assert state == pytest.approx({"a": 0.25, "x1.b": 1.55})
    # outside the run, a complex plot and a short file fail
    with pytest.raises(spice.SimError):
        spice.state_at(names, data, 2e-9)
    write_raw(path, ["time", "v(a)"], [[0.0, 0.0]], flags="complex")
    with pytest.raises(spice.SimError):
        spice.read_raw(path)
    write_raw(path, ["time", "v(a)"], [[0.0, 0.0]], points=2)
    with pytest.raises(spice.SimError):
        spice.read_raw(path)
    with pytest.raises(spice.SimError):
        spice.read_raw(tmp_path / "missing.raw")

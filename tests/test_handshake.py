# ============================================================================
# test_handshake.py: ge_handshake under Icarus, words, latency and resets
# ============================================================================
import subprocess
from pathlib import Path

import pytest

from ge.spice import ROOT

RTL = ROOT / "rtl" / "ge_handshake.sv"
TESTBENCH = ROOT / "tests" / "cases" / "handshake_tb.sv"
RESET_WORD = 0xA5C3
CHANGES = 400
SEED = 7

# (source period, destination period) in ps: pclk -> clk_ref as in ge_ctrl's
# configuration crossing, clk_ref -> pclk as in its status crossing, each a
# little off 2:1 so that the edges walk through each other, and exactly 2:1
CLOCKS = ((10000, 19700), (20000, 9700), (10000, 20000), (20000, 10000))


# ----------------------------------------------------------------------------
# running the testbench
# ----------------------------------------------------------------------------
def simulate(folder, ts_ps, td_ps, rtl=RTL, changes=CHANGES, seed=SEED):
    """Run handshake_tb; return (d changes, q changes, markers), times in ps."""
    folder = Path(folder)
    vvp = folder / "handshake_tb.vvp"
    log = folder / "handshake_tb.txt"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "handshake_tb", "-o", str(vvp),
                    str(TESTBENCH), str(rtl)], check=True, capture_output=True, text=True)
    subprocess.run(["vvp", "-n", str(vvp), f"+ts_ps={ts_ps}", f"+td_ps={td_ps}",
                    f"+changes={changes}", f"+seed={seed}", f"+log={log}"], check=True,
                   capture_output=True, text=True, cwd=folder)
    lines = log.read_text().split("\n")
    assert "END" in lines, "testbench log ended early"
    d_words, q_words, markers = [], [], {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] == "END":
            continue
        if fields[0] == "M":
            markers.setdefault(fields[1], []).append(int(fields[2]))
            continue
        assert fields[0] in "DQ" and len(fields) == 3, f"unread line: {line}"
        assert all(c in "0123456789abcdef" for c in fields[2]), f"unknown bits: {line}"
        entry = (int(fields[1]), int(fields[2], 16))
        (d_words if fields[0] == "D" else q_words).append(entry)
    return d_words, q_words, markers


def bounds(ts_ps, td_ps):
    """Latency of a change of d, launched 1 ns after a source edge, to q (ps).

    The change is taken at the next source edge (T_s - 1 ns later) at the
    soonest and q loads on the third destination edge after it; at the latest
    the word just missed a request: one handshake (3 T_d + 3 T_s) and the
    three destination edges of its own request."""
    return 2 * td_ps + ts_ps - 1000, 6 * td_ps + 3 * ts_ps - 1000


def q_at(q_words, when):
    """The word on q just after time when."""
    value = None
    for t, word in q_words:
        if t > when:
            break
        value = word
    return value


def origin(d_words):
    index = {word: i for i, (_, word) in enumerate(d_words)}
    assert len(index) == len(d_words), "the bench wrote a word twice"
    assert RESET_WORD not in index
    return index


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    results = {}
    for clocks in CLOCKS:
        folder = tmp_path_factory.mktemp(f"handshake_{clocks[0]}_{clocks[1]}")
        results[clocks] = simulate(folder, *clocks)
    return results


def words_in_order(d_words, q_words):
    """Every word of q is a word of d or the reset word, and newer than the last."""
    index = origin(d_words)
    last = -1
    for t, word in q_words:
        if word == RESET_WORD:
            continue
        assert word in index, f"q took {word:#06x} at {t} ps, never a word of d"
        assert index[word] > last, f"q took {word:#06x} at {t} ps again or out of order"
        last = index[word]


def latencies(d_words, q_words, start, stop):
    """(d time, latency) of each word of d written in [start, stop) that reached q."""
    shown = {}
    for t, word in q_words:
        shown.setdefault(word, t)
    return [(t, shown[word] - t) for t, word in d_words
            if start <= t < stop and word in shown]


# ----------------------------------------------------------------------------
# the crossing against its stated behaviour
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("clocks", CLOCKS)
def test_reset_word_before_any_edge(runs, clocks):
    _, q_words, markers = runs[clocks]
    assert q_at(q_words, markers["reset"][0]) == RESET_WORD
    assert all(word == RESET_WORD for t, word in q_words if t < markers["run"][0])


@pytest.mark.parametrize("clocks", CLOCKS)
def test_words_whole_and_in_order(runs, clocks):
    d_words, q_words, _ = runs[clocks]
    words_in_order(d_words, q_words)


@pytest.mark.parametrize("clocks", CLOCKS)
def test_latency_within_bounds(runs, clocks):
    d_words, q_words, markers = runs[clocks]
    low, high = bounds(*clocks)
    seen = latencies(d_words, q_words, markers["run"][0], markers["dstreset"][0])
    assert len(seen) > 0.5 * CHANGES
    values = [latency for _, latency in seen]
    assert min(values) >= low, f"a word crossed in {min(values)} ps, under {low}"
    assert max(values) <= high, f"a word took {max(values)} ps, over {high}"
    # the walk of the edges reaches near both ends
    assert min(values) < low + clocks[1] and max(values) > 0.6 * high


@pytest.mark.parametrize("clocks", CLOCKS)
def test_held_words_always_arrive(runs, clocks):
    d_words, q_words, markers = runs[clocks]
    ts_ps, td_ps = clocks
    shown = {word for _, word in q_words}
    period = 3 * td_ps + 3 * ts_ps
    stop = markers["dstreset"][0]
    held = [(word, t) for (t, word), (t_next, _) in zip(d_words, d_words[1:])
            if t_next - t > period and t_next <= stop]
    assert len(held) > 0.2 * CHANGES
    missed = [(t, word) for word, t in held if word not in shown]
    assert not missed, f"words held over a handshake never reached q: {missed[:3]}"


@pytest.mark.parametrize("clocks", CLOCKS)
def test_last_value_wins(runs, clocks):
    d_words, q_words, markers = runs[clocks]
    start = markers["twice"][0]
    pair = [(t, word) for t, word in d_words if t > start][:2]
    (t_first, _), (t_second, second) = pair
    assert t_second - t_first == clocks[0]
    _, high = bounds(*clocks)
    assert q_at(q_words, t_second + high) == second
    t_next = next(t for t, _ in d_words if t > t_second)
    assert q_at(q_words, t_next) == second


@pytest.mark.parametrize("clocks", CLOCKS)
def test_destination_reset_takes_no_stale_word(runs, clocks):
    d_words, q_words, markers = runs[clocks]
    _, high = bounds(*clocks)
    for held_from, released in zip(markers["dstreset"], markers["dstrun"]):
        assert q_at(q_words, held_from) == RESET_WORD
        inside = [word for t, word in d_words if held_from < t < released]
        assert len(inside) == 1
        after = [word for t, word in q_words if t > released and word != RESET_WORD]
        assert after and after[0] == inside[0], "a word from before the reset came out"
        first = next(t for t, word in q_words if t > released and word == inside[0])
        assert first - released <= high
        assert all(word == RESET_WORD for t, word in q_words if held_from <= t < first)


@pytest.mark.parametrize("clocks", CLOCKS)
def test_source_reset_shows_reset_word(runs, clocks):
    d_words, q_words, markers = runs[clocks]
    _, high = bounds(*clocks)
    for cleared, released in zip(markers["cleared"], markers["srcrun"]):
        assert q_at(q_words, cleared) == RESET_WORD
        inside = [word for t, word in d_words if cleared < t < released]
        assert len(inside) == 1
        after = [(t, word) for t, word in q_words if t > cleared and word != RESET_WORD]
        assert after and after[0][1] == inside[0], "a word from before the reset came out"
        assert after[0][0] - released <= high


# ----------------------------------------------------------------------------
# planted faults on copies: the checks above must catch them
# ----------------------------------------------------------------------------
def patched(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1, "the line to patch is not in the RTL exactly once"
    copy = tmp_path / "ge_handshake.sv"
    copy.write_text(text.replace(old, new))
    return copy


def test_one_flop_synchroniser_is_caught(tmp_path):
    rtl = patched(tmp_path, "req_sync <= req_meta;", "req_sync <= req;")
    d_words, q_words, markers = simulate(tmp_path, 10000, 19700, rtl=rtl)
    low, _ = bounds(10000, 19700)
    seen = latencies(d_words, q_words, markers["run"][0], markers["dstreset"][0])
    assert min(latency for _, latency in seen) < low


def test_ignored_src_clear_is_caught(tmp_path):
    rtl = patched(tmp_path, "end else if (src_clear) begin", "end else if (1'b0) begin")
    d_words, q_words, markers = simulate(tmp_path, 10000, 19700, rtl=rtl)
    with pytest.raises(AssertionError):
        words_in_order(d_words, q_words)


def test_ignored_dst_clear_is_caught(tmp_path):
    rtl = patched(tmp_path, "end else if (dst_clear) begin", "end else if (1'b0) begin")
    _, q_words, markers = simulate(tmp_path, 20000, 9700, rtl=rtl)
    assert any(q_at(q_words, t) != RESET_WORD for t in markers["cleared"])


def test_bounds_known_answer():
    assert bounds(10000, 20000) == (49000, 149000)
    assert bounds(20000, 10000) == (39000, 119000)

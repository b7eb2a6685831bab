# ============================================================================
# test_div_measure.py: divider count and latency checks
# ============================================================================
import numpy as np
import pytest

from ge.div_measure import check_launches, check_moduli, cycle_counts
from ge.measure import MeasureError

PERIOD = 1e-9
DELAY = 0.3e-9


def divider(words, first=12, latency=1, delay=DELAY, settle=2):
    """Edges of an ideal divider whose cycle k+latency uses the word launched in cycle k."""
    moduli = [first] * (settle + latency) + list(words)
    edges = np.cumsum([0] + moduli) * PERIOD + 5 * PERIOD + delay
    clk = np.arange(edges[-1] / PERIOD + 5) * PERIOD
    starts = edges[settle:settle + len(words)]
    launches = starts + 10e-9
    return clk, edges, launches


def test_counts_known_sequence():
    clk, div, _ = divider([12, 13, 12, 13])
    assert list(cycle_counts(clk, div)[-4:]) == [12, 13, 12, 13]


def test_right_divider_passes():
    words = [12, 13, 13, 12, 20, 19, 31, 8]
    clk, div, launches = divider(words)
    result = check_moduli(clk, div, launches, words, window=(7e-9, 13e-9))
    assert result["miscounts"] == 0
    assert result["cycles"] == len(words)
    assert [row[1] for row in result["rows"]] == words


def test_planted_wrong_count_is_caught():
    words = [19, 20, 19, 20, 19]
    clk, div, launches = divider(words)
    div = div.copy()
    div[-2] += PERIOD
    result = check_moduli(clk, div, launches, words)
    assert result["miscounts"] == 2


def test_latency_of_two_is_caught():
    words = [12, 13, 12, 13, 12, 13]
    clk, div, launches = divider(words, latency=2)
    result = check_moduli(clk, div, launches, words)
    assert result["miscounts"] == 5


def test_launch_outside_window_counts_as_miss():
    words = [19, 20, 19]
    clk, div, launches = divider(words, first=20)
    launches = launches.copy()
    launches[1] += 3.5e-9
    assert check_moduli(clk, div, launches, words)["miscounts"] == 1


@pytest.mark.parametrize("change", ["empty_div", "nan_clk", "unsorted", "short_words", "early"])
def test_garbled_input_fails(change):
    words = [12, 13, 12]
    clk, div, launches = divider(words)
    if change == "empty_div":
        div = np.array([])
    elif change == "nan_clk":
        clk = clk.copy()
        clk[3] = np.nan
    elif change == "unsorted":
        div = div[::-1]
    elif change == "short_words":
        words = words[:-1]
    elif change == "early":
        launches = launches - 1e-6
    with pytest.raises(MeasureError):
        check_moduli(clk, div, launches, words)


# ---------------------------------------------------------------- launches seen at the sources
def source_edges(launches, first, words, bit, late=25e-12):
    """Times at which bit's source crosses mid-supply for a right launch schedule."""
    level, out = (first >> bit) & 1, []
    for when, word in zip(launches, words):
        if (word >> bit) & 1 != level:
            out.append(when + late)
            level ^= 1
    return np.array(out)


def sources_for(launches, first, words):
    return {bit: source_edges(launches, first, words, bit) for bit in range(5)
            if len(source_edges(launches, first, words, bit))}


def test_launches_seen_where_scheduled():
    words, first = [19, 20, 20, 19, 20], 19
    launches = 10e-9 + 20e-9 * np.arange(len(words))
    sources = sources_for(launches, first, words)
    # 19 = 10011, 20 = 10100: bits 2, 1 and 0 change at launches 1, 3 and 4
    assert sorted(sources) == [0, 1, 2]
    assert list(sources[2]) == pytest.approx(list(launches[[1, 3, 4]] + 25e-12))
    check_launches(launches, first, words, sources, tolerance=100e-12)


def test_launch_off_its_time_or_missing_fails():
    words, first = [19, 20, 20, 19, 20], 19
    launches = 10e-9 + 20e-9 * np.arange(len(words))
    sources = sources_for(launches, first, words)
    late = dict(sources)
    late[1] = late[1] + np.array([0.0, 1e-9, 0.0])
    with pytest.raises(MeasureError):
        check_launches(launches, first, words, late, tolerance=100e-12)
    missing = {bit: edges for bit, edges in sources.items() if bit != 0}
    with pytest.raises(MeasureError):
        check_launches(launches, first, words, missing, tolerance=100e-12)
    extra = dict(sources)
    extra[2] = np.sort(np.append(extra[2], 55e-9))
    with pytest.raises(MeasureError):
        check_launches(launches, first, words, extra, tolerance=100e-12)


def test_launches_that_never_moved_a_bit_fail():
    # a control script that did not set the launches leaves every source flat
    words, first = [12, 13, 12, 13], 12
    launches = 10e-9 + 20e-9 * np.arange(len(words))
    with pytest.raises(MeasureError):
        check_launches(launches, first, words, {0: np.array([])}, tolerance=100e-12)


def test_launch_check_garbled_input_fails():
    with pytest.raises(MeasureError):
        check_launches([10e-9, 5e-9], 12, [13, 12], {0: np.array([10e-9, 5e-9])}, 1e-10)
    with pytest.raises(MeasureError):
        check_launches([10e-9, 30e-9], 12, [13], {0: np.array([10e-9])}, 1e-10)

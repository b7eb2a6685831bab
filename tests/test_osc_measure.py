# ============================================================================
# test_osc_measure.py: known answers for the band hold measurement
# ============================================================================
from types import SimpleNamespace

import pytest

from ge import osc_measure as om

MHZ = 1e6
COLD, HOT = om.T_COLD, om.T_HOT


def ladder(top=1500.0, ratio=1.06):
    """{band: MHz at VPRE}: band 0 fastest, each band 1/ratio of the one before."""
    return {b: top / ratio ** b for b in range(om.BANDS)}


def curves_from(vpre_mhz, down=0.8, up=1.25, scale=None):
    """{band: {vctrl: Hz}} with the ends at fixed ratios of the VPRE frequency."""
    scale = scale or {}
    out = {}
    for b, f in vpre_mhz.items():
        k = scale.get(b, 1.0)
        out[b] = {om.LOW: f * down * k * MHZ, om.VPRE: f * k * MHZ, om.HIGH: f * up * k * MHZ}
    return out


def hz(d):
    return {b: f * MHZ for b, f in d.items()}


# ---------------------------------------------------------------- ge_band's rule
def test_count_is_four_f_over_f_ref():
    assert om.count_of(1000e6) == pytest.approx(80.0)
    assert om.count_of(600e6) == pytest.approx(48.0)


def test_readings_floor_and_ceil():
    assert om.readings(79.3) == (79, 80)
    assert om.readings(80.0) == (80,)
    assert om.readings(79.3, quantised=False) == (79.3,)


def test_exact_counts_pick_the_nearer_band_of_the_bracket():
    bands = hz(ladder())
    f3, f4 = bands[3], bands[4]
    # just nearer band 3 (faster) and just nearer band 4 (slower)
    assert om.rule_picks(bands, 0.5 * (f3 + f4) + 1e6, quantised=False) == {3}
    assert om.rule_picks(bands, 0.5 * (f3 + f4) - 1e6, quantised=False) == {4}
    # on a band: that band, never its neighbour
    assert om.rule_picks(bands, f4, quantised=False) == {4}


def test_ends_of_the_code():
    bands = hz(ladder())
    # faster than band 0: band 0; slower than band 15: band 15
    assert om.rule_picks(bands, 2000e6, quantised=False) == {0}
    assert om.rule_picks(bands, 100e6, quantised=False) == {15}


def test_quantised_counts_can_end_on_either_band_near_the_midpoint():
    # bands 50 MHz apart near 1 GHz (4 counts), each 0.08 count above a whole
    # count (1001 and 951 MHz: 80.08 and 76.08); the channel 2 MHz above the midpoint
    bands = {b: (1401e6 - 50e6 * b) for b in range(om.BANDS)}
    mid = 0.5 * (bands[8] + bands[9])
    assert om.rule_picks(bands, mid + 2e6) == {8, 9}
    # 20 MHz from the midpoint (1.6 counts): only the nearer band
    assert om.rule_picks(bands, mid + 20e6) == {8}
    assert om.rule_picks(bands, mid - 20e6) == {9}


def test_missing_band_at_vpre_fails():
    bands = hz(ladder())
    del bands[9]
    with pytest.raises(om.MissingCurve):
        om.rule_picks(bands, 900e6)


# ---------------------------------------------------------------- hold
def test_channel_just_inside_and_just_outside_after_heating():
    cold = curves_from(ladder())
    hot = curves_from(ladder())
    f = 1500.0 / 1.06 ** 5 * MHZ   # band 5 at VPRE, picked in both orders
    # hot: band 5 tops out 0.1 MHz above the channel, then 0.1 MHz below it
    for top, lost in ((f + 0.1e6, []), (f - 0.1e6, [f])):
        hot[5][om.HIGH] = top
        got, rows = om.hold({COLD: cold, HOT: hot}, channels=[f], quantised=False)
        assert got == lost
        if lost:
            assert {(r[1], r[2]) for r in rows} == {(COLD, HOT), (HOT, COLD)}
            assert "after the move" in [r for r in rows if r[1] == COLD][0][4]


def test_both_temperature_orders_are_judged():
    # hot runs 10 % slower: picked cold, band 5 is needed above its hot span's
    # top; picked hot, the slower hot ladder picks band 3 (1133.5 MHz at VPRE,
    # 12.6 MHz from the channel's 1120.9), whose cold span starts above the
    # channel (cold band 3 at 0.45 V: 0.95 x 1259.4 = 1196.5 MHz)
    cold = curves_from(ladder(), down=0.95, up=1.05)
    hot = curves_from({b: f * 0.9 for b, f in ladder().items()}, down=0.95, up=1.05)
    f = 1500.0 / 1.06 ** 5 * MHZ
    lost, rows = om.hold({COLD: cold, HOT: hot}, channels=[f], quantised=False)
    assert lost == [f]
    orders = {(r[1], r[2], r[3]) for r in rows}
    assert (COLD, HOT, 5) in orders
    assert (HOT, COLD, 3) in orders
    # with the drift inside the span both orders hold
    cold = curves_from(ladder())
    hot = curves_from({b: f * 0.97 for b, f in ladder().items()})
    assert om.hold({COLD: cold, HOT: hot}, channels=[f], quantised=False)[0] == []


def test_a_channel_the_band_cannot_reach_at_the_picking_temperature_is_lost():
    cold = curves_from(ladder(), down=0.99, up=1.01)
    f = 0.5 * (1500.0 / 1.06 ** 5 + 1500.0 / 1.06 ** 6) * MHZ   # 3 % from either band
    lost, rows = om.hold({COLD: cold, HOT: cold}, channels=[f], quantised=False)
    assert lost == [f]
    assert any("picking temperature" in r[4] for r in rows)


def test_missing_span_of_a_picked_band_fails():
    cold = curves_from(ladder())
    hot = curves_from(ladder())
    f = 1500.0 / 1.06 ** 5 * MHZ
    del hot[5][om.HIGH]
    with pytest.raises(om.MissingCurve):
        om.hold({COLD: cold, HOT: hot}, channels=[f])
    del hot[5]
    with pytest.raises(om.MissingCurve):
        om.hold({COLD: cold, HOT: hot}, channels=[f])


def test_every_channel_counted_once_over_both_orders():
    cold = curves_from(ladder(), down=0.5, up=2.0)
    hot = curves_from(ladder(), down=0.5, up=2.0)
    lost, _ = om.hold({COLD: cold, HOT: hot})
    assert lost == []
    assert len(om.CHANNELS_HZ) == 81
    assert om.CHANNELS_HZ[0] == 600e6 and om.CHANNELS_HZ[-1] == pytest.approx(1000e6)


def test_bands_needed_are_the_picks_at_either_temperature():
    cold = hz(ladder())
    hot = hz({b: f * 0.9 for b, f in ladder().items()})
    need = om.bands_needed({COLD: cold, HOT: hot}, channels=[cold[5]], quantised=False)
    # cold picks band 5; hot (0.9 x, about 1.8 steps slower) picks band 3
    assert need == {COLD: [3, 5], HOT: [3, 5]}


# ---------------------------------------------------------------- decks
def test_at_temperature_changes_only_the_temp_line(tmp_path):
    header = tmp_path / "header_tt.spice"
    header.write_text("* tt\n.param x=1\n.temp 25\n.param vdd=1.8\n")
    corner = SimpleNamespace(header=header, folder=tmp_path, temp=25.0, vdd=1.8, name="tt")
    cold = om.at_temperature(corner, -40)
    assert cold.temp == -40 and cold.vdd == 1.8 and cold.name == "tt"
    assert cold.header.read_text() == "* tt\n.param x=1\n.temp -40\n.param vdd=1.8\n"
    assert corner.header == header and corner.temp == 25.0
    assert cold.folder != corner.folder


def test_at_temperature_needs_one_temp_line(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text("* no temperature\n")
    corner = SimpleNamespace(header=header, folder=tmp_path, temp=25.0)
    with pytest.raises(ValueError):
        om.at_temperature(corner, 125)


def test_least_margin_known_answer_and_sign():
    cold = curves_from(ladder())
    f = 1500.0 / 1.06 ** 5 * MHZ
    room, at, t_pick, t_hold, band = om.least_margin({COLD: cold, HOT: cold}, channels=[f],
                                                     quantised=False)
    # the span runs 0.8 to 1.25 times the channel: 20 % below is the nearer end
    assert room == pytest.approx(0.2) and at == f and band == 5
    hot = curves_from(ladder())
    hot[5][om.HIGH] = f * 0.99   # 1 % short after heating
    room, *_ = om.least_margin({COLD: cold, HOT: hot}, channels=[f], quantised=False)
    assert room == pytest.approx(-0.01)

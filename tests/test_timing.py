# =============================================================================
# test_timing.py -- arithmetic of the clock timing figures
# =============================================================================

import math

import pytest

from lenmodo import timing
from lenmodo.timing import CODES


def ramp(start, step, count=CODES):
    return [start + step * k for k in range(count)]


# -----------------------------------------------------------------------------
# printed figures
# -----------------------------------------------------------------------------

def test_series_reads_every_period():
    found = {"data_launch_0": 7.1e-10, "data_launch_1": 7.2e-10}
    assert timing.series(found, "data_launch", 2) == [7.1e-10, 7.2e-10]


def test_missing_period_is_named():
    with pytest.raises(RuntimeError, match="clock_launch_1 was not printed"):
        timing.series({"clock_launch_0": 3e-10}, "clock_launch", 2)


def test_garbled_figure_is_named():
    with pytest.raises(RuntimeError, match="rise_3 is not a finite number"):
        timing.number({"rise_3": math.nan}, "rise_3")
    with pytest.raises(RuntimeError, match="high_0 is not a finite number"):
        timing.number({"high_0": "4.9e-10"}, "high_0")


# -----------------------------------------------------------------------------
# periods and edges
# -----------------------------------------------------------------------------

def test_steady_mean_of_agreeing_periods():
    assert timing.steady([700e-12, 702e-12, 704e-12], "data_launch") == pytest.approx(702e-12)


def test_steady_refuses_periods_that_disagree():
    with pytest.raises(RuntimeError, match="data_launch: periods disagree by 500.00 ps"):
        timing.steady([700e-12, 1200e-12], "data_launch")


def test_steady_refuses_no_periods():
    with pytest.raises(RuntimeError, match="receive_path: no periods"):
        timing.steady([], "receive_path")


def test_edge_mean_averages_rising_and_falling():
    rising = [1.20e-9, 1.20e-9]
    falling = [1.24e-9, 1.24e-9]
    assert timing.edge_mean(rising, falling, "receive_path") == pytest.approx(1.22e-9)
    assert timing.edge_mean(falling, rising, "receive_path") == pytest.approx(1.22e-9)


def test_edge_mean_allows_edges_that_move_apart_about_their_mean():
    rising = [1.352e-9, 1.343e-9, 1.337e-9]
    falling = [1.273e-9, 1.282e-9, 1.289e-9]
    assert timing.edge_mean(rising, falling, "receive_path") == pytest.approx(1.3127e-9, abs=1e-13)


def test_edge_mean_refuses_means_that_disagree():
    with pytest.raises(RuntimeError, match="receive_path: periods disagree by 50.00 ps"):
        timing.edge_mean([1.2e-9, 1.2e-9], [1.2e-9, 1.3e-9], "receive_path")


def test_edge_mean_refuses_unequal_edge_counts():
    with pytest.raises(RuntimeError, match="2 rising and 1 falling"):
        timing.edge_mean([1e-9, 1e-9], [1e-9], "receive_path")


# -----------------------------------------------------------------------------
# coded delay
# -----------------------------------------------------------------------------

def test_code_delays_known_answer():
    rising = ramp(750e-12, 11e-12)
    falling = ramp(752e-12, 11e-12)
    delays = timing.code_delays(rising, falling)
    assert len(delays) == CODES
    assert delays[0] == 0
    assert delays[1] == pytest.approx(11e-12)
    assert delays[63] == pytest.approx(63 * 11e-12)


def test_code_delays_use_both_edges():
    rising = ramp(750e-12, 10e-12)
    falling = ramp(750e-12, 12e-12)
    assert timing.code_delays(rising, falling)[63] == pytest.approx(63 * 11e-12)


def test_code_delays_refuse_a_short_sweep():
    with pytest.raises(RuntimeError, match="63 rising and 64 falling"):
        timing.code_delays(ramp(750e-12, 1e-11, 63), ramp(750e-12, 1e-11))


def test_code_delays_refuse_a_garbled_code():
    rising = ramp(750e-12, 11e-12)
    rising[17] = math.nan
    with pytest.raises(RuntimeError, match="code 17 delay"):
        timing.code_delays(rising, ramp(750e-12, 11e-12))


def test_duty_change_known_answer_in_both_orders():
    high = [500e-12] * CODES
    high[5] = 507e-12
    high[40] = 496e-12
    assert timing.duty_change(high) == pytest.approx(11e-12)
    assert timing.duty_change(list(reversed(high))) == pytest.approx(11e-12)


def test_duty_change_refuses_a_high_time_beyond_the_period():
    high = [500e-12] * CODES
    high[9] = 1.4e-9
    with pytest.raises(RuntimeError, match="code 9 high time"):
        timing.duty_change(high)


def test_duty_change_refuses_a_short_sweep():
    with pytest.raises(RuntimeError, match="12 high times"):
        timing.duty_change([500e-12] * 12)


# -----------------------------------------------------------------------------
# decks
# -----------------------------------------------------------------------------

def test_code_bits_put_code5_first_in_weight():
    assert timing.code_bits(33, 1.8) == [1.8, 0, 0, 0, 0, 1.8]
    assert timing.code_bits(6, 1.8) == [0, 1.8, 1.8, 0, 0, 0]


def test_edge_chain_follows_each_stop_from_the_previous():
    lines = timing.edge_chain("clock_launch", ("cki", "rise"),
                              [("v(xclk.q)", "$&half", "cross"), ("i(vsensec)", None, "cross")], count=1)
    text = "\n".join(lines)
    assert "meas tran clock_launch_s0 when v(cki)=$&half rise=1" in text
    assert "meas tran clock_launch_p0_0 when v(xclk.q)=$&half cross=1 td=$&clock_launch_s0" in text
    assert "find i(vsensec) at=$&clock_launch_p0_1_a" in text
    assert "let clock_launch_0 = clock_launch_p0_1 - clock_launch_s0" in text


def test_code_run_measures_each_code_under_its_own_names():
    text = "\n".join(timing.code_run(5, 1.8))
    assert "alter vc0 dc = 1.8" in text and "alter vc1 dc = 0" in text and "alter vc2 dc = 1.8" in text
    assert "meas tran q_rise_5 when v(q)=$&half rise=$edge" in text
    assert "meas tran in_fall_5 when v(ck)=$&half fall=$edge" in text
    assert "let delay_fall = q_fall_5 - in_fall_5" in text
    assert 'echo "high_5 = $&high_time"' in text
    assert text.rstrip().endswith("destroy all")


def test_code_run_sets_the_next_edge_from_its_own_delay():
    text = "\n".join(timing.code_run(0, 1.8))
    assert "let next_edge = floor((delay_rise + 5.0000e-11) / 1.0000e-09) + 2" in text
    assert 'set edge = "$&next_edge"' in text
    assert 'set stop_time = "$&next_stop"' in text


def test_clock_delay_deck_runs_every_code_once_in_order(tmp_path, monkeypatch):
    monkeypatch.setattr(timing.spice, "includes", lambda corner, **kw: "* includes")
    corner = timing.spice.Corner("tt", "tt", 1.8, 0.4, 25, "1", tmp_path / "h", tmp_path / "n", tmp_path)
    text = timing.clock_delay_deck(corner)
    assert text.count(f"tran {timing.CODE_STEP} $stop_time") == CODES
    assert "set edge = 4" in text and 'set stop_time = "7.0000e-09"' in text
    order = [text.index(f'echo "rise_{code} = ') for code in range(CODES)]
    assert order == sorted(order)


def test_launch_chains_name_the_direction_of_each_bit(tmp_path, monkeypatch):
    monkeypatch.setattr(timing.spice, "includes", lambda corner, **kw: "* includes")
    corner = timing.spice.Corner("ss", "ss", 1.71, 0.38, 100, "1", tmp_path / "h", tmp_path / "n", tmp_path)
    text = timing.transmit_deck(corner)
    assert "meas tran data_launch_rise_p0_1 when v(q0)=$&half fall=1 td=$&data_launch_rise_p0_0" in text
    assert "meas tran data_launch_fall_p0_1 when v(q0)=$&half rise=1 td=$&data_launch_fall_p0_0" in text
    assert "when i(vsense0)=$&data_launch_rise_p0_2_mid fall=1" in text
    assert "when i(vsense0)=$&data_launch_fall_p0_2_mid rise=1" in text


@pytest.mark.parametrize("length", [8, 30])
def test_receive_path_deck_takes_the_runs_clock_trace(tmp_path, monkeypatch, length):
    monkeypatch.setattr(timing.spice, "includes", lambda corner, **kw: f"* includes {kw['channel']}")
    corner = timing.spice.Corner("tt", "tt", 1.8, 0.4, 25, "1", tmp_path / "h", tmp_path / "n", tmp_path)
    text = timing.receive_path_deck(corner, length)
    assert f"Xtrace  padt padr 0 0  channel_clock_{length}mm" in text
    assert f"('channel_clock_{length}mm',)" in text
    other = 38 - length
    assert f"channel_clock_{other}mm" not in text

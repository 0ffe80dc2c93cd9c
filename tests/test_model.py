import pytest

from veescaledsram.model import ModelError, ReadParameters, bitline_time, error_percent, net_read_current, read_delay


def parameters(**changes):
    # 30 fF swinging 0.5 V on a net 15 uA is exactly 1 ns
    values = dict(t_control=1.2e-9, c_rbl=30e-15, v_trip=0.58, i_read=16e-6, i_keeper=1e-6, t_sense=0.1e-9, vdd=1.08)
    values.update(changes)
    return ReadParameters(**values)


def test_known_bitline_time():
    assert net_read_current(parameters()) == pytest.approx(15e-6)
    assert bitline_time(parameters()) == pytest.approx(1e-9)
    assert read_delay(parameters()) == pytest.approx(2.3e-9)


def test_keeper_subtracts_from_the_read_current():
    # a keeper added rather than subtracted would give 17 uA and 0.88 ns
    stronger = parameters(i_keeper=6e-6)
    assert bitline_time(stronger) == pytest.approx(30e-15 * 0.5 / 10e-6)
    assert bitline_time(stronger) > bitline_time(parameters())


def test_swing_runs_from_vdd_down_to_the_trip_point():
    # a higher trip point is a shorter swing: 0.25 V is half the time
    assert bitline_time(parameters(v_trip=0.83)) == pytest.approx(0.5e-9)


def test_every_term_adds():
    base = read_delay(parameters())
    assert read_delay(parameters(t_control=2.2e-9)) == pytest.approx(base + 1e-9)
    assert read_delay(parameters(t_sense=0.3e-9)) == pytest.approx(base + 0.2e-9)
    assert read_delay(parameters(c_rbl=60e-15)) == pytest.approx(base + 1e-9)


def test_keeper_that_wins_fails():
    with pytest.raises(ModelError):
        bitline_time(parameters(i_keeper=16e-6))
    with pytest.raises(ModelError):
        bitline_time(parameters(i_keeper=20e-6))


def test_trip_point_outside_the_supply_fails():
    with pytest.raises(ModelError):
        bitline_time(parameters(v_trip=1.2))
    with pytest.raises(ModelError):
        bitline_time(parameters(v_trip=-0.1))


def test_error_is_absolute_in_both_orders():
    assert error_percent(2.3e-9, 2.0e-9) == pytest.approx(15.0)
    assert error_percent(1.7e-9, 2.0e-9) == pytest.approx(15.0)
    with pytest.raises(ModelError):
        error_percent(1e-9, 0.0)

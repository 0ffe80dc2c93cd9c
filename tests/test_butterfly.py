from pathlib import Path

import numpy as np
import pytest

from veescaledsram.butterfly import SweepError, hold_snm, lobe_sides, write_margin
from veescaledsram.margins import MarginError, read_curves

CASES = Path(__file__).parent / "cases"


def inverter(low, high, top=1.0, points=1001):
    """Piecewise-linear transfer curve falling from top to 0 between low and high."""
    forced = np.linspace(0.0, 1.0, points)
    return forced, top * np.clip((high - forced) / (high - low), 0.0, 1.0)


def test_known_square_in_both_orders():
    # two inverters falling from 0.4 to 0.6: each lobe holds a square of exactly 0.4,
    # so half of it, twice it, or its diagonal (0.566) all fail
    first = inverter(0.4, 0.6)
    second = inverter(0.4, 0.6)
    assert hold_snm(first, second, 1.0) == pytest.approx(0.4, abs=1e-3)
    assert hold_snm(second, first, 1.0) == pytest.approx(0.4, abs=1e-3)


def test_scaled_supply():
    forced, read = inverter(0.4, 0.6)
    curve = (0.9 * forced, 0.9 * read)
    assert hold_snm(curve, curve, 0.9) == pytest.approx(0.36, abs=1e-3)


def test_unequal_lobes_in_both_orders():
    # thresholds 0.4 and 0.5 leave lobes of 0.5 (a high) and 0.4 (a low)
    early = inverter(0.399, 0.401)
    late = inverter(0.499, 0.501)
    assert lobe_sides(early, late, 1.0) == pytest.approx((0.5, 0.4), abs=2e-3)
    assert lobe_sides(late, early, 1.0) == pytest.approx((0.4, 0.5), abs=2e-3)
    assert hold_snm(early, late, 1.0) == pytest.approx(0.4, abs=2e-3)
    assert hold_snm(late, early, 1.0) == pytest.approx(0.4, abs=2e-3)


def test_write_margin_sign_in_both_orders():
    # an access device holds node a at 0.3 while b is low, 0.1 short of the 0.4 threshold
    cell = inverter(0.399, 0.401)
    flips = inverter(0.499, 0.501, top=0.3)
    stays = inverter(0.499, 0.501, top=0.5)
    assert write_margin(cell, flips, 1.0) == pytest.approx(0.1, abs=2e-3)
    assert write_margin(flips, cell, 1.0) == pytest.approx(0.1, abs=2e-3)
    assert write_margin(cell, stays, 1.0) == pytest.approx(-0.1, abs=2e-3)
    assert write_margin(stays, cell, 1.0) == pytest.approx(-0.1, abs=2e-3)


def test_monostable_hold_is_negative():
    cell = inverter(0.399, 0.401)
    assert hold_snm(cell, inverter(0.499, 0.501, top=0.3), 1.0) == pytest.approx(-0.1, abs=2e-3)


def test_truncated_sweep_raises():
    forced, read = inverter(0.4, 0.6)
    short = (forced[:600], read[:600])
    with pytest.raises(SweepError, match="covers"):
        hold_snm(short, inverter(0.4, 0.6), 1.0)


def test_garbled_sweep_raises():
    forced, read = inverter(0.4, 0.6)
    with pytest.raises(SweepError, match="finite"):
        hold_snm((forced, np.where(forced > 0.5, np.nan, read)), (forced, read), 1.0)
    with pytest.raises(SweepError, match="rise"):
        hold_snm((forced[::-1], read[::-1]), (forced, read), 1.0)
    with pytest.raises(SweepError, match="shapes"):
        hold_snm((forced, read[:-1]), (forced, read), 1.0)
    with pytest.raises(SweepError, match="falling"):
        hold_snm((forced, 1.0 - read), (forced, read), 1.0)


# the case files hold hand-typed inverter curves at 0.9 V, laid out as ngspice's wrdata writes them

def test_truncated_case_raises():
    forced, curves = read_curves(CASES / "hold_sweep_truncated.txt", "qb", 2)
    with pytest.raises(SweepError):
        hold_snm((forced, curves[0]), (forced, curves[1]), 0.9)


def test_garbled_case_raises():
    with pytest.raises(MarginError):
        read_curves(CASES / "hold_sweep_garbled.txt", "qb", 2)


def test_missing_curve_raises():
    with pytest.raises(MarginError, match="curves"):
        read_curves(CASES / "hold_sweep_truncated.txt", "qb", 3)

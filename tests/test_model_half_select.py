import math

import numpy as np
import pytest

from veescaledsram import assist_margin, model_margins
from veescaledsram.margins import INSTANCES
from veescaledsram.model import sigma_limit
from test_model_probability import population_names as names
from test_assist_margin import driver, environment, fake_ngspice, figures, no_driver, two_levels, wordline  # noqa: F401


@pytest.fixture
def bench(environment, monkeypatch):
    monkeypatch.setenv("SIGNOFF_READ_SQUARE", "0")
    monkeypatch.setenv("SIGNOFF_WRITE_SQUARE", "0")

    def run(**fake):
        monkeypatch.setattr("veescaledsram.margins.subprocess.run", fake_ngspice(**fake))
        model_margins.main()

    return run


def test_off_by_default(bench, capsys, monkeypatch, environment):
    no_driver(monkeypatch)
    bench(points=101)
    found = figures(capsys.readouterr().out)
    assert set(found) == {"sigma_limit"} | names("hold", True)
    assert not (environment / "run" / "assist_margin.sp").exists()


def test_both_populations_from_the_driver(bench, capsys, monkeypatch, environment):
    driver(monkeypatch, two_levels(0.70, 0.01, assist_margin.DRIVER_INSTANCES))
    monkeypatch.setenv("SIGNOFF_HALF_SELECT", "1")
    bench()
    found = figures(capsys.readouterr().out)
    levels = {"wwl_half_select_v", "wwl_write_v", "wwl_driver_instances", "wwl_driver_mean_v", "wwl_driver_sigma_mv"}
    assert set(found) == ({"sigma_limit"} | levels | names("hold", True)
                          | names("half_select", True) | names("half_select_full", True))
    assert found["wwl_half_select_v"] == pytest.approx(0.74, abs=1e-4)

    # only the half-selected sweeps run, the assisted one at mean plus four sigma
    assert wordline(environment) == ["0.74"] * 2 + ["$&supply"] * 2
    assert found["half_select_mean_mv"] == pytest.approx(300.0, abs=2.0)
    assert found["half_select_full_mean_mv"] == pytest.approx(200.0, abs=2.0)


def test_known_failure_of_a_half_selected_cell(bench, capsys, monkeypatch):
    # one lobe at 30 mV with a sigma of 10 mV: P_bit = Phi(-3) = 1.3499e-3, log10 -2.8697, and the
    # array 1 - (1 - 1.3499e-3)^256 = 0.29231, log10 -0.5341; the other lobe, at 200 sigma, adds
    # the tail at the limit, 1.5e-9
    no_driver(monkeypatch)
    monkeypatch.setenv("SIGNOFF_HALF_SELECT", "1")
    monkeypatch.setenv("SIGNOFF_WWL_LEVEL", "0.7")
    lobes = np.column_stack([two_levels(0.030, 0.010), np.full(INSTANCES, 0.2) + two_levels(0.0, 0.001)])
    full = np.column_stack([two_levels(-0.010, 0.010), two_levels(0.100, 0.010)])

    def populations(setting, levels, write):
        assert (levels.half_select, levels.write, levels.count, write) == (0.7, 0.7, 0, False)
        return lobes, full, None

    monkeypatch.setattr(model_margins, "assist_populations", populations)
    bench()
    found = figures(capsys.readouterr().out)
    assert found["half_select_mean_mv"] == pytest.approx(30.0, abs=1e-6)
    assert found["half_select_part_mean_over_sigma"] == pytest.approx(3.0, abs=1e-4)
    assert found["half_select_log10_p_bit"] == pytest.approx(-2.8697, abs=2e-4)
    assert found["half_select_log10_p_array"] == pytest.approx(-0.5341, abs=2e-4)

    # without the assist one lobe sits below zero: Phi(1) + Phi(-10) = 0.84134
    assert found["half_select_full_mean_mv"] == pytest.approx(-10.0, abs=1e-6)
    assert found["half_select_full_log10_p_bit"] == pytest.approx(math.log10(0.84134), abs=1e-4)
    assert found["half_select_full_log10_p_array"] == pytest.approx(0.0, abs=1e-9)
    assert found["sigma_limit"] == pytest.approx(sigma_limit(INSTANCES), abs=1e-3)


@pytest.mark.parametrize("variable, word", [("SIGNOFF_HALF_SELECT", "yes"), ("SIGNOFF_WWL_LEVEL", "1.5")])
def test_garbled_setting_fails_before_simulating(bench, capsys, monkeypatch, environment, variable, word):
    no_driver(monkeypatch)
    monkeypatch.setenv("SIGNOFF_HALF_SELECT", "1")
    monkeypatch.setenv(variable, word)
    with pytest.raises(SystemExit) as stop:
        bench()
    assert stop.value.code == 1
    assert variable in capsys.readouterr().out
    assert not (environment / "run" / "hold_margin.sp").exists()

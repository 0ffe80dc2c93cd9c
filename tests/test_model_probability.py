import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from veescaledsram import model_margins
from veescaledsram.margins import INSTANCES, SWEEP_STEP
from veescaledsram.model import (TAIL_SERIES_FROM, ModelError, array_failure, bounded_failure, heavy_tail, log10_spread,
                                 log_array_failure, log_bit_failure, log_normal_tail, sigma_limit)

CASES = Path(__file__).parent / "cases"
VDD = 0.9


# probability functions

def test_normal_tail_at_three_sigma():
    assert math.exp(log_normal_tail(3.0)) == pytest.approx(1.3499e-3, rel=1e-4)
    assert math.exp(log_bit_failure(30.0, 10.0)) == pytest.approx(1.3499e-3, rel=1e-4)


def test_array_of_a_small_bit_failure():
    assert array_failure(1e-20) == pytest.approx(2.56e-18, rel=1e-9)
    assert math.exp(log_array_failure(math.log(1e-20))) == pytest.approx(2.56e-18, rel=1e-9)


def test_thirty_sigma_keeps_a_figure_where_the_plain_form_is_zero():
    log_bit = log_bit_failure(300.0, 10.0)
    p_bit = math.exp(log_bit)
    assert 1 - (1 - p_bit) ** 256 == 0.0
    log_array = log_array_failure(log_bit)
    assert math.isfinite(log_array)
    assert math.exp(log_array) > 0
    assert log_array - log_bit == pytest.approx(math.log(256), rel=1e-9)
    assert array_failure(p_bit) == pytest.approx(256 * p_bit, rel=1e-9)


def test_beyond_double_precision_stays_in_logarithms():
    # 60 sigma: P_bit is 1.238e-784, which no double holds
    log_bit = log_bit_failure(60.0, 1.0)
    assert log_bit / math.log(10) == pytest.approx(-783.907, abs=1e-3)
    assert log_array_failure(log_bit) == pytest.approx(log_bit + math.log(256), rel=1e-12)


def test_tail_is_continuous_across_the_series():
    below = math.nextafter(TAIL_SERIES_FROM, 0.0)
    above = math.nextafter(TAIL_SERIES_FROM, math.inf)
    assert log_normal_tail(below) == pytest.approx(log_normal_tail(above), abs=1e-9)
    # the slope of log Phi(-x) is close to -x on either side
    step = 1e-3
    for start in (TAIL_SERIES_FROM - 2 * step, TAIL_SERIES_FROM + step):
        slope = (log_normal_tail(start + step) - log_normal_tail(start)) / step
        assert slope == pytest.approx(-TAIL_SERIES_FROM, rel=2e-3)


def test_tail_falls_everywhere_near_the_switch():
    points = np.linspace(TAIL_SERIES_FROM - 0.5, TAIL_SERIES_FROM + 0.5, 1001)
    tails = [log_normal_tail(x) for x in points]
    assert np.all(np.diff(tails) < 0)


@pytest.mark.parametrize("sigma", [0.0, -1.0])
def test_no_spread_fails(sigma):
    with pytest.raises(ModelError):
        log_bit_failure(100.0, sigma)


def test_positive_log_probability_fails():
    with pytest.raises(ModelError):
        log_array_failure(0.1)


# the range in which P_bit is a number

def test_limit_of_500_instances():
    # worked by hand: at 5.929 sigma the tail slope is 6.09, the error of mean / sigma 0.1931, and
    # 1.96 x 6.09 x 0.1931 / ln 10 is one decade; a spread taken without the sigma term would give 12.6
    assert sigma_limit(500) == pytest.approx(5.929, abs=0.005)
    assert log10_spread(5.929, 500) == pytest.approx(1.0, abs=1e-3)
    assert log_normal_tail(sigma_limit(500)) / math.log(10) == pytest.approx(-8.817, abs=0.01)


def test_limit_rises_with_the_population():
    assert sigma_limit(100) == pytest.approx(3.823, abs=0.005)
    assert sigma_limit(100) < sigma_limit(500) < sigma_limit(1000) == pytest.approx(7.109, abs=0.005)


@pytest.mark.parametrize("count", [0, 2])
def test_population_too_small_fails(count):
    with pytest.raises(ModelError):
        sigma_limit(count)


def test_number_just_inside_the_limit():
    limit = sigma_limit(INSTANCES)
    inside = bounded_failure([(0.999 * limit * 10.0, 10.0)], INSTANCES)
    assert not inside.below
    assert inside.log_bit == pytest.approx(log_bit_failure(0.999 * limit * 10.0, 10.0), rel=1e-12)
    assert inside.log_array == pytest.approx(log_array_failure(inside.log_bit), rel=1e-12)


def test_bound_just_beyond_the_limit():
    limit = sigma_limit(INSTANCES)
    beyond = bounded_failure([(1.001 * limit * 10.0, 10.0)], INSTANCES)
    far = bounded_failure([(300.0, 10.0)], INSTANCES)
    assert beyond.below and far.below
    # the bound is P_bit at the limit, whatever the mean, never the tail at 30 sigma
    assert beyond.log_bit == far.log_bit == pytest.approx(log_normal_tail(limit), rel=1e-12)
    assert far.log_bit > log_bit_failure(300.0, 10.0) + 400


def test_failing_cells_stay_numbers():
    # a mean below zero: more than half the cells fail, and the fit holds there
    below_zero = bounded_failure([(-20.0, 10.0)], INSTANCES)
    assert not below_zero.below
    assert math.exp(below_zero.log_bit) == pytest.approx(0.97725, rel=1e-4)
    assert math.exp(below_zero.log_array) == pytest.approx(1.0, rel=1e-12)


def test_known_bit_and_array_at_five_sigma():
    # Phi(-5) = 2.8665e-7 and 1 - (1 - p)^256 = 7.3356e-5, against a factor of 2 either way
    found = bounded_failure([(50.0, 10.0)], INSTANCES)
    assert not found.below
    assert math.exp(found.log_bit) == pytest.approx(2.8665e-7, rel=1e-3)
    assert math.exp(found.log_array) == pytest.approx(7.3356e-5, rel=1e-3)


def test_two_parts_add_their_tails_in_both_orders():
    # two lobes at 5 sigma fail twice as often as one: 5.7330e-7; at 4 and 5 sigma 3.1671e-5 + 2.8665e-7
    assert math.exp(bounded_failure([(50.0, 10.0), (5.0, 1.0)], INSTANCES).log_bit) == pytest.approx(5.7330e-7, rel=1e-3)
    for parts in ([(40.0, 10.0), (50.0, 10.0)], [(50.0, 10.0), (40.0, 10.0)]):
        assert math.exp(bounded_failure(parts, INSTANCES).log_bit) == pytest.approx(3.1958e-5, rel=1e-3)


def test_part_beyond_adds_the_tail_at_the_limit_in_both_orders():
    at_limit = math.exp(log_normal_tail(sigma_limit(INSTANCES)))
    for parts in ([(40.0, 10.0), (80.0, 10.0)], [(80.0, 10.0), (40.0, 10.0)]):
        found = bounded_failure(parts, INSTANCES)
        assert not found.below
        assert math.exp(found.log_bit) == pytest.approx(3.1671e-5 + at_limit, rel=1e-4)
    both = bounded_failure([(80.0, 10.0), (90.0, 10.0)], INSTANCES)
    assert both.below
    assert math.exp(both.log_bit) == pytest.approx(2 * at_limit, rel=1e-9)


def test_failing_parts_clip_at_one():
    found = bounded_failure([(-30.0, 10.0), (-30.0, 10.0)], INSTANCES)
    assert found.log_bit == 0.0 and found.log_array == 0.0


@pytest.mark.parametrize("parts", [[(50.0, 0.0)], [(50.0, 10.0), (50.0, -1.0)], [(50.0, math.nan)], []])
def test_bound_without_spread_fails(parts):
    with pytest.raises(ModelError):
        bounded_failure(parts, INSTANCES)


# model_margins on stand-in populations, with ngspice replaced

def inverter(forced, low, high, top):
    return top * np.clip((high - forced) / (high - low), 0.0, 1.0)


def population(sweep):
    """A sweep's table for every instance, thresholds spread over the population."""
    forced = np.round(np.arange(0.0, VDD + SWEEP_STEP / 2, SWEEP_STEP), 6)
    # the read sweeps get half the spread, so that their figures can be told apart
    spread = 0.01 if sweep.startswith("read") else 0.02
    shifts = np.linspace(-spread, spread, INSTANCES)
    # the access device holds the node being written low
    top = 0.3 if sweep in ("write0_force_qb", "write1_force_q") else VDD
    curves = [inverter(forced, 0.40 + shift, 0.50 + shift, top) for shift in shifts]
    node = "qb" if sweep.endswith("force_q") else "q"
    names = ["v-sweep"] + [f"v(x{index}_{node})" for index in range(INSTANCES)]
    return names, np.column_stack([forced, *curves])


def fake_ngspice(replace=None, code=0, log=""):
    """Writes every sweep's table, or the named case file (None for none) in its place."""
    replace = replace or {}

    def run(command, cwd, stdout, **_):
        stdout.write(log)
        for sweep in ("hold_force_q", "hold_force_qb", "read_force_q", "read_force_qb", "write0_force_q",
                      "write0_force_qb", "write1_force_q", "write1_force_qb"):
            target = Path(cwd) / f"{sweep}.txt"
            if sweep in replace:
                if replace[sweep]:
                    shutil.copy(CASES / replace[sweep], target)
                continue
            names, table = population(sweep)
            np.savetxt(target, table, header=" ".join(names), comments="", fmt="%.10e")
        return subprocess.CompletedProcess(command, code)

    return run


def bench_environment(tmp_path, monkeypatch):
    """The signoff variables of a margin bench at VDD, with a stand-in header and netlist."""
    (tmp_path / "header.spice").write_text(".lib cornerMOSlv.lib mos_tt_mismatch\n")
    (tmp_path / "cells.spice").write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


@pytest.fixture
def bench(tmp_path, monkeypatch):
    bench_environment(tmp_path, monkeypatch)

    def run(**fake):
        monkeypatch.setattr("veescaledsram.margins.subprocess.run", fake_ngspice(**fake))
        model_margins.main()

    return run


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        found[name] = float(number)
    return found


def population_names(population, bound):
    suffix = "_below" if bound else ""
    return {f"{population}_{figure}" for figure in ("mean_mv", "sigma_mv", "skew", "worst_sigmas", "part_mean_over_sigma",
                                                    "part_skew", "part_worst_sigmas", "heavy_tail")} | {
        f"{population}_log10_p_bit{suffix}", f"{population}_log10_p_array{suffix}"}


def test_clean_populations_give_every_figure(bench, capsys):
    bench()
    found = figures(capsys.readouterr().out)
    # the stand-in squares sit far beyond the limit, so every probability is a bound
    assert set(found) == {"sigma_limit"} | set().union(*(population_names(population, True)
                                                          for population in model_margins.POPULATIONS))
    assert all(math.isfinite(value) for value in found.values())
    assert found["sigma_limit"] == pytest.approx(sigma_limit(INSTANCES), abs=1e-3)
    assert found["read_mean_mv"] == pytest.approx(found["hold_mean_mv"], abs=5.0)
    assert 0.4 < found["read_sigma_mv"] / found["hold_sigma_mv"] < 0.6
    assert found["write_sigma_mv"] > 0
    assert found["hold_log10_p_array_below"] > found["hold_log10_p_bit_below"]


@pytest.mark.parametrize("replace, message", [
    ({"read_force_q": "model_margins_garbled.txt"}, "not numbers"),
    ({"hold_force_qb": None}, "was not written"),
    ({"write1_force_q": None}, "was not written"),
    ({"hold_force_q": "model_margins_two_curves.txt"}, "holds 2 curves"),
])
def test_bad_population_output_fails(bench, capsys, replace, message):
    with pytest.raises(SystemExit) as stop:
        bench(replace=replace)
    assert stop.value.code == 1
    out = capsys.readouterr().out
    assert out.startswith("error:") and message in out
    assert "_mean_mv" not in out


@pytest.mark.parametrize("fake, message", [
    ({"code": 1}, "ngspice exited with 1"),
    ({"log": "Error: no such vector v(x0_q)\n"}, "ngspice reported"),
])
def test_failed_simulation_fails(bench, capsys, fake, message):
    with pytest.raises(SystemExit) as stop:
        bench(**fake)
    assert stop.value.code == 1
    assert message in capsys.readouterr().out


def test_header_without_mismatch_fails(bench, capsys, tmp_path):
    (tmp_path / "header.spice").write_text(".lib cornerMOSlv.lib mos_tt\n")
    with pytest.raises(SystemExit) as stop:
        bench()
    assert stop.value.code == 1
    assert "no mismatch models" in capsys.readouterr().out


def test_hold_alone(bench, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_READ_SQUARE", "0")
    monkeypatch.setenv("SIGNOFF_WRITE_SQUARE", "0")
    bench()
    found = figures(capsys.readouterr().out)
    assert set(found) == {"sigma_limit"} | population_names("hold", True)
    assert not (tmp_path / "run" / "write_margin.sp").exists()
    assert "read_force" not in (tmp_path / "run" / "hold_margin.sp").read_text()


def two_levels(mean, sigma):
    """A population of INSTANCES at exactly mean and sigma (volts), half on either side."""
    offset = sigma * math.sqrt((INSTANCES - 1) / INSTANCES)
    return np.repeat([mean - offset, mean + offset], INSTANCES // 2)


def test_population_inside_the_limit_gives_numbers(bench, capsys, monkeypatch):
    # writing 1 at 20 mV and a sigma of 10 mV: Phi(-2) = 0.022750, log10 -1.6430, and the array
    # 1 - (1 - 0.02275)^256 = 0.99724, log10 -0.0012; writing 0 at 200 sigma adds 1.5e-9
    monkeypatch.setattr(model_margins, "write_populations",
                        lambda setting: (np.full(INSTANCES, 0.2) + two_levels(0.0, 0.001), two_levels(0.020, 0.010)))
    bench()
    found = figures(capsys.readouterr().out)
    assert found["write_part_mean_over_sigma"] == pytest.approx(2.0, abs=1e-4)
    assert found["write_mean_mv"] == pytest.approx(20.0, abs=1e-6)
    assert found["write_log10_p_bit"] == pytest.approx(-1.6430, abs=2e-4)
    assert found["write_log10_p_array"] == pytest.approx(-0.0012, abs=1e-4)
    assert "write_log10_p_bit_below" not in found and "hold_log10_p_bit" not in found


@pytest.mark.parametrize("variable, word", [("SIGNOFF_READ_SQUARE", "no"), ("SIGNOFF_WRITE_SQUARE", "2")])
def test_garbled_switch_fails(bench, capsys, monkeypatch, variable, word):
    monkeypatch.setenv(variable, word)
    with pytest.raises(SystemExit) as stop:
        bench()
    assert stop.value.code == 1
    out = capsys.readouterr().out
    assert out.startswith("error:") and variable in out


def test_skew_of_one_outlier_in_both_directions():
    # a Bernoulli draw with p = 1/500 has a skew of (1 - 2p) / sqrt(p (1 - p)) = 22.29
    outlier = np.r_[np.zeros(INSTANCES - 1), 1.0]
    assert model_margins.skew(outlier) == pytest.approx(22.29, abs=0.01)
    assert model_margins.skew(-outlier) == pytest.approx(-22.29, abs=0.01)
    assert model_margins.skew(two_levels(0.1, 0.01)) == pytest.approx(0.0, abs=1e-9)


def test_worst_instance_in_sigmas(bench, capsys, monkeypatch):
    # one instance 50 mV under 499 at 100 mV: sigma sqrt(2495 / 499) = 2.2361 mV, and the worst
    # 49.9 mV or 22.32 sigma below the mean
    one_low = np.r_[np.full(INSTANCES - 1, 0.1), 0.05]
    monkeypatch.setattr(model_margins, "write_populations", lambda setting: (np.full(INSTANCES, 0.3) + two_levels(0.0, 0.001), one_low))
    bench()
    found = figures(capsys.readouterr().out)
    assert found["write_sigma_mv"] == pytest.approx(2.2361, abs=1e-3)
    assert found["write_worst_sigmas"] == pytest.approx(22.32, abs=0.01)
    assert found["write_skew"] == pytest.approx(-22.29, abs=0.01)

    # so far out that the tail is not normal: neither a figure nor a bound
    assert found["write_heavy_tail"] == 1
    assert not any(name.startswith("write_log10") for name in found)
    assert found["hold_heavy_tail"] == 0 and "hold_log10_p_bit_below" in found


@pytest.mark.parametrize("worst, heavy", [(56.0, False), (54.0, True)])
def test_heavy_tail_either_side_of_four_and_a_half_sigma(worst, heavy):
    # a mean of 100 and sigma of 10: 4.4 sigma is normal enough, 4.6 sigma is not
    assert heavy_tail(100.0, 10.0, worst) is heavy
    with pytest.raises(ModelError):
        heavy_tail(100.0, 0.0, worst)

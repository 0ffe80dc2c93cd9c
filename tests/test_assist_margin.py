import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from veescaledsram import assist_margin
from veescaledsram.assist_margin import Levels, assist_populations, population_levels
from veescaledsram.margins import INSTANCES, MarginError, Setting, Sweep, Volts, population_deck, setting
from test_model_probability import VDD, bench_environment

CASES = Path(__file__).parent / "cases"

# one threshold shift an instance, so that the squares have a known mean and sigma
SHIFTS = np.linspace(-0.02, 0.02, INSTANCES)

# thresholds and the level at which the access device holds a node being written, in volts
HALF_SELECT = 0.30
FULL = 0.20
CELL = 0.36
WRITTEN = 0.45
WRITE_ZERO_TOP = 0.27
WRITE_ONE_TOP = 0.30


def step(forced, threshold, top=VDD):
    """A transfer curve falling from top to 0 within 2 mV of threshold."""
    return top * np.clip((threshold + 0.001 - forced) / 0.002, 0.0, 1.0)


def curve(sweep, forced, shift):
    if sweep.startswith("half_select_full"):
        return step(forced, FULL + shift)
    if sweep.startswith("half_select"):
        return step(forced, HALF_SELECT + shift)
    if sweep == "assisted_write0_force_qb":
        return step(forced, WRITTEN + shift, WRITE_ZERO_TOP)
    if sweep == "assisted_write1_force_q":
        return step(forced, WRITTEN + shift, WRITE_ONE_TOP)
    return step(forced, CELL + shift)


def fake_ngspice(replace=None, count=INSTANCES, curves=None, code=0, log="", points=901):
    """Writes the table of every wrdata line of the deck, or the named case file in its place."""
    replace = replace or {}

    def run(command, cwd, stdout, **_):
        stdout.write(log)
        deck = (Path(cwd) / command[-1]).read_text()
        forced = np.round(np.linspace(0.0, VDD, points), 6)
        for sweep, names in re.findall(r"^wrdata (\w+)\.txt (.*)$", deck, re.MULTILINE):
            target = Path(cwd) / f"{sweep}.txt"
            if sweep in replace:
                shutil.copy(CASES / replace[sweep], target)
                continue
            names = names.split()[:curves or count]
            table = np.column_stack([forced, *(curve(sweep, forced, shift) for shift in SHIFTS[:len(names)])])
            np.savetxt(target, table, header=" ".join(["v-sweep", *names]), comments="", fmt="%.10e")
        return subprocess.CompletedProcess(command, code)

    return run


@pytest.fixture
def environment(tmp_path, monkeypatch):
    bench_environment(tmp_path, monkeypatch)
    monkeypatch.delenv("SIGNOFF_WWL_LEVEL", raising=False)
    return tmp_path


def driver(monkeypatch, levels):
    def population(setting, count):
        assert count == assist_margin.DRIVER_INSTANCES
        return np.asarray(levels)

    monkeypatch.setattr(assist_margin, "population", population)


def no_driver(monkeypatch):
    def population(setting, count):
        raise AssertionError("the driver population ran under the override")

    monkeypatch.setattr(assist_margin, "population", population)


@pytest.fixture
def bench(environment, monkeypatch):
    def run(**fake):
        monkeypatch.setattr("veescaledsram.margins.subprocess.run", fake_ngspice(**fake))
        assist_margin.main(assist_margin.assist_margin)

    return run


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            found[name] = float(number)
    return found


def wordline(folder):
    """The write wordline's level in each sweep of the bench's deck."""
    deck = (folder / "run" / "assist_margin.sp").read_text()
    first = re.search(r"^vwwl wwl 0 (\S+)$", deck, re.MULTILINE).group(1)
    return [first] + re.findall(r"^alter vwwl dc = (\S+)$", deck, re.MULTILINE)


def two_levels(mean, sigma, count=INSTANCES):
    """count values at exactly mean and sigma, half on either side."""
    offset = sigma * math.sqrt((count - 1) / count)
    return np.repeat([mean - offset, mean + offset], count // 2)


# the wordline levels

def test_levels_from_a_known_population():
    levels = population_levels(two_levels(0.70, 0.01), VDD, INSTANCES)
    assert levels.half_select == pytest.approx(0.74, abs=1e-12)
    assert levels.write == pytest.approx(0.66, abs=1e-12)
    assert (levels.mean, levels.sigma, levels.count) == (pytest.approx(0.70), pytest.approx(0.01), INSTANCES)


def test_unequal_levels_in_both_orders():
    # mean 0.655 V, sigma sqrt(0.0035 / 3) = 34.157 mV
    for values in ([0.62, 0.70, 0.66, 0.64], [0.64, 0.66, 0.70, 0.62]):
        levels = population_levels(values, VDD, 4)
        assert levels.half_select == pytest.approx(0.791626, abs=1e-6)
        assert levels.write == pytest.approx(0.518374, abs=1e-6)


@pytest.mark.parametrize("values, count", [([0.85, 0.87, 0.89], 3), ([0.02, 0.0, 0.04], 3), ([0.7, math.nan, 0.7], 3),
                                           ([0.7, 0.71, 0.72], 4), ([0.7], 1), (np.full((3, 2), 0.7), 3)])
def test_levels_beyond_the_rails_garbled_or_short_fail(values, count):
    with pytest.raises(MarginError):
        population_levels(values, VDD, count)


def test_absolute_level_in_the_deck():
    setting = Setting(Path("header.spice"), Path("cells.spice"), Path("."), VDD)
    low = {"wwl": Volts(0.615), "rwl": 0, "wbl": 1, "wblb": 1, "rbl": 1}
    deck = population_deck("assist", setting, [Sweep("a", "q", low), Sweep("b", "qb", {**low, "wwl": 1})], count=2)
    assert "vwwl wwl 0 0.615\n" in deck and "alter vwwl dc = $&supply\n" in deck
    with pytest.raises(MarginError, match="outside"):
        population_deck("assist", setting, [Sweep("a", "q", {**low, "wwl": Volts(0.95)})], count=2)


# the bench on known curves

def expected(threshold):
    millivolts = 1e3 * (threshold + SHIFTS)
    return millivolts.mean(), millivolts.std(ddof=1)


def test_known_squares_from_the_driver_population(bench, capsys, monkeypatch, environment):
    driver(monkeypatch, two_levels(0.70, 0.01, assist_margin.DRIVER_INSTANCES))
    bench()
    out = capsys.readouterr().out
    found = figures(out)
    assert "population of 200 wordline drivers" in out

    assert found["wwl_half_select_v"] == pytest.approx(0.74, abs=1e-4)
    assert found["wwl_write_v"] == pytest.approx(0.66, abs=1e-4)
    assert found["wwl_driver_mean_v"] == pytest.approx(0.70, abs=1e-4)
    assert found["wwl_driver_sigma_mv"] == pytest.approx(10.0, abs=1e-3)
    assert found["wwl_driver_instances"] == assist_margin.DRIVER_INSTANCES and found["assist_instances"] == INSTANCES

    # symmetric steps at t leave both lobes t wide; a write is short by the threshold less the
    # level of the written node, and writing 1 is the worse direction
    for name, threshold in (("half_select", HALF_SELECT), ("half_select_full", FULL),
                            ("assisted_wm", CELL - WRITE_ONE_TOP)):
        mean, sigma = expected(threshold)
        assert found[f"{name}_mean_mv"] == pytest.approx(mean, abs=2.0)
        assert found[f"{name}_sigma_mv"] == pytest.approx(sigma, abs=0.1)
        assert found[f"{name}_mv"] == pytest.approx(mean - 4 * sigma, abs=2.5)
        assert found[f"{name}_worst_mv"] == pytest.approx(mean - 1e3 * SHIFTS.max(), abs=2.0)

    assert wordline(environment) == ["0.74"] * 2 + ["$&supply"] * 2 + ["0.66"] * 4


def test_override_replaces_both_levels(bench, capsys, monkeypatch, environment):
    no_driver(monkeypatch)
    monkeypatch.setenv("SIGNOFF_WWL_LEVEL", "0.65")
    bench(points=101)
    out = capsys.readouterr().out
    found = figures(out)
    assert "SIGNOFF_WWL_LEVEL" in out
    assert found["wwl_half_select_v"] == found["wwl_write_v"] == 0.65
    assert found["wwl_driver_instances"] == 0 and "wwl_driver_mean_v" not in found
    assert wordline(environment) == ["0.65"] * 2 + ["$&supply"] * 2 + ["0.65"] * 4


@pytest.mark.parametrize("word", ["0.95", "-0.05", "high", "nan"])
def test_override_outside_the_supply_fails(bench, capsys, monkeypatch, word):
    no_driver(monkeypatch)
    monkeypatch.setenv("SIGNOFF_WWL_LEVEL", word)
    with pytest.raises(SystemExit) as stop:
        bench()
    assert stop.value.code == 1
    out = capsys.readouterr().out
    assert out.startswith("error:") and "SIGNOFF_WWL_LEVEL" in out


# bad output of ngspice

@pytest.mark.parametrize("case", ["half_select_sweep_garbled.txt", "half_select_sweep_truncated.txt"])
def test_garbled_or_truncated_curves_fail(environment, monkeypatch, case):
    monkeypatch.setattr("veescaledsram.margins.subprocess.run",
                        fake_ngspice(replace={"half_select_force_q": case}, count=2))
    with pytest.raises(MarginError, match="not numbers"):
        assist_populations(setting(), Levels(0.7, 0.6), count=2)


@pytest.mark.parametrize("fake, message", [
    ({"curves": INSTANCES - 1, "points": 31}, "holds 499 curves"),
    ({"code": 1, "points": 31}, "ngspice exited with 1"),
    ({"log": "Error: no such vector v(x0_q)\n", "points": 31}, "ngspice reported"),
])
def test_failed_population_fails(bench, capsys, monkeypatch, fake, message):
    no_driver(monkeypatch)
    monkeypatch.setenv("SIGNOFF_WWL_LEVEL", "0.7")
    with pytest.raises(SystemExit) as stop:
        bench(**fake)
    assert stop.value.code == 1
    out = capsys.readouterr().out
    assert message in out and "_mean_mv" not in out


# one part of the population alone, as each row asks

@pytest.mark.parametrize("name, levels, present, absent", [
    ("SIGNOFF_WRITE_SQUARE", ["0.74"] * 2 + ["$&supply"] * 2, "half_select_full_mv", "assisted_wm_mv"),
    ("SIGNOFF_HALF_SELECT", ["0.66"] * 4, "assisted_wm_mv", "half_select_mv"),
])
def test_one_part_alone(bench, capsys, monkeypatch, environment, name, levels, present, absent):
    driver(monkeypatch, two_levels(0.70, 0.01, assist_margin.DRIVER_INSTANCES))
    monkeypatch.setenv(name, "0")
    bench(points=101)
    found = figures(capsys.readouterr().out)
    assert present in found and absent not in found and found["assist_instances"] == INSTANCES
    assert wordline(environment) == levels


def test_neither_part_fails(bench, capsys, monkeypatch):
    no_driver(monkeypatch)
    monkeypatch.setenv("SIGNOFF_WWL_LEVEL", "0.7")
    monkeypatch.setenv("SIGNOFF_HALF_SELECT", "0")
    monkeypatch.setenv("SIGNOFF_WRITE_SQUARE", "0")
    with pytest.raises(SystemExit) as stop:
        bench(points=31)
    assert stop.value.code == 1 and "neither" in capsys.readouterr().out

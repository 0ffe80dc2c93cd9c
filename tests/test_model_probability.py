import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from veescaledsram import model_margins
from veescaledsram.margins import INSTANCES, SWEEP_STEP
from veescaledsram.model import (TAIL_SERIES_FROM, ModelError, array_failure, log_array_failure,
                                 log_bit_failure, log_normal_tail)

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


@pytest.fixture
def bench(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".lib cornerMOSlv.lib mos_tt_mismatch\n")
    (tmp_path / "cells.spice").write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))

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


def test_clean_populations_give_every_figure(bench, capsys):
    bench()
    found = figures(capsys.readouterr().out)
    assert sorted(found) == sorted(f"{population}_{figure}" for population in model_margins.POPULATIONS
                                   for figure in ("mean_mv", "sigma_mv", "log10_p_bit", "log10_p_array"))
    assert all(math.isfinite(value) for value in found.values())
    assert found["read_mean_mv"] == pytest.approx(found["hold_mean_mv"], abs=5.0)
    assert 0.4 < found["read_sigma_mv"] / found["hold_sigma_mv"] < 0.6
    assert found["write_sigma_mv"] > 0
    assert found["hold_log10_p_array"] > found["hold_log10_p_bit"]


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

import math
from pathlib import Path

import pytest

from veescaledsram import hold_margin, model, model_power
from veescaledsram.model import Leakage, ModelError, retention_current
from veescaledsram.margins import Setting
from veescaledsram.model_power import PowerError
from test_model_probability import bench_environment, fake_ngspice

CASES = Path(__file__).parent / "cases"
VDD = 0.9

# one cell storing 0 leaks 1 pA at 0 C and doubles every 10 ln 2 K; one storing 1 leaks 2 pA and
# doubles every 14 ln 2 K, so the leakier value changes between 0 and 70 C
ZERO = Leakage(1e-12, 0.0, 10.0)
ONE = Leakage(2e-12, 0.0, 14.0)


# the retention current of the array

def test_known_retention_current():
    # by hand: 256 x 2 pA at 0 C, 256 x exp(2.7) pA at 27 C, 256 x exp(7) pA at 70 C
    assert retention_current(ZERO, ONE, 0.0) == pytest.approx(512e-12, rel=1e-9)
    assert retention_current(ZERO, ONE, 27.0) == pytest.approx(3.80921e-9, rel=1e-5)
    assert retention_current(ZERO, ONE, 70.0) == pytest.approx(280.7381e-9, rel=1e-6)
    # 128 cells each way
    assert retention_current(ZERO, ONE, 0.0, ones=128) == pytest.approx(384e-12, rel=1e-9)


def test_leakier_value_in_both_orders():
    for temp in (0.0, 27.0, 70.0):
        assert retention_current(ZERO, ONE, temp) == retention_current(ONE, ZERO, temp)
    assert retention_current(ZERO, ONE, 0.0, ones=0) == pytest.approx(256e-12, rel=1e-9)
    assert retention_current(ZERO, ONE, 0.0, ones=256) == pytest.approx(512e-12, rel=1e-9)


@pytest.mark.parametrize("ones", [-1, 257])
def test_impossible_data_fails(ones):
    with pytest.raises(ModelError):
        retention_current(ZERO, ONE, 27.0, ones=ones)


# the retention deck and its log

def retention_log():
    return (CASES / "model_power_retention.log").read_text()


def test_retention_fits_from_the_log():
    fits, simulated, levels = model_power.retention_fits(retention_log())
    for data in ("zero", "one"):
        for temp in (0.0, 27.0, 70.0):
            assert fits[data].at(temp) == pytest.approx(simulated[data][temp], rel=1e-9)
    lines = dict(line.split(" = ") for line in model_power.retention_lines(fits, simulated, levels, 0.45))
    assert lines["vret_v"] == "0.45"
    worst = 256 * max(simulated["zero"][70.0], simulated["one"][70.0])
    assert float(lines["retention_worst_70c_na"]) == pytest.approx(1e9 * worst, rel=1e-3)
    error = 100 * (fits["one"].at(50.0) - simulated["one"][50.0]) / simulated["one"][50.0]
    assert float(lines["retention_cell_one_fit_error_50c_percent"]) == pytest.approx(error, abs=0.01)
    assert float(lines["retention_line_one_70c_mv"]) == pytest.approx(1e3 * levels["one"][70.0], abs=1e-3)
    assert "retention_cell_one_fit_error_27c_percent" not in lines


@pytest.mark.parametrize("name, new, message", [
    ("retention_one_70c", "3.1O2e-10", "not a number"),
    ("retention_zero_0c", None, "lacks retention_zero_0c"),
    ("retention_one_line_50c", None, "lacks retention_one_line_50c"),
    ("retention_zero_27c", "nan", "nan"),
    ("retention_states_wrong_70c", "2.0000000000e+00", "left their data"),
    ("thermometer_0c", "-1.000000000e-03", "ran at 27.000 C"),
    ("retention_one_0c", "-1.0e-12", "no exponential"),
])
def test_broken_retention_log_fails(name, new, message):
    lines = retention_log().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(f"{name} = "))
    if new is None:
        del lines[index]
    else:
        lines[index] = f"{name} = {new}"
    with pytest.raises((PowerError, ModelError), match=message):
        model_power.retention_fits("\n".join(lines))


def test_retention_deck_leaves_the_bitlines_to_the_powered_down_column(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1 method=gear rshunt=1e12 klu\n")
    setting = Setting(header, tmp_path / "cells.spice", tmp_path, 1.2)
    deck = model_power.retention_deck(setting, 0.45).splitlines()
    for row in (0, 15):
        assert f"xzero{row} 0 0 zero_wbl zero_wblb zero_rbl zero_q{row} zero_qb{row} zero_vddr 0 bitcell8t" in deck
        assert f"xone{row} 0 0 one_wbl one_wblb one_rbl one_q{row} one_qb{row} one_vddr 0 bitcell8t" in deck
    assert sum(line.endswith(" bitcell8t") for line in deck) == 32
    assert "vone_vddr one_vddr 0 0.45" in deck and "vone_vdd one_vdd 0 0" in deck
    assert "xone_write 0 0 one_wbl one_wblb one_vdd 0 write_driver" in deck
    assert "xone_precharge 0 one_rbl one_sout one_vdd 0 precharge" in deck
    assert "xone_sense one_rbl one_sout one_vdd 0 sense" in deck
    assert not any("{vdd}" in line for line in deck)
    assert "let retention_one_0c = (-i(vone_vddr) - 0.45*1e-12)/16" in deck
    assert "let retention_one_line_0c = v(one_wbl)" in deck and "let retention_zero_line_0c = v(zero_wblb)" in deck
    assert [line for line in deck if line.startswith("option temp=")] == [
        "option temp=0", "option temp=27", "option temp=50", "option temp=70"]


# the log of a current as a quadratic in temperature

def test_curved_leakage_through_three_points():
    # ln I = ln 1 pA + 0.04 (T - 0) + 1e-4 T^2
    points = [(temp, 1e-12 * math.exp(0.04 * temp + 1e-4 * temp**2)) for temp in (70.0, 0.0, 27.0)]
    fit = model.CurvedLeakage.from_three(points)
    assert fit.slope == pytest.approx(0.04, rel=1e-9) and fit.curve == pytest.approx(1e-4, rel=1e-9)
    assert fit.at(50.0) == pytest.approx(1e-12 * math.exp(2.25), rel=1e-9)
    assert fit.t_s(0.0) == pytest.approx(25.0, rel=1e-9)
    assert fit.t_s(50.0) == pytest.approx(1 / 0.05, rel=1e-9)


def test_curved_leakage_keeps_a_plain_exponential():
    plain = Leakage(2e-12, 0.0, 20.0)
    fit = model.CurvedLeakage.from_three([(temp, plain.at(temp)) for temp in (0.0, 27.0, 70.0)])
    assert fit.curve == pytest.approx(0.0, abs=1e-15)
    assert fit.at(50.0) == pytest.approx(plain.at(50.0), rel=1e-9)


@pytest.mark.parametrize("points", [
    [(0.0, 1e-12), (27.0, 0.0), (70.0, 1e-10)],
    [(0.0, 1e-12), (0.0, 2e-12), (70.0, 1e-10)],
])
def test_curved_leakage_without_a_fit_fails(points):
    with pytest.raises(ModelError, match="no exponential"):
        model.CurvedLeakage.from_three(points)


@pytest.mark.parametrize("word, value", [(None, model.RETENTION_SUPPLY), ("0.5", 0.5)])
def test_retention_supply(monkeypatch, word, value):
    if word is None:
        monkeypatch.delenv("SIGNOFF_VRET", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VRET", word)
    assert model_power.retention_supply() == value


@pytest.mark.parametrize("word", ["0.45V", "0", "1.5"])
def test_garbled_retention_supply_fails(monkeypatch, word):
    monkeypatch.setenv("SIGNOFF_VRET", word)
    with pytest.raises(PowerError, match="vret|SIGNOFF_VRET"):
        model_power.retention_supply()


# the hold bench without its read squares

@pytest.fixture
def hold_bench(tmp_path, monkeypatch):
    bench_environment(tmp_path, monkeypatch)
    monkeypatch.setattr("veescaledsram.margins.subprocess.run", fake_ngspice())

    def run():
        hold_margin.main(hold_margin.hold_margin)
        return (tmp_path / "run" / "hold_margin.sp").read_text()

    return run


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_hold_bench_keeps_its_read_squares(hold_bench, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_READ_SQUARE", raising=False)
    deck = hold_bench()
    found = printed(capsys.readouterr().out)
    assert deck.count("dc vsweep") == 4 and "wrdata read_force_qb.txt" in deck
    assert {"hsnm_mv", "rsnm_mv"} <= set(found)


def test_hold_bench_without_read_squares(hold_bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_READ_SQUARE", "0")
    deck = hold_bench()
    found = printed(capsys.readouterr().out)
    assert deck.count("dc vsweep") == 2 and "read_force" not in deck
    assert "hsnm_mv" in found and not any(name.startswith("rsnm") for name in found)
    assert found["hold_instances"] == "500"


def test_hold_bench_with_a_garbled_switch_fails(hold_bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_READ_SQUARE", "off")
    with pytest.raises(SystemExit) as stop:
        hold_bench()
    assert stop.value.code == 1
    assert "SIGNOFF_READ_SQUARE" in capsys.readouterr().out


# the hold bench with the cell biased as in retention

def port_sources(deck):
    return {line.split()[0]: line.split()[3] for line in deck.splitlines()
            if line.split()[:1] and line.split()[0] in ("vwwl", "vrwl", "vwbl", "vwblb", "vrbl")}


def test_hold_bench_keeps_the_operating_bias(hold_bench, monkeypatch):
    monkeypatch.delenv("SIGNOFF_RETENTION_BIAS", raising=False)
    deck = hold_bench()
    assert port_sources(deck) == {"vwwl": "0", "vrwl": "0", "vwbl": "0", "vwblb": "{vdd}", "vrbl": "{vdd}"}
    assert "alter vwblb dc = $&supply" in deck and "alter vrbl dc = 0" in deck


def test_hold_bench_with_the_retention_bias(hold_bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_READ_SQUARE", "0")
    monkeypatch.setenv("SIGNOFF_RETENTION_BIAS", "1")
    deck = hold_bench()
    found = printed(capsys.readouterr().out)
    assert port_sources(deck) == {"vwwl": "0", "vrwl": "0", "vwbl": "0", "vwblb": "0", "vrbl": "0"}
    assert "$&supply" not in "\n".join(line for line in deck.splitlines() if line.startswith("alter v"))
    assert deck.count("dc vsweep") == 2
    assert found["retention_bias"] == "1" and found["hold_instances"] == "500"


def test_retention_bias_with_read_squares_fails(hold_bench, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_READ_SQUARE", raising=False)
    monkeypatch.setenv("SIGNOFF_RETENTION_BIAS", "1")
    with pytest.raises(SystemExit) as stop:
        hold_bench()
    assert stop.value.code == 1
    assert "read_square=0" in capsys.readouterr().out

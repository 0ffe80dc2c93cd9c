import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from veescaledsram import wordline_level
from veescaledsram.margins import MarginError, Setting
from test_assist_margin import figures
from test_model_probability import VDD, bench_environment

CASES = Path(__file__).parent / "cases"

# the known case: four drivers at 0.84 and 0.86 V drawing 16 uA, and 2 nA idle
KNOWN = {"wordline_level": "wordline_level_known.txt", "wordline_idle": "wordline_idle_known.txt"}
KNOWN_COUNT = 4


def fake_ngspice(cases, code=0, log=""):
    """Copies a case file in place of each table that the deck's wrdata lines would write."""

    def run(command, cwd, stdout, **_):
        stdout.write(log)
        deck = (Path(cwd) / command[-1]).read_text()
        for table in re.findall(r"^wrdata (\w+)\.txt ", deck, re.MULTILINE):
            if cases.get(table):
                shutil.copy(CASES / cases[table], Path(cwd) / f"{table}.txt")
        return subprocess.CompletedProcess(command, code)

    return run


@pytest.fixture
def bench(tmp_path, monkeypatch, capsys):
    bench_environment(tmp_path, monkeypatch)
    monkeypatch.setattr(wordline_level, "LEVEL_INSTANCES", KNOWN_COUNT)

    def run(cases=None, **fake):
        """Exit code and printed text of the bench."""
        fake_run = fake_ngspice({**KNOWN, **(cases or {})}, **fake)
        monkeypatch.setattr("veescaledsram.margins.subprocess.run", fake_run)
        try:
            wordline_level.main(wordline_level.wordline_level)
        except SystemExit as stop:
            return stop.code, capsys.readouterr().out
        return 0, capsys.readouterr().out

    return run


def failure(run, **fake):
    code, out = run(**fake)
    assert code == 1 and out.startswith("error:")
    return out


# statistics

def test_statistics_in_both_orders():
    # 0.80, 0.83 and 0.86 V: mean 0.83 V, sigma 30 mV
    for levels in ([0.80, 0.83, 0.86], [0.86, 0.80, 0.83]):
        mean, sigma = wordline_level.statistics(np.array(levels), VDD, 3)
        assert mean == pytest.approx(0.83, abs=1e-9)
        assert sigma == pytest.approx(0.03, abs=1e-9)


@pytest.mark.parametrize("levels, message", [
    ([0.80, 0.83], "2 finite levels came back, 3 expected"),
    ([0.80, np.nan, 0.86], "finite levels"),
    ([0.80, 0.83, 0.95], "outside 0 to 0.9"),
    ([-0.01, 0.83, 0.86], "outside 0 to 0.9"),
])
def test_statistics_refuse_a_bad_population(levels, message):
    with pytest.raises(MarginError, match=message):
        wordline_level.statistics(np.array(levels), VDD, 3)


# the deck

def test_deck_holds_separate_drivers_on_one_supply():
    setting = Setting(Path("header.spice"), Path("cells.spice"), Path("."), VDD)
    deck = wordline_level.population_deck("wordline level", setting, 3)
    drivers = re.findall(r"^x\d+ .*$", deck, re.MULTILINE)
    assert drivers == [f"x{index} select select 0 0 0 underdrive wwl{index} rwl{index} vdd 0 wordline_driver"
                       for index in range(3)]
    assert " m=" not in deck
    assert deck.index("wrdata wordline_level.txt") < deck.index("alter vunderdrive dc = 0") < \
        deck.index("wrdata wordline_idle.txt")


# the bench on known tables

def test_known_population(bench):
    code, out = bench()
    assert code == 0
    found = figures(out)
    sigma = 0.01 / np.sqrt(3) * 2
    assert found["wwl_level_mean_v"] == pytest.approx(0.85, abs=1e-4)
    assert found["wwl_level_sigma_mv"] == pytest.approx(1e3 * sigma, abs=1e-3)
    assert found["wwl_level_high_v"] == pytest.approx(0.85 + 4 * sigma, abs=1e-4)
    assert found["wwl_level_low_v"] == pytest.approx(0.85 - 4 * sigma, abs=1e-4)
    assert found["wwl_step_mean_mv"] == pytest.approx(50.0, abs=0.01)
    assert found["wwl_level_instances"] == KNOWN_COUNT
    assert found["wwl_underdrive_current_ua"] == pytest.approx(4.0, abs=1e-3)
    assert found["wwl_idle_current_na"] == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("case", ["wordline_level_garbled.txt", "wordline_level_truncated.txt"])
def test_garbled_or_truncated_table_fails(bench, case):
    out = failure(bench, cases={"wordline_level": case})
    assert out.startswith("error: wordline_level.txt holds") and "wwl_level_mean_v" not in out


def test_missing_table_fails(bench):
    out = failure(bench, cases={"wordline_idle": None})
    assert "wordline_idle.txt was not written" in out


def test_wrong_instance_count_fails(bench, monkeypatch):
    monkeypatch.setattr(wordline_level, "LEVEL_INSTANCES", KNOWN_COUNT + 1)
    out = failure(bench)
    assert "holds 5 columns or misnamed ones" in out


@pytest.mark.parametrize("fake, message", [
    ({"code": 1}, "ngspice exited with 1"),
    ({"log": "Error: no such vector v(wwl0)\n"}, "ngspice reported"),
    ({"log": "Note: Transient op started\n"}, "ngspice reported 'Transient op'"),
])
def test_failed_run_fails(bench, fake, message):
    out = failure(bench, **fake)
    assert message in out and "wwl_level_mean_v" not in out

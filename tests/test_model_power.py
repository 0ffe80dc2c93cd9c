import json
import math
import os
import stat
from pathlib import Path

import pytest

from veescaledsram import model, model_power
from veescaledsram.margins import Setting
from veescaledsram.model_power import PowerError

CASES = Path(__file__).parent / "cases"
KNOWN = json.loads((CASES / "model_power_known_answers.json").read_text())


# known answers of the equations, worked by hand

def leakage_mismatches():
    known = KNOWN["leakage"]
    fit = model.Leakage.from_two(*known["low"], *known["high"])
    swapped = model.Leakage.from_two(*known["high"], *known["low"])
    wrong = []
    if not math.isclose(fit.t_s, known["t_s"], rel_tol=1e-8):
        wrong.append(("t_s", fit.t_s))
    for temp, current in known["points"]:
        for name, leakage in (("fit", fit), ("swapped", swapped)):
            if not math.isclose(leakage.at(temp), current, rel_tol=1e-8):
                wrong.append((name, temp, leakage.at(temp)))
    return wrong


def standby_mismatches():
    known = KNOWN["standby"]
    parts = [model.Leakage(*known[name]) for name in ("cell_zero", "cell_one", "periphery")]
    wrong = []
    for point in known["points"]:
        temp = point["temp"]
        found = {"checkerboard": model.standby_current(*parts, temp),
                 "worst": model.worst_standby_current(*parts, temp),
                 "all_zero": model.standby_current(*parts, temp, ones=0)}
        wrong += [(name, temp, value) for name, value in found.items() if not math.isclose(value, point[name], rel_tol=1e-9)]
    return wrong


def energy_mismatches():
    known = KNOWN["energy"]
    energy = model.Energy(*known["parts"])
    wrong = []
    for access in known["access"]:
        value = model.access_energy(energy, access["cycles"], access["operation"])
        if not math.isclose(value, access["energy"], rel_tol=1e-9):
            wrong.append((access["cycles"], access["operation"], value))
    if not math.isclose(model.idle_cycle_energy(energy), known["idle"], rel_tol=1e-9):
        wrong.append(("idle", model.idle_cycle_energy(energy)))
    for case in known["current"]:
        value = model.supply_current(energy, case["vdd"], case["cycles"], case["period"], case["leakage"])
        if not math.isclose(value, case["current"], rel_tol=1e-9):
            wrong.append(("current", case["cycles"], value))
    return wrong


def test_known_answers():
    assert leakage_mismatches() == []
    assert standby_mismatches() == []
    assert energy_mismatches() == []


def test_doubling_every_ts_ln2():
    leakage = model.Leakage(3e-12, 27.0, 25.0)
    for steps in range(-2, 4):
        assert leakage.at(27.0 + steps * 25.0 * math.log(2)) == pytest.approx(3e-12 * 2**steps, rel=1e-12)


def test_swapped_temperatures_give_one_fit():
    first = model.Leakage.from_two(0.0, 2.1e-11, 70.0, 3.3e-10)
    second = model.Leakage.from_two(70.0, 3.3e-10, 0.0, 2.1e-11)
    assert first.t_s == pytest.approx(second.t_s, rel=1e-12)
    for temp in (0.0, 27.0, 55.0, 70.0):
        assert first.at(temp) == pytest.approx(second.at(temp), rel=1e-12)


def test_fit_refuses_no_exponential():
    for args in ((0.0, 0.0, 70.0, 1e-9), (0.0, 1e-9, 70.0, -1e-9), (27.0, 1e-9, 27.0, 2e-9)):
        with pytest.raises(model.ModelError):
            model.Leakage.from_two(*args)


def test_access_of_neither_kind():
    with pytest.raises(model.ModelError):
        model.access_energy(model.Energy(*KNOWN["energy"]["parts"]), 4, "refresh")


# each planted error must show as a known-answer mismatch

def swapped_sign_at(self, temp):
    return self.i0 * math.exp(-(temp - self.t0) / self.t_s)


def halved_fit(cls, t0, i0, t1, i1):
    return cls(i0, t0, 0.5 * (t1 - t0) / math.log(i1 / i0))


def doubled_periphery(cell_zero, cell_one, periphery, temp, ones=128, bits=256):
    return ones * cell_one.at(temp) + (bits - ones) * cell_zero.at(temp) + 2 * periphery.at(temp)


def swapped_data(cell_zero, cell_one, periphery, temp, ones=128, bits=256):
    return ones * cell_zero.at(temp) + (bits - ones) * cell_one.at(temp) + periphery.at(temp)


def doubled_period(e, vdd, cycles, period, leakage):
    mean = 0.5 * (model.access_energy(e, cycles, "write") + model.access_energy(e, cycles, "read"))
    return mean / (vdd * cycles * 2 * period) + leakage


def leakage_subtracted(e, vdd, cycles, period, leakage):
    mean = 0.5 * (model.access_energy(e, cycles, "write") + model.access_energy(e, cycles, "read"))
    return mean / (vdd * cycles * period) - leakage


PLANTED = [
    ("Leakage", "at", swapped_sign_at, leakage_mismatches),
    ("Leakage", "from_two", classmethod(halved_fit), leakage_mismatches),
    (None, "standby_current", doubled_periphery, standby_mismatches),
    (None, "standby_current", swapped_data, standby_mismatches),
    (None, "STEPS_PER_ACCESS", 2 * model.STEPS_PER_ACCESS, energy_mismatches),
    (None, "STEPS_PER_IDLE_CYCLE", 2, energy_mismatches),
    (None, "supply_current", doubled_period, energy_mismatches),
    (None, "supply_current", leakage_subtracted, energy_mismatches),
]


@pytest.mark.parametrize("owner, name, planted, check", PLANTED,
                         ids=[f"{owner or 'model'}.{name}.{getattr(planted, '__name__', planted)}" for owner, name, planted, _ in PLANTED])
def test_planted_error_is_caught(monkeypatch, owner, name, planted, check):
    monkeypatch.setattr(getattr(model, owner) if owner else model, name, planted)
    assert check() != []


# the bench's own arithmetic

def test_energy_parts_from_the_energy_deck():
    values = model_power.figures((CASES / "model_power_energy.log").read_text(), model_power.ENERGY_NAMES)
    spans = model_power.windows((Path(model_power.ENERGY_DECK)).read_text())
    assert spans == {"write": 20.0, "read": 25.0, "idle": 5.0, "gated": 5.0}
    energy, write_cycles, read_cycles = model_power.energy_parts(values, spans)
    assert (write_cycles, read_cycles) == (4, 4)

    # by hand: idle 0.481405 + 298.893 + 0.0548916, gated 0.375244 + 189.924 + 0.054888
    assert energy.clock == pytest.approx(190.354132e-15, rel=1e-9)
    assert energy.step == pytest.approx(109.0751646e-15, rel=1e-9)
    assert energy.write == pytest.approx((3277.25 - 4 * 299.4292966) * 1e-15, rel=1e-9)
    # read_pj has the extra cycle of its window taken off already
    assert energy.read == pytest.approx((3442.09 - 4 * 299.4292966) * 1e-15, rel=1e-9)


def test_energy_with_a_read_error_fails():
    values = model_power.figures((CASES / "model_power_energy.log").read_text(), model_power.ENERGY_NAMES)
    values["bit_errors"] = 1
    with pytest.raises(PowerError, match="bits wrong"):
        model_power.energy_parts(values, {"write": 20.0, "read": 25.0, "idle": 5.0, "gated": 5.0})


def test_window_not_whole_cycles_fails():
    with pytest.raises(PowerError, match="whole number"):
        model_power.cycles(22.5, 5.0)


@pytest.mark.parametrize("case, message", [("model_power_energy_garbled.log", "not a number"),
                                           ("model_power_energy_truncated.log", "lacks read_pj")])
def test_garbled_or_missing_energy_output_fails(case, message):
    with pytest.raises(PowerError, match=message):
        model_power.figures((CASES / case).read_text(), model_power.ENERGY_NAMES)


def test_repeated_or_infinite_figures_fail():
    with pytest.raises(PowerError, match="2 times"):
        model_power.figures("e_read = 1.0\ne_read = 2.0\n", ["e_read"])
    with pytest.raises(PowerError, match="inf"):
        model_power.figures("e_read = inf\n", ["e_read"])


def test_thermometer_reads_the_set_temperatures():
    # a 1 kohm resistor with tc1 = 1e-3 at 1 V: 0.973 kohm at 0 C and 1.043 kohm at 70 C
    assert model_power.deck_temperature(-1.0 / 0.973e3) == pytest.approx(0.0, abs=1e-9)
    assert model_power.deck_temperature(-1.0 / 1.043e3) == pytest.approx(70.0, abs=1e-9)
    assert model_power.deck_temperature(-1e-3) == pytest.approx(27.0, abs=1e-9)
    with pytest.raises(PowerError, match="thermometer"):
        model_power.deck_temperature(0.0)


def leakage_logs():
    return (CASES / "model_power_cell.log").read_text(), (CASES / "model_power_periphery.log").read_text()


def test_leakage_fits_from_the_logs():
    cell, periphery = leakage_logs()
    fits, temps, simulated = model_power.leakage_fits(cell, periphery, 146)
    assert all(abs(temps[f"{deck}_{temp:g}c"] - temp) < 0.01 for deck in ("cell", "periphery") for temp in (0, 27, 70))
    assert simulated["cell_one"][70.0] == pytest.approx(fits["cell_one"].at(70.0), rel=1e-12)

    lines = dict(line.split(" = ") for line in model_power.leakage_lines(fits, temps, simulated, 27.0))
    error = 100 * (fits["periphery"].at(27.0) - simulated["periphery"][27.0]) / simulated["periphery"][27.0]
    assert float(lines["periphery_fit_error_27c_percent"]) == pytest.approx(error, abs=0.01)
    assert float(lines["standby_worst_ua"]) == float(lines["standby_worst_27c_ua"])

    # by hand from the printed currents
    assert fits["cell_zero"].t_s == pytest.approx(70.0 / math.log(8.1645869220e-11 / 6.9093092125e-12), rel=1e-9)
    assert fits["cell_one"].at(70.0) == pytest.approx(1.9658006425e-10, rel=1e-9)
    assert fits["periphery"].at(0.0) == pytest.approx(periphery_value(periphery, "periphery_0c"), rel=1e-9)


def periphery_value(text, name):
    return model_power.figures(text, [name])[name]


@pytest.mark.parametrize("old, new, message", [
    ("cell_one_70c = 1.9658006425e-10", "cell_one_70c = 1.96580O6425e-10", "not a number"),
    ("cell_zero_70c = 8.1645869220e-11", "", "lacks cell_zero_70c"),
    ("cell_states_wrong_0c = 0.0000000000e+00", "cell_states_wrong_0c = 1.0000000000e+00", "left their data"),
    ("thermometer_70c = -9.587727719e-04", "thermometer_70c = -1.000000000e-03", "ran at 27.000 C"),
    ("cell_one_0c = 1.3144811434e-11", "cell_one_0c = -1.3144811434e-11", "no exponential"),
])
def test_broken_cell_log_fails(old, new, message):
    cell, periphery = leakage_logs()
    assert old in cell
    with pytest.raises((PowerError, model.ModelError), match=message):
        model_power.leakage_fits(cell.replace(old, new), periphery, 146)


def test_unsettled_or_busy_periphery_fails():
    cell, periphery = leakage_logs()
    half = next(line for line in periphery.splitlines() if line.startswith("periphery_half_70c = "))
    with pytest.raises(PowerError, match="moved"):
        model_power.leakage_fits(cell, periphery.replace(half, "periphery_half_70c = 9.0e-08"), 146)
    with pytest.raises(PowerError, match="not idle"):
        model_power.leakage_fits(cell, periphery.replace("periphery_states_wrong_0c = 0.0000000000e+00",
                                                         "periphery_states_wrong_0c = 3.0000000000e+00"), 146)
    with pytest.raises(PowerError, match="checked"):
        model_power.leakage_fits(cell, periphery, 147)


# running the simulator

# the periphery deck's starting states

def sequencer_netlist():
    call = next(line.split() for line in model_power.PERIPHERY.read_text().splitlines() if line.startswith("xseq "))
    flops = ["xmask_3 mask_3 mask_clock bm3 n149 vdd_logic vss sg13g2_dfrbpq_1",
             "xaddress_0 address_0 capture_clock addr0 n149 vdd_logic vss sg13g2_dfrbpq_1",
             "xstage_0 stage_0 clock next_0 n149 vdd_logic vss sg13g2_dfrbpq_1"]
    return "\n".join([f".subckt sequencer {' '.join(call[1:-1])}", *flops, ".ends sequencer"])


def test_periphery_deck_starts_each_master_at_its_input(tmp_path, monkeypatch):
    monkeypatch.setattr(model_power, "kit_cells", lambda *texts: "")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    setting = Setting(header, tmp_path / "cells.spice", tmp_path, 1.2)
    deck = model_power.periphery_deck(setting, sequencer_netlist())[0].splitlines()

    def start(instance, master, inverse):
        path = f"xperiph.xseq.{instance}"
        return f".ic v({path}.net6)={master} v({path}.net2)={{vdd}} v({path}.net4)={inverse} v({path}.net5)=0"

    # bm is high in the deck, so the mask's open masters hold 1; addr is low
    assert start("xmask_3", "0", "{vdd}") in deck
    assert start("xaddress_0", "{vdd}", "0") in deck
    assert start("xstage_0", "{vdd}", "0") in deck
    assert "let states_wrong = states_wrong + (abs(s0 - 0*vdd_cs) gt 0.1*vdd_cs)" in deck


def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IXUSR)


@pytest.mark.parametrize("body, message", [
    ("echo 'Error: unknown subckt: bitcell8t'\n", "reported"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'\n", "reported"),
    ("exit 1\n", "exited with 1"),
])
def test_failed_simulation_fails(tmp_path, monkeypatch, body, message):
    fake_ngspice(tmp_path, body)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(PowerError, match=message):
        model_power.run(tmp_path, "deck", "* deck\n.end\n")


def test_silent_simulation_gives_no_figures(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "exit 0\n")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    output = model_power.run(tmp_path, "deck", "* deck\n.end\n")
    with pytest.raises(PowerError, match="lacks"):
        model_power.figures(output, model_power.ENERGY_NAMES)


def test_energy_deck_with_an_unknown_include_fails(tmp_path, monkeypatch):
    deck = tmp_path / "energy.sp"
    deck.write_text(model_power.ENERGY_DECK.read_text().replace(".include ../spice/precharge.sp", ".include ../spice/other.sp"))
    monkeypatch.setattr(model_power, "ENERGY_DECK", deck)
    monkeypatch.setattr(model_power, "kit_cells", lambda *texts: "")
    setting = Setting(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2)
    with pytest.raises(PowerError, match="other.sp"):
        model_power.energy_deck(setting, "")


def test_error_on_stderr_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo 'e_read = 1.0'\necho 'Error: no such vector e_write' >&2\n")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(PowerError, match="deck.err"):
        model_power.run(tmp_path, "deck", "* deck\n.end\n")


@pytest.mark.parametrize("header, conductance", [
    (".option seed=1 method=gear reltol=1e-3 rshunt=1e12 klu\n.temp 27\n", 1e-12),
    (".options RSHUNT=1T\n", 1e-12),
    (".option rshunt = 100meg\n", 1e-8),
    (".option method=gear\n.temp 70\n", 0.0),
])
def test_shunt_from_the_header(header, conductance):
    assert model_power.shunt_conductance(header) == pytest.approx(conductance, rel=1e-12)


def test_unreadable_shunt_fails():
    with pytest.raises(PowerError, match="not a SPICE number"):
        model_power.shunt_conductance(".option rshunt=lots\n")

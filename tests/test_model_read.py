from pathlib import Path

import numpy as np
import pytest

from veescaledsram.model_read import (ReadModelError, control_path, figures, net_capacitance, spice_number,
                                      trip_from_table)

CASES = Path(__file__).parent / "cases"
EXTRACTED = (CASES / "model_read_extracted.spice").read_text()


def test_bitline_capacitors_of_the_array_alone():
    # every capacitor on rbl15 inside sram_array, coupling ones included; rbl150 and the
    # stub subcircuit's capacitor are not rbl15's
    total, count = net_capacitance(EXTRACTED, "rbl15")
    expected = (0.07459 + 0.0039 + 0.28231 + 0.28066 + 0.01625 + 1.86249 + 9.74459) * 1e-15
    assert count == 7
    assert total == pytest.approx(expected, rel=1e-9)


def test_wordline_capacitors():
    total, count = net_capacitance(EXTRACTED, "rwl15")
    assert count == 2
    assert total == pytest.approx(20.78066e-15, rel=1e-9)


def test_schematic_without_capacitors_fails():
    schematic = ".subckt sram_array rbl15 vss\nX0 a b rbl15 vss sg13_lv_nmos w=0.5u l=0.13u\n.ends sram_array\n"
    with pytest.raises(ReadModelError, match="not an extraction"):
        net_capacitance(schematic, "rbl15")


def test_missing_subcircuit_fails():
    with pytest.raises(ReadModelError, match="no subcircuit"):
        net_capacitance(EXTRACTED, "rbl15", subcircuit="sram_slice")


@pytest.mark.parametrize("word, value", [("7.459e-17", 7.459e-17), ("0.28f", 0.28e-15), ("1.5p", 1.5e-12),
                                         ("2meg", 2e6), ("3fF", 3e-15)])
def test_spice_numbers(word, value):
    assert spice_number(word) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(ReadModelError):
        spice_number("1.2.3f")


def test_trip_point_of_a_clean_sweep(tmp_path):
    levels = np.arange(0, 1.0805, 0.001)
    sout = 1.08 / (1 + np.exp((levels - 0.6) / 0.01))
    path = tmp_path / "model_trip.txt"
    np.savetxt(path, np.column_stack([levels, sout]), header=" v-sweep           v(sout)", comments="")
    assert trip_from_table(path, 1.08) == pytest.approx(0.6, abs=1e-4)


def test_garbled_sweep_fails():
    with pytest.raises(ReadModelError, match="not numbers"):
        trip_from_table(CASES / "model_read_trip_garbled.txt", 1.08)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ReadModelError, match="was not written"):
        trip_from_table(tmp_path / "model_trip.txt", 1.08)


def test_garbled_figure_fails():
    text = (CASES / "model_read_log_garbled.log").read_text()
    with pytest.raises(ReadModelError, match="not a number"):
        figures(text, ["t_sense_ns"], "model_sense")


def test_missing_figure_fails():
    text = (CASES / "model_read_log_garbled.log").read_text()
    with pytest.raises(ReadModelError, match="lacks t_control_ns"):
        figures(text, ["t_control_ns"], "model_control")


def test_control_path_keeps_the_wordline_path_alone():
    ports, lines = control_path()
    names = [line.split()[0] for line in lines[1:-1]]
    assert lines[0].split()[:2] == [".subckt", "control_path"]
    assert ports[:3] == ["vdd", "vdd_logic", "vss"]
    assert {"xclkbuf", "xseq", "xbufpch", "xbufrwl", "xdec", "xwl15"} <= set(names)
    assert not [name for name in names if name.startswith(("xwd", "xsa", "xol"))]
    assert "rwl15" in ports and "pch_b" in ports
    assert not [port for port in ports if port.startswith(("wbl", "rbl", "sout", "dout"))]


# sweep switch of the model bench

def test_reference_stays_in_without_the_sweep_parameter(monkeypatch):
    from veescaledsram.margins import switch

    monkeypatch.delenv("SIGNOFF_REFERENCE", raising=False)
    assert switch("reference") is True


@pytest.mark.parametrize("word, expected", [("0", False), ("0.0", False), ("1", True), ("1.0", True)])
def test_sweep_parameter_values(monkeypatch, word, expected):
    from veescaledsram.margins import switch

    monkeypatch.setenv("SIGNOFF_REFERENCE", word)
    assert switch("reference") is expected


@pytest.mark.parametrize("word", ["", "no", "2"])
def test_garbled_sweep_parameter_fails(monkeypatch, word):
    from veescaledsram.margins import MarginError, switch

    monkeypatch.setenv("SIGNOFF_REFERENCE", word)
    with pytest.raises(MarginError, match="not 0 or 1"):
        switch("reference")


def test_bench_without_the_sweep_parameter_runs_the_reference(monkeypatch, capsys):
    from types import SimpleNamespace

    from veescaledsram import model_bench
    from veescaledsram.model import ReadParameters

    parameters = ReadParameters(t_control=1.1e-9, c_rbl=28e-15, v_trip=0.58, i_read=65e-6, i_keeper=2e-6,
                                t_sense=0.13e-9, vdd=1.08)
    wire = SimpleNamespace(rbl=18e-15)
    calls = []

    def extracted_read(bench):
        calls.append(bench)
        return 1.5e-9, 0.4e-12

    monkeypatch.delenv("SIGNOFF_REFERENCE", raising=False)
    monkeypatch.setattr(model_bench, "setting", lambda: SimpleNamespace(vdd=1.08))
    monkeypatch.setattr(model_bench, "read_parameters",
                        lambda bench: (parameters, wire, 10e-15, {"t_wordline_ns": 1.05}))
    monkeypatch.setattr(model_bench, "reference_delay", extracted_read)
    model_bench.main()
    printed = capsys.readouterr().out
    assert len(calls) == 1
    assert "reference_delay_ns = 1.5" in printed
    assert "read_delay_error_pct = " in printed


def test_sweep_below_the_fast_mode_needs_the_reference_off():
    from types import SimpleNamespace

    from veescaledsram import model_bench
    from veescaledsram.model import ModelError

    with pytest.raises(ModelError, match="set reference=0"):
        model_bench.model_read_delay(SimpleNamespace(vdd=0.9), reference=True)

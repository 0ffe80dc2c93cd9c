import numpy as np
import pytest

from veescaledsram.sequencer_model import SequencerModel
from pathlib import Path

from veescaledsram.sequencer_spice import (FAST_NS, SLOW_NS, SpiceFailure, WIDTHS, evaluate, kit_cells, program,
                                           read_waves, sample, supply_energy)

CELLS = Path(__file__).parent / "cases" / "sequencer_netlist_cells.spice"

VDD = 1.2


def ideal_waves(cycles, flip=None, logic_ua=100.0, clock_ua=10.0):
    """Outputs as the model gives them, switching 0.2 ns after each clock edge."""
    model = SequencerModel()
    edges = [(0.0, model.outputs(False))]
    for cycle in cycles:
        model.rising_edge(**cycle.pins)
        edges.append((cycle.rising + 0.2, model.outputs(True)))
        edges.append((cycle.falling + cycle.period + 0.2, model.outputs(False)))
    end = cycles[-1].falling + cycles[-1].period
    time = np.arange(0.0, end, 0.05)
    waves = {"time": time * 1e-9, "i(vseq)": np.full(time.size, -logic_ua * 1e-6),
             "i(vclock)": np.full(time.size, -clock_ua * 1e-6)}
    index = np.searchsorted([t for t, _ in edges], time, side="right") - 1
    for name, width in WIDTHS.items():
        for bit in range(width):
            node = f"v({name}{bit})" if width > 1 else f"v({name})"
            levels = np.array([(outputs[name] >> bit) & 1 for _, outputs in edges], dtype=float)
            waves[node] = levels[index] * VDD
    if flip:
        node, start, stop = flip
        inside = (time >= start) & (time < stop)
        waves[node][inside] = VDD - waves[node][inside]
    return waves


def test_program_runs_the_fast_mode_only_where_it_is_specified():
    sections = {cycle.section for cycle in program(1.2)}
    assert {"clear", "fast", "moving", "slow"} <= sections
    assert "fast" not in {cycle.section for cycle in program(0.9)}
    cycles = program(1.2)
    assert all(b.falling == pytest.approx(a.falling + a.period) for a, b in zip(cycles, cycles[1:]))
    assert {cycle.period for cycle in cycles if cycle.section == "slow"} == {SLOW_NS}
    assert {cycle.period for cycle in cycles if cycle.section == "fast"} == {FAST_NS}


def test_ideal_outputs_match_and_energy_has_its_known_value():
    cycles = program(VDD)
    result = evaluate(ideal_waves(cycles), cycles, VDD)
    assert result["mismatches"] == 0
    assert result["samples"] == 2 * len(cycles)
    assert result["accesses"] == 8
    # 100 uA for 16 fast cycles of 5 ns at 1.2 V, over 4 accesses
    assert result["fast_logic_energy_pj"] == pytest.approx(1.2 * 100e-6 * 80e-9 / 4 * 1e12, rel=1e-3)
    assert result["fast_logic_current_ua"] == pytest.approx(100, rel=1e-3)
    assert result["slow_clock_buffer_current_ua"] == pytest.approx(10, rel=1e-3)


def test_a_wrong_output_is_counted_where_it_is_wrong():
    cycles = program(VDD)
    fast = [cycle for cycle in cycles if cycle.section == "fast"]
    # lat inverted through the first fast access, a write, so all eight of its samples are wrong
    flip = ("v(lat)", fast[0].falling, fast[0].falling + 4 * FAST_NS)
    result = evaluate(ideal_waves(cycles, flip=flip), cycles, VDD)
    assert result["mismatches"] == 8
    assert all(line.startswith("lat") for line in result["first"])


def test_a_level_between_the_thresholds_reads_as_unknown():
    time = np.linspace(0, 10e-9, 101)
    waves = {"time": time}
    for name, width in WIDTHS.items():
        for bit in range(width):
            waves[f"v({name}{bit})" if width > 1 else f"v({name})"] = np.zeros(time.size)
    waves["v(a2)"] = np.full(time.size, VDD)
    waves["v(lat)"] = time / 10e-9 * VDD
    early, middle = sample(waves, 1.0, VDD), sample(waves, 5.0, VDD)
    assert early["a"] == 4 and early["lat"] == 0
    assert middle["lat"] is None
    assert sample(waves, 9.0, VDD)["lat"] == 1
    with pytest.raises(SpiceFailure):
        sample(waves, 11.0, VDD)


def test_energy_sign_and_window():
    time = np.linspace(0, 20e-9, 201)
    current = np.where(time < 10e-9, -1e-3, 0.0)
    waves = {"time": time, "i(vseq)": current}
    assert supply_energy(waves, "vseq", 0, 10, 1.2) == pytest.approx(12e-12, rel=1e-2)
    assert supply_energy(waves, "vseq", 10.5, 20, 1.2) == pytest.approx(0, abs=1e-15)
    with pytest.raises(SpiceFailure):
        supply_energy(waves, "vseq", 5, 5.02, 1.2)


def test_missing_or_garbled_wave_files_fail(tmp_path):
    with pytest.raises(SpiceFailure):
        read_waves(tmp_path / "absent.txt")
    short = tmp_path / "short.txt"
    short.write_text("time v(a0)\n0 0\n1e-9 1\n")
    with pytest.raises(SpiceFailure):
        read_waves(short)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("time v(a0) v(a1)\n" + "".join(f"{i}e-9 0\n" for i in range(20)))
    with pytest.raises(SpiceFailure):
        read_waves(ragged)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a0)\n" + "".join(f"{i}e-9 zero\n" for i in range(20)))
    with pytest.raises(SpiceFailure):
        read_waves(garbled)


def test_bench_cells_are_copied_whole_and_a_missing_one_fails(tmp_path):
    path = kit_cells(["sg13g2_nor2b_1", "sg13g2_dfrbpq_1"], tmp_path / "cells.sp", CELLS)
    lines = path.read_text().splitlines()
    assert lines[1] == ".subckt sg13g2_nor2b_1 Y A B_N VDD VSS"
    assert lines[3:6] == [".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B", "+ VDD VSS", ".ends"]
    assert sum(line.startswith(".ends") for line in lines) == 2
    with pytest.raises(SpiceFailure, match="has no sg13g2_buf_4"):
        kit_cells(["sg13g2_buf_4"], tmp_path / "other.sp", CELLS)

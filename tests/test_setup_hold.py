from pathlib import Path

import pytest

from veescaledsram.setup_hold import OUTPUTS, PINS, TimingError, check_ports, deck, groups

CASES = Path(__file__).parent / "cases"
SEQUENCER = Path(__file__).parents[1] / "build/sequencer/sequencer.sp"


def test_the_pin_lists_are_the_routed_sequencer_ports():
    check_ports(SEQUENCER)


def test_a_sequencer_without_the_mask_and_ret_is_refused():
    with pytest.raises(TimingError, match="differ"):
        check_ports(CASES / "setup_hold_ports_before_mask.sp")


def test_a_netlist_without_the_sequencer_is_refused(tmp_path):
    path = tmp_path / "other.sp"
    path.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(TimingError, match="no sequencer"):
        check_ports(path)


@pytest.mark.parametrize("mode", ["fast", "slow"])
def test_every_search_moves_an_input_and_probes_an_output(mode):
    names = []
    for group, steady in groups(mode):
        pins = [search.pin for search in group]
        assert len(set(pins)) == len(pins)
        for search in group:
            assert search.pin in PINS[1:]
            assert search.pin not in steady
            assert search.probe in OUTPUTS
            names.append(search.name)
    assert len(set(names)) == len(names)
    for edge in ("rise", "fall"):
        for kind in ("setup", "hold"):
            assert f"din_{edge}_{kind}" in names
            assert f"bm_{edge}_{kind}" in names
    assert {"masking_setup", "masking_hold"} <= set(names)


@pytest.mark.parametrize("mode", ["fast", "slow"])
def test_the_mask_searches_run_in_a_masked_write_and_the_masking_ones_in_an_unmasked_one(mode):
    for group, steady in groups(mode):
        names = {search.name for search in group}
        low = [pin for pin, level in steady.items() if pin.startswith("bm") and level == 0]
        if names & {"bm_rise_setup", "bm_fall_setup", "bm_rise_hold", "bm_fall_hold"}:
            assert steady.get("we") == 1 and len(low) == 1
        if names & {"masking_setup", "masking_hold"}:
            assert steady.get("we") == 1 and low == []


def test_the_deck_wires_every_port_and_holds_ret_low():
    group, steady = groups("fast")[-1]
    text = deck("header.spice", "cells.spice", [(search, 0.0) for search in group], steady, "fast")
    call = next(line for line in text.splitlines() if line.startswith("xseq "))
    assert call.split()[1:] == ["clk_buf", *PINS[1:], *OUTPUTS, "vdd", "0", "sequencer"]
    # each pin is driven through an inverter, so a source held at vdd holds its pin low
    assert "vret ret_n 0 pwl(0 {vdd})" in text
    for bit in range(16):
        source = next(line for line in text.splitlines() if line.startswith(f"vbm{bit} "))
        if f"bm{bit}" not in {search.pin for search in group}:
            assert source.endswith("{vdd*0})")


def test_the_two_parts_take_every_group_once():
    from veescaledsram.setup_hold import selected

    for mode in ("fast", "slow"):
        first, second = selected(mode, 1), selected(mode, 2)
        assert len(first) + len(second) == len(groups(mode))
        names = {search.name for group, _ in second for search in group}
        assert {"din_rise_setup", "bm_rise_setup", "bm_fall_hold", "masking_setup", "masking_hold"} <= names
        assert not names & {search.name for group, _ in first for search in group}
        assert selected(mode, 0) == groups(mode)
    with pytest.raises(TimingError, match="not one of"):
        selected("fast", 3)

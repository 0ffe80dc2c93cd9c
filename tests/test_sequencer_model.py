import pytest

from veescaledsram.sequencer_model import ALL_BITS, IDLE_OUTPUTS, SequencerModel


def trace(requests, cycles):
    """Outputs for each cycle after each rising edge, as (high half, low half)."""
    model = SequencerModel()
    halves = []
    for edge in range(cycles):
        model.rising_edge(**requests.get(edge, {"we": 0, "re": 0, "mode": 0, "addr": 0, "din": 0}))
        halves.append((model.outputs(True), model.outputs(False)))
    return model, halves


def column(halves, name):
    return [(high[name], low[name]) for high, low in halves]


def test_fast_write_timeline():
    model, halves = trace({0: {"we": 1, "re": 0, "mode": 0, "addr": 5, "din": 0xABCD}}, 6)
    assert column(halves, "wwl_en") == [(0, 0), (1, 1), (1, 1), (0, 0), (0, 0), (0, 0)]
    assert column(halves, "rwl_en") == [(0, 0)] * 6
    assert column(halves, "lat") == [(0, 0)] * 6
    assert column(halves, "pch_b") == [(0, 0), (1, 1), (1, 1), (1, 1), (1, 0), (0, 0)]
    assert column(halves, "a") == [(5, 5)] * 4 + [(0, 0)] * 2
    assert column(halves, "d") == [(0xABCD, 0xABCD)] * 4 + [(0, 0)] * 2
    assert column(halves, "en") == [(ALL_BITS, ALL_BITS)] * 6
    assert column(halves, "underdrive") == [(0, 0)] * 6
    assert model.started == 1 and model.writes == 1 and model.masked_writes == 0


def test_slow_read_timeline():
    model, halves = trace({0: {"we": 0, "re": 1, "mode": 1, "addr": 9, "din": 0x1234}}, 10)
    assert column(halves, "rwl_en") == [(0, 0)] * 2 + [(1, 1)] * 4 + [(0, 0)] * 4
    assert column(halves, "lat") == [(0, 0)] * 6 + [(1, 1)] * 2 + [(0, 0)] * 2
    assert column(halves, "pch_b") == [(0, 0)] * 2 + [(1, 1)] * 6 + [(1, 0), (0, 0)]
    assert column(halves, "d") == [(0, 0)] * 10
    assert column(halves, "a") == [(9, 9)] * 8 + [(0, 0)] * 2
    assert column(halves, "en") == [(ALL_BITS, ALL_BITS)] * 10
    assert column(halves, "underdrive") == [(0, 0)] * 10


def test_request_on_last_edge_starts_next_access_and_others_are_ignored():
    write = {"we": 1, "re": 0, "mode": 0, "addr": 1, "din": 7}
    read = {"we": 0, "re": 1, "mode": 0, "addr": 2, "din": 0}
    model, halves = trace({0: write, 2: read, 4: read}, 9)
    assert model.started == 2
    assert column(halves, "a")[3:5] == [(1, 1), (2, 2)]
    assert column(halves, "rwl_en") == [(0, 0)] * 5 + [(1, 1)] * 2 + [(0, 0)] * 2
    # precharge of the back-to-back read is on only for the low half of its first cycle
    assert column(halves, "pch_b")[4] == (1, 0)


def test_write_wins_when_both_requested():
    both = {"we": 1, "re": 1, "mode": 0, "addr": 3, "din": 0x00FF}
    _, halves = trace({0: both}, 4)
    assert column(halves, "wwl_en")[1] == (1, 1)
    assert column(halves, "rwl_en")[1] == (0, 0)
    assert column(halves, "d")[0] == (0x00FF, 0x00FF)


def test_mode_is_taken_at_the_start_edge_only():
    slow = {"we": 1, "re": 0, "mode": 1, "addr": 0, "din": 0}
    fast_pin = {"we": 0, "re": 0, "mode": 0, "addr": 0, "din": 0}
    model, halves = trace({0: slow, **{edge: fast_pin for edge in range(1, 9)}}, 9)
    assert column(halves, "wwl_en") == [(0, 0)] * 2 + [(1, 1)] * 4 + [(0, 0)] * 3


def test_masked_write_holds_the_mask_and_underdrive_for_the_whole_access():
    masked = {"we": 1, "re": 0, "mode": 1, "addr": 4, "din": 0x0FF0, "bm": 0x00FF}
    moving = {"we": 0, "re": 0, "mode": 0, "addr": 7, "din": 0xFFFF, "bm": 0xF0F0}
    model, halves = trace({0: masked, **{edge: moving for edge in range(1, 10)}}, 10)
    assert column(halves, "en") == [(0x00FF, 0x00FF)] * 8 + [(ALL_BITS, ALL_BITS)] * 2
    assert column(halves, "underdrive") == [(1, 1)] * 8 + [(0, 0)] * 2
    assert column(halves, "wwl_en") == [(0, 0)] * 2 + [(1, 1)] * 4 + [(0, 0)] * 4
    assert column(halves, "d") == [(0x0FF0, 0x0FF0)] * 8 + [(0, 0)] * 2
    assert model.masked_writes == 1


def test_all_zeros_is_masked_all_ones_is_not_and_reads_ignore_bm():
    requests = {0: {"we": 1, "re": 0, "mode": 0, "addr": 1, "din": 0xFFFF, "bm": 0},
                4: {"we": 1, "re": 0, "mode": 0, "addr": 1, "din": 0x1234, "bm": ALL_BITS},
                8: {"we": 0, "re": 1, "mode": 0, "addr": 1, "din": 0, "bm": 0},
                12: {"we": 1, "re": 1, "mode": 0, "addr": 2, "din": 0, "bm": 0x8000}}
    model, halves = trace(requests, 17)
    assert column(halves, "en") == ([(0, 0)] * 4 + [(ALL_BITS, ALL_BITS)] * 8 + [(0x8000, 0x8000)] * 4
                                    + [(ALL_BITS, ALL_BITS)])
    assert column(halves, "underdrive") == [(1, 1)] * 4 + [(0, 0)] * 8 + [(1, 1)] * 4 + [(0, 0)]
    assert (model.started, model.writes, model.masked_writes) == (4, 3, 2)


def test_bm_counts_on_the_start_edge_only():
    write = {"we": 1, "re": 0, "mode": 0, "addr": 0, "din": 0, "bm": ALL_BITS}
    masking = {"we": 0, "re": 0, "mode": 0, "addr": 0, "din": 0, "bm": 0}
    _, halves = trace({0: write, 1: masking, 2: masking, 3: masking}, 5)
    assert column(halves, "en") == [(ALL_BITS, ALL_BITS)] * 5
    assert column(halves, "underdrive") == [(0, 0)] * 5


def test_idle_outputs_and_range_checks():
    model = SequencerModel()
    assert model.outputs(True) == IDLE_OUTPUTS and model.outputs(False) == IDLE_OUTPUTS
    assert IDLE_OUTPUTS["en"] == ALL_BITS and IDLE_OUTPUTS["underdrive"] == 0
    with pytest.raises(ValueError):
        model.rising_edge(we=1, re=0, mode=0, addr=16, din=0)
    with pytest.raises(ValueError):
        model.rising_edge(we=1, re=0, mode=2, addr=0, din=0)
    with pytest.raises(ValueError):
        model.rising_edge(we=1, re=0, mode=0, addr=0, din=0x10000)
    with pytest.raises(ValueError):
        model.rising_edge(we=1, re=0, mode=0, addr=0, din=0, bm=0x10000)
    with pytest.raises(ValueError):
        model.rising_edge(we=1, re=0, mode=0, addr=0, din=0, bm=-1)


def test_requests_with_ret_high_start_nothing():
    held = {"we": 1, "re": 1, "mode": 0, "addr": 3, "din": 0x00FF, "ret": 1}
    model, halves = trace({edge: held for edge in range(6)}, 8)
    assert model.started == 0
    assert all(high == IDLE_OUTPUTS and low == IDLE_OUTPUTS for high, low in halves)

    model, halves = trace({0: held, 1: {**held, "ret": 0}}, 6)
    assert model.started == 1 and model.writes == 1
    assert column(halves, "a") == [(0, 0)] + [(3, 3)] * 4 + [(0, 0)]

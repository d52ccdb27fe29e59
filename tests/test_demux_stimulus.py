from pathlib import Path

import numpy as np
import pytest

from lucor import demux_stimulus as stimulus
from lucor.prbs import prbs7

DECK = Path(__file__).resolve().parent.parent / "benches" / "demux_timing.sp"


def test_stream_is_the_seed_then_prbs7():
    serial = stimulus.stream(40)
    assert serial[:7].tolist() == [1] * 7
    assert serial[7:].tolist() == prbs7(33)


def test_slicers_carry_alternate_bits_and_edges_follow_agreeing_neighbours():
    serial, between, bits, delays = stimulus.slicer_bits()
    assert bits["d0"].tolist() == serial[0:2 * stimulus.CYCLES:2].tolist()
    assert bits["d1"].tolist() == serial[1:2 * stimulus.CYCLES:2].tolist()
    agree = serial[:-1] == serial[1:]
    assert np.all(between[agree] == serial[:-1][agree])
    assert bits["e0"].tolist() == between[0::2][:stimulus.CYCLES].tolist()
    assert bits["e1"].tolist() == between[1::2][:stimulus.CYCLES].tolist()
    # some undecided edge bits must go each way, or the edge check would see no choice
    assert set(between[~agree].tolist()) == {0, 1}


def test_launch_delays_are_the_slicer_extremes_and_edges_move_by_the_skew():
    _, _, _, delays = stimulus.slicer_bits()
    for name in ("d0", "d1"):
        assert set(np.round(delays[name] * 1e12).tolist()) == {200, 600}
    for name in ("e0", "e1"):
        assert set(np.round(delays[name] * 1e12).tolist()) == {96, 304, 496, 704}


def test_expected_words_start_at_the_fourteenth_stream_bit():
    serial, between, _, _ = stimulus.slicer_bits()
    data, edge = stimulus.expected_words(serial, between)
    assert data.tolist()[:8] == [0, 0, 0, 0, 0, 1, 1, 0]
    assert data.size == edge.size == 64
    assert data.tolist() == serial[14:78].tolist()


def test_a_source_changes_only_where_its_bit_does():
    card = stimulus.source("d1", [1, 1, 0, 0, 1], np.full(5, 0.2e-9))
    # d1 leaves half a period after ckd: bit 2 at 1.25 + 2.5 + 0.625 + 0.2 = 4.575 ns
    assert card.startswith("Vd1w d1_w 0 PWL(")
    assert "4.5550n {vdd*fon} 4.5950n 0" in card
    assert "7.0550n 0 7.0950n {vdd*fon}" in card
    assert card.count("n ") == 4


def test_committed_deck_holds_the_generated_stimulus():
    assert stimulus.main([str(DECK), "--check"]) == 0


def test_deck_without_the_sources_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad deck\ncompose expd values 0\ncompose expe values 0\n.end\n")
    assert stimulus.main([str(deck)]) == 1
    assert stimulus.main([str(tmp_path / "absent.sp")]) == 1
    with pytest.raises(ValueError):
        stimulus.written(DECK.read_text().replace("compose expe", "compose nothing"))

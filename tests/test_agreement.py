"""The agreement bench's walk, its interactive deck and its pipe-mode simulator."""

import shutil
from pathlib import Path

import pytest

from adc_measure.staircase import LSB, Schedule
from adc_model import agreement, blocks

CASES = Path(__file__).parent / "cases"


def walk_to(transition_lsb, model_v=0.4):
    """Walk a transition that the transistors put transition_lsb from the model's level."""
    walk = agreement.Walk(32, model_v)
    while not walk.done:
        offset = walk.next_offset()
        code = 32 if offset >= transition_lsb else 31
        walk.record(offset, code)
    return walk


@pytest.mark.parametrize("transition_lsb, offsets, error", [
    (0.06, [0.0, 0.05, 0.10], 0.075),
    (-0.03, [0.0, -0.05], -0.025),
    (0.01, [0.0, 0.05], 0.025),
    (-0.12, [0.0, -0.05, -0.10, -0.15], -0.125),
])
def test_walk_steps_towards_the_transition(transition_lsb, offsets, error):
    walk = walk_to(transition_lsb)
    assert walk.offsets == pytest.approx(offsets)
    assert walk.resolved
    assert walk.error_lsb == pytest.approx(error)
    assert walk.level_v(walk.offsets[-1]) == pytest.approx(0.4 + offsets[-1] * LSB)


def test_walk_gives_up_far_from_the_model():
    walk = walk_to(0.4)
    assert walk.done and not walk.resolved
    assert walk.error_lsb is None
    assert len(walk.offsets) == agreement.LARGEST_STEP + 1


def test_interactive_deck_has_a_dc_column_and_no_batch_control():
    text = agreement.interactive_deck(Schedule(5.0, tuple(range(20))), 0.41)
    assert "Vcolumn column 0 dc 0.410000" in text
    assert ".control" not in text and ".meas" not in text and "pwl(\n+" not in text
    assert "Rcolumn column vin 2k" in text


def test_interactive_deck_fails_on_a_deck_of_another_shape(monkeypatch):
    monkeypatch.setattr(agreement, "deck", lambda schedule, title: "title\nVcolumn column 0 sin(0.4 0.3 1meg)\n.end\n")
    with pytest.raises(blocks.BlockRunError, match="DC column source"):
        agreement.interactive_deck(Schedule(5.0, (0,)), 0.4)


def test_pipe_simulator_stops_alters_and_reads(tmp_path):
    deck = tmp_path / "pipe_rc.sp"
    shutil.copy(CASES / "pipe_rc.sp", deck)
    simulator = agreement.PipeSimulator(deck, tmp_path / "pipe.log")
    try:
        simulator.advance(20.0, first=True)
        assert simulator.values([("early", "b", 19.0)])["early"] == pytest.approx(0.2, abs=1e-6)
        simulator.command("alter Vin dc = 0.5")
        simulator.advance(50.0, first=False)
        assert simulator.values([("late", "b", 45.0)])["late"] == pytest.approx(0.5, abs=1e-4)
        with pytest.raises(blocks.BlockRunError, match="b"):
            simulator.values([("ahead", "b", 80.0)])
        with pytest.raises(blocks.BlockRunError, match="did not reach"):
            simulator.advance(150.0, first=False)
    finally:
        simulator.close()

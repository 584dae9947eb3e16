"""The agreement bench: its calibration and validation sets, frozen predictions, walk, figures and pipe-mode simulator."""

import json
import re
import shutil
from pathlib import Path

import pytest

from adc_measure.staircase import LSB, Schedule
from adc_model import agreement, blocks

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "model_ideal.json"


def ideal_parameters(coarse_mv=0.0):
    data = json.loads(IDEAL.read_text())
    data["comparator"]["coarse_offset_mean_mv"] = coarse_mv
    return data


def walk_to(transition_lsb, model_v=0.4):
    """Walk a transition that the transistors put transition_lsb from the model's level."""
    walk = agreement.Walk(32, model_v)
    while not walk.done:
        offset = walk.step()
        code = 32 if offset >= transition_lsb else 31
        walk.record(offset, code, len(walk.offsets))
    return walk


# calibration and validation sets

def test_calibration_codes_are_those_of_the_block_runs():
    assert agreement.calibration_codes() == [0, 7, 17, 22, 24, 27, 28, 31, 32, 41, 46, 56, 63]


@pytest.mark.parametrize("transition", [1, 8, 18, 23, 24, 25, 28, 31, 32, 33, 42, 47, 56, 57, 63])
def test_transitions_next_to_a_calibration_code_fail_the_rule(transition):
    assert not agreement.passes(transition)


def test_validation_is_disjoint_from_calibration():
    codes = set(agreement.calibration_codes())
    assert len(agreement.VALIDATION) >= 24
    for n in agreement.VALIDATION:
        assert n - 1 not in codes and n not in codes
        level = agreement.ideal_transition_v(n)
        assert all(not low - 1e-9 <= level <= high + 1e-9 for low, high in agreement.calibration_ranges())
    agreement.check_validation()


def test_validation_keeps_only_the_old_edges_that_pass():
    old = {1, 8, 16, 24, 32, 40, 48, 56, 63}
    assert old & set(agreement.VALIDATION) == {16, 40, 48}


def test_a_transition_on_the_calibration_set_is_refused():
    with pytest.raises(blocks.BlockRunError, match="T31"):
        agreement.check_validation((12, 31))


def test_interior_positions_cover_both_halves():
    for half in (range(1, 32), range(33, 64)):
        positions = {n % 8 for n in agreement.VALIDATION if n in half and n % 8}
        assert positions == set(range(1, 8))


def test_decks_put_held_only_on_the_calibration_set():
    agreement.check_decks()
    levels = agreement.deck_levels()
    assert 0.4 in levels["held_settling"] and 0.7 in levels["held_settling"]
    assert levels["fine_residue"][0] == pytest.approx(agreement.code_centre_v(27), abs=1e-6)
    assert levels["track_hold_static"][-1] == pytest.approx(agreement.code_centre_v(63))


def test_a_deck_level_off_the_calibration_set_fails():
    def read(name):
        text = blocks.bench_text(name)
        if name == "held_settling":
            text = text.replace("261n 0.5359375)", "261n 0.5359375 300n 0.5359375 301n 0.2171875)")
        return text

    with pytest.raises(blocks.BlockRunError, match="held_settling at 0.217188"):
        agreement.check_decks(read)


def test_an_unreadable_deck_source_fails():
    def read(name):
        text = blocks.bench_text(name)
        return text.replace("Vheld held_source 0 pwl(", "Vheld held_source 0 sin(") if name == "fine_residue" else text

    with pytest.raises(blocks.BlockRunError, match="fine_residue"):
        agreement.check_decks(read)


def test_source_levels_read_continuation_lines():
    text = "Vcolumn column 0 pwl(0 0.1 20n 0.1\n+ 21n 0.7 60n 0.7)\nR1 a b 1k\n"
    assert agreement.source_levels(text, agreement.LEVEL_SOURCES["held_settling"]) == [0.1, 0.1, 0.7, 0.7]


# positions on the nominal die

@pytest.mark.parametrize("coarse_mv, edge_fine, missing", [(-1.0, 0, 8), (1.0, 8, 0)])
def test_edges_follow_the_coarse_bank(coarse_mv, edge_fine, missing):
    predictions = agreement.predict(ideal_parameters(coarse_mv))
    edges = [item for item in predictions if item.transition % 8 == 0]
    assert [item.transition for item in edges] == [16, 40, 48]
    assert all(item.fine == edge_fine for item in edges)
    # fine 8 of segment k-1 and fine 0 of segment k sit on the same tap
    assert [item.segment for item in edges] == [n // 8 - (edge_fine == 8) for n in (16, 40, 48)]

    found = agreement.coverage(predictions)
    for half in found.values():
        assert set(half) == set(range(9)) - {missing}
    gaps = agreement.missing_positions(predictions)
    assert [(half, fine) for half, fine, _ in gaps] == [("below mid-scale", missing), ("above mid-scale", missing)]
    assert "T16" in gaps[0][2] and "T40" in gaps[1][2] and "T48" in gaps[1][2]


def test_interior_transitions_name_their_fine():
    predictions = {item.transition: item for item in agreement.predict(ideal_parameters(-1.0))}
    assert (predictions[9].segment, predictions[9].fine) == (1, 1)
    assert (predictions[55].segment, predictions[55].fine) == (6, 7)
    assert predictions[12].model_v == pytest.approx(0.1 + 12 * LSB, abs=1e-7)


def test_an_edge_on_the_coarse_flip_is_the_coarse_comparators():
    # the ideal die's coarse and fine flips coincide, so the coarse bank decides every edge
    predictions = agreement.predict(ideal_parameters(0.0))
    edges = [item for item in predictions if item.transition % 8 == 0]
    assert all(item.fine is None for item in edges)
    assert edges[0].decided_by == "coarse 2"
    assert {fine for _, fine, _ in agreement.missing_positions(predictions)} == {0, 8}


# frozen predictions

def test_predictions_read_back_as_written(tmp_path):
    predictions = agreement.predict(ideal_parameters(-1.0))
    path = tmp_path / agreement.PREDICTIONS
    agreement.write_predictions(predictions, "ideal", path)
    assert agreement.read_predictions(path) == predictions


def test_garbled_predictions_fail(tmp_path):
    path = tmp_path / agreement.PREDICTIONS
    agreement.write_predictions(agreement.predict(ideal_parameters(-1.0)), "ideal", path)
    data = json.loads(path.read_text())

    data["transitions"][3]["model_v"] = "low"
    path.write_text(json.dumps(data))
    with pytest.raises(blocks.BlockRunError, match="cannot be read"):
        agreement.read_predictions(path)

    data["transitions"] = data["transitions"][1:]
    path.write_text(json.dumps(data))
    with pytest.raises(blocks.BlockRunError):
        agreement.read_predictions(path)

    path.write_text("{")
    with pytest.raises(blocks.BlockRunError, match="cannot be read"):
        agreement.read_predictions(path)
    with pytest.raises(blocks.BlockRunError, match="cannot be read"):
        agreement.read_predictions(tmp_path / "none.json")


# walk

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
    walk = walk_to(0.5)
    assert walk.done and not walk.resolved
    assert walk.error_lsb is None
    assert len(walk.offsets) == agreement.LARGEST_STEP + 1


@pytest.mark.parametrize("code", [30, 33, 0, 63])
def test_a_read_other_than_either_side_fails(code):
    walk = agreement.Walk(32, 0.4)
    walk.record(0.0, 31, 6)
    with pytest.raises(agreement.StrayCode, match=rf"conversion 7: input 0\.400469 V read code {code} while walking T32"):
        walk.record(0.05, code, 7)


class FakeConverter:
    """Transitions of the ideal quantiser moved by given amounts, each code read one conversion after its input."""

    def __init__(self, first_v, shifts_lsb, timing):
        self.inputs = [first_v]
        self.shifts = shifts_lsb
        self.timing = timing
        self.alters = 0

    def advance(self, time_ns):
        conversion = round((time_ns - self.timing.first_column_ns - agreement.INPUT_AT_NS) / self.timing.conversion_ns) + 1
        while len(self.inputs) <= conversion:
            self.inputs.append(self.inputs[-1])

    def command(self, text):
        match = re.fullmatch(r"alter Vcolumn dc = (\S+)", text)
        assert match
        self.inputs[-1] = float(match.group(1))
        self.alters += 1

    def code(self, volts):
        return sum(volts >= agreement.ideal_transition_v(n) + self.shifts.get(n, 0.0) * LSB for n in range(1, 64))

    def read(self, simulator, timing, conversion):
        assert timing.read_ns(conversion) < timing.input_ns(len(self.inputs) - 1)
        return self.code(self.inputs[conversion])


def fake_walks(shifts_lsb, model_lsb):
    walks = [agreement.Walk(n, agreement.ideal_transition_v(n) + model_lsb.get(n, 0.0) * LSB) for n in (12, 13, 40, 41)]
    timing = agreement.Timing(805.0)
    converter = FakeConverter(walks[0].level_v(0.0), shifts_lsb, timing)
    return walks, timing, converter


def test_lanes_walk_each_transition_to_its_own_level():
    shifts = {12: 0.07, 13: -0.12, 40: 0.01, 41: 0.32}
    model = {41: 0.1}
    walks, timing, converter = fake_walks(shifts, model)
    conversions = agreement.run_walks(converter, timing, walks, converter.read)
    assert [walk.error_lsb for walk in walks] == pytest.approx([0.075, -0.125, 0.025, 0.225])
    assert sum(len(walk.offsets) for walk in walks) == 3 + 4 + 2 + 6
    # after T40 ends both lanes step T41, inputs at conversions 9 and 11 to 16; the flip at 0.25 LSB is read at 17
    assert conversions == 17
    assert walks[3].issued == pytest.approx([0.0, 0.05, 0.10, 0.15, 0.20, 0.25, 0.30])


def test_a_step_past_the_flip_costs_no_conversion_at_the_end():
    # T41 flips at 0.15 LSB, while its step to 0.20 LSB is already in and never read
    walks, timing, converter = fake_walks({12: 0.01, 13: 0.01, 40: 0.01, 41: 0.12}, {})
    assert agreement.run_walks(converter, timing, walks, converter.read) == 11
    assert walks[3].issued == pytest.approx([0.0, 0.05, 0.10, 0.15, 0.20])
    assert walks[3].offsets == pytest.approx([0.0, 0.05, 0.10, 0.15])
    assert walks[3].error_lsb == pytest.approx(0.125)


def test_reads_after_the_flip_are_checked_and_dropped():
    walk = agreement.Walk(32, 0.4)
    for conversion, (offset, code) in enumerate([(0.0, 31), (0.05, 32), (0.10, 32)]):
        walk.record(offset, code, conversion)
    assert walk.offsets == pytest.approx([0.0, 0.05]) and walk.error_lsb == pytest.approx(0.025)
    with pytest.raises(agreement.StrayCode, match="read code 34"):
        walk.record(0.15, 34, 3)


def test_a_stray_code_on_the_converter_fails_the_walk():
    # T13 has fallen below the model's T12, so the first input of T12 reads 13
    walks, timing, converter = fake_walks({13: -1.2}, {})
    with pytest.raises(agreement.StrayCode, match=r"conversion 0: input 0\.212500 V read code 13 while walking T12"):
        agreement.run_walks(converter, timing, walks, converter.read)


# the bench from its block runs to its figures, on the ideal model and a converter of known transitions

class FakeSpace:
    def __init__(self, directory):
        self.directory = directory
        self.corner = "ideal"
        self.currents_ma = {}


def run_bench(monkeypatch, tmp_path, shifts_lsb):
    def fake_walk_transitions(space, predictions):
        walks = [agreement.Walk(item.transition, item.model_v) for item in predictions]
        timing = agreement.Timing(805.0)
        converter = FakeConverter(walks[0].level_v(0.0), shifts_lsb, timing)
        return walks, agreement.run_walks(converter, timing, walks, converter.read), 100.0, 200.0

    monkeypatch.setattr(agreement.blocks, "Workspace", lambda: FakeSpace(tmp_path))
    monkeypatch.setattr(agreement.blocks, "nominal", lambda space, with_tracking: (ideal_parameters(-1.0), {}))
    monkeypatch.setattr(agreement, "walk_transitions", fake_walk_transitions)
    return agreement.main([])


def test_bench_prints_both_figures_from_frozen_predictions(monkeypatch, tmp_path, capsys):
    assert run_bench(monkeypatch, tmp_path, {30: 0.16}) == 0
    out = capsys.readouterr().out
    assert (tmp_path / agreement.PARAMETERS).is_file()
    assert len(json.loads((tmp_path / agreement.PREDICTIONS).read_text())["transitions"]) == len(agreement.VALIDATION)
    assert "fine 8 is not reached below mid-scale: at T16" in out
    assert re.search(r"transition T30, fine 6 of segment 3, below mid-scale: transistors \+0\.175 LSB from the model, "
                     r"\+1\.641 mV from the ideal 381\.250 mV", out)
    assert "worst transition against the ideal quantiser: T30\ntransistors above the ideal level by 1.641 mV\n" in out
    assert "transition_error_mv = 1.6406\n" in out
    assert out.endswith("worst transition: T30\nerror_lsb = 0.1750\n")


def test_bench_fails_on_a_stray_code(monkeypatch, tmp_path, capsys):
    assert run_bench(monkeypatch, tmp_path, {13: -1.2}) == 1
    captured = capsys.readouterr()
    assert "read code 13 while walking T12" in captured.err
    assert "transition_error_mv" not in captured.out


# figures

@pytest.mark.parametrize("model_mv, error_lsb, expected_mv", [
    (0.5, 0.075, 0.5 + 0.703125),
    (-0.5, -0.125, -0.5 - 1.171875),
    (0.4, -0.075, 0.4 - 0.703125),
])
def test_transition_error_against_the_ideal_quantiser(model_mv, error_lsb, expected_mv):
    level = 0.1 + 12 * 9.375e-3 + model_mv * 1e-3
    assert agreement.transition_error_mv(12, level, error_lsb) == pytest.approx(expected_mv, abs=1e-9)


def resolved_walk(transition, model_mv, error_lsb):
    walk = agreement.Walk(transition, agreement.ideal_transition_v(transition) + model_mv * 1e-3)
    walk.offsets, walk.above = [error_lsb - 0.025, error_lsb + 0.025], [False, True]
    return walk


@pytest.mark.parametrize("first, second, expected", [
    ((12, 1.0, 0.025), (50, -1.2, -0.075), (50, -1.2 - 0.703125)),
    ((50, 1.5, 0.025), (12, -1.0, -0.075), (50, 1.5 + 0.234375)),
])
def test_worst_against_the_ideal_in_both_orders(first, second, expected):
    for order in ((first, second), (second, first)):
        transition, error_mv = agreement.worst_against_ideal([resolved_walk(*item) for item in order])
        assert transition == expected[0]
        assert error_mv == pytest.approx(expected[1])


# deck and simulator

def test_interactive_deck_has_a_dc_column_and_no_batch_control():
    text = agreement.interactive_deck(Schedule(5.0, tuple(range(20))), 0.41)
    assert "Vcolumn column 0 dc 0.410000" in text
    assert ".control" not in text and ".meas" not in text and "pwl(\n+" not in text
    assert "Rcolumn column vin 2k" in text


def test_interactive_deck_fails_on_a_deck_of_another_shape(monkeypatch):
    monkeypatch.setattr(agreement, "deck", lambda schedule, title: "title\nVcolumn column 0 sin(0.4 0.3 1meg)\n.end\n")
    with pytest.raises(blocks.BlockRunError, match="DC column source"):
        agreement.interactive_deck(Schedule(5.0, (0,)), 0.4)


class ReadySimulator:
    def __init__(self, ready_ns):
        self.ready_ns = ready_ns
        self.stops = []

    def advance(self, time_ns):
        self.stops.append(time_ns)

    def values(self, names_at):
        return {name: (1.8 if node == "vdda" or time_ns > self.ready_ns else 0.0) for name, node, time_ns in names_at}


@pytest.mark.parametrize("ready_ns, first_ns", [(805.0, 805.0), (845.0, 845.0), (885.0, 885.0)])
def test_column_starts_after_ready(ready_ns, first_ns):
    assert agreement.start_column(ReadySimulator(ready_ns)).first_column_ns == first_ns


def test_ready_never_rising_fails():
    with pytest.raises(blocks.BlockRunError, match="ready is still low"):
        agreement.start_column(ReadySimulator(1e6))


def test_pipe_simulator_stops_alters_and_reads(tmp_path):
    deck = tmp_path / "pipe_rc.sp"
    shutil.copy(CASES / "pipe_rc.sp", deck)
    simulator = agreement.PipeSimulator(deck, tmp_path / "pipe.log")
    try:
        simulator.advance(20.0)
        assert simulator.values([("early", "b", 19.0)])["early"] == pytest.approx(0.2, abs=1e-6)
        simulator.command("alter Vin dc = 0.5")
        simulator.advance(50.0)
        assert simulator.values([("late", "b", 45.0)])["late"] == pytest.approx(0.5, abs=1e-4)
        with pytest.raises(blocks.BlockRunError, match="b"):
            simulator.values([("ahead", "b", 80.0)])
        with pytest.raises(blocks.BlockRunError, match="did not reach"):
            simulator.advance(150.0)
        assert 0.0 <= simulator.cpu_s() < 60.0
    finally:
        simulator.close()


def test_pipe_simulator_fails_on_a_library_that_cannot_load(tmp_path):
    deck = tmp_path / "pipe_missing_library.sp"
    shutil.copy(CASES / "pipe_missing_library.sp", deck)
    simulator = agreement.PipeSimulator(deck, tmp_path / "pipe.log")
    try:
        with pytest.raises(blocks.BlockRunError, match="no_such_library"):
            simulator.advance(20.0)
    finally:
        simulator.close()

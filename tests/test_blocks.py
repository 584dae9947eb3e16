"""Block runs of the model: parsing, decks, headers and the fits, on inputs with a known answer."""

import numpy as np
import pytest

from adc_model import blocks

LSB = 0.6 / 64
TAPS = list(0.1 + np.arange(65) * LSB)


def test_figures_of_reads_meas_print_and_echo():
    text = "offset_mv = 0.968714\nsupply_ma           =  1.372400e+00\nv(t1) = 1.093750e-01\nnote: 3 = x\nstored = \n"
    assert blocks.figures_of(text) == {"offset_mv": 0.968714, "supply_ma": 1.3724, "v(t1)": 0.109375}


def test_need_fails_on_a_missing_or_nan_value():
    assert blocks.need({"a": 1.0, "b": 2.0}, ["b", "a"], "run") == [2.0, 1.0]
    with pytest.raises(blocks.BlockRunError, match="c"):
        blocks.need({"a": 1.0}, ["a", "c"], "run")
    with pytest.raises(blocks.BlockRunError, match="a"):
        blocks.need({"a": float("nan")}, ["a"], "run")


@pytest.fixture
def space(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.include models.spice\n.option seed=1 \n.temp -10\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ladder vrefl t1 vss\n.ends\n.subckt comparator line held\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_TEMP", "-10")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    return blocks.Workspace(tmp_path)


def test_sample_header_switches_mismatch_on_with_its_own_seed(space):
    text = space.sample_header(1003).read_text()
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=1003" in text and "seed=1 " not in text
    assert ".param MC_PR_SWITCH=0" in text


def test_sample_header_fails_without_a_switch(space):
    space.header.write_text("* ss\n.option seed=1\n")
    with pytest.raises(blocks.BlockRunError, match="MC_MM_SWITCH"):
        space.sample_header(5)


def test_deck_drops_listed_cells_and_writes_out_the_levels_above(space):
    text = "Title\n.include ../netlist/ladder.spice\n.include netlist/subranging_adc.spice\nR1 a 0 1k\n.end\n"
    deck = space.deck("probe", text, seed=7).read_text().splitlines()
    assert deck[0] == "Title"
    assert deck[1] == f".include {space.directory / 'header_sample_7.spice'}"
    assert deck[2] == f".include {space.netlist}"
    assert not any("ladder.spice" in line for line in deck)
    level = space.directory / "subranging_adc.spice"
    assert f".include {level}" in deck
    assert "$ROOT" not in level.read_text() and str(blocks.ROOT) in level.read_text()


def test_standard_cells_come_from_the_kit_library(tmp_path, monkeypatch):
    library = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    library.parent.mkdir(parents=True)
    library.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nfet\n.ends\n"
                       ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\nX1 X A VGND VNB nfet\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = blocks.standard_cells(["sky130_fd_sc_hd__buf_1"])
    assert ".subckt sky130_fd_sc_hd__buf_1" in text and "X1 X A" in text and "inv_1" not in text
    with pytest.raises(blocks.BlockRunError, match="nand9"):
        blocks.standard_cells(["sky130_fd_sc_hd__nand9_1"])


def test_residue_terms_recover_known_coefficients():
    codes = [24, 28, 31, 0, 7, 56, 63]
    constant, own, common = -0.02, 0.003, -0.0008
    values = []
    for code in codes:
        segment = min(code // 8, 7)
        held = 0.1 + (code + 0.5) * LSB
        lines = TAPS[8 * segment: 8 * segment + 9]
        values.append([constant + 1e3 * (own * (held - tap) + common * (held - np.mean(lines))) for tap in lines])
    terms, left = blocks.residue_terms(codes, TAPS, values)
    assert terms["constant_mv"] == pytest.approx(constant, abs=1e-9)
    assert terms["self"] == pytest.approx(own, abs=1e-9)
    assert terms["common"] == pytest.approx(common, abs=1e-9)
    assert left < 1e-9
    with pytest.raises(blocks.BlockRunError, match="8 residues"):
        blocks.residue_terms([24], TAPS, [[0.0] * 8])


@pytest.mark.parametrize("swap", [False, True])
def test_coarse_terms_from_both_steps(swap):
    # held still 1 mV low at 0.7 V and 0.5 mV high at 0.1 V: 2.5 per mille of the step from 0.4 V, less 0.25 mV
    up, down = (0.699, 0.7), (0.1005, 0.1)
    if swap:
        up, down = down, up
    settling, lag_mv = blocks.coarse_terms(*up, *down)
    assert settling == pytest.approx(0.0025, abs=1e-12)
    assert lag_mv == pytest.approx(-0.25, abs=1e-9)


def test_coarse_terms_need_two_levels():
    with pytest.raises(blocks.BlockRunError, match="same level"):
        blocks.coarse_terms(0.699, 0.7, 0.6995, 0.7)


def test_tracking_terms_recover_a_known_error():
    samples = np.arange(40)
    angle = 2 * np.pi * 61 / 128 * samples + 0.3
    sampled = 0.4 + 0.295 * np.sin(angle)
    slope = 0.295 * 2 * np.pi * 11.914e6 * np.cos(angle) * 1e-9
    hold_error = {"input_v": [0.1, 0.4, 0.7], "error_mv": [0.2, 0.1, -0.3]}
    static_v = 1e-3 * np.interp(sampled, hold_error["input_v"], hold_error["error_mv"])
    previous = np.r_[sampled[0], sampled[:-1]]
    extra_mv = 0.05 + 300.0 * slope - 40.0 * (sampled - blocks.MIDDLE_V) * slope + 0.002 * 1e3 * (previous - sampled)
    held = sampled + static_v + 1e-3 * extra_mv
    terms, notes = blocks.tracking_terms(sampled, slope, held, hold_error)
    assert terms["slope_mv_per_v_per_ns"] == pytest.approx(300.0, rel=1e-6)
    assert terms["value_slope_mv_per_v2_per_ns"] == pytest.approx(-40.0, rel=1e-6)
    assert terms["previous"] == pytest.approx(0.002, rel=1e-6)
    assert notes["tracking_constant_mv"] == pytest.approx(0.05, rel=1e-6)


FLAT_HOLD = {"input_v": [0.1, 0.7], "error_mv": [0.0, 0.0]}


@pytest.mark.parametrize("order", [1, -1])
def test_kick_terms_by_direction(order):
    # code 17 (2.5 LSB below T20) ends 0.1 mV high, code 22 (2.5 LSB above it) 0.8 mV low: 0.1 / 23.4375
    # pushed up and 0.8 / 23.4375 pulled down; at 0.1 V and 0.7 V held is 37.5 mV from the mean tap
    steps = [(0.1, 0, 0.1001), (0.7, 7, 0.69865),
             (0.1 + 17.5 * LSB, 2, 0.1 + 17.5 * LSB + 1e-4), (0.1 + 22.5 * LSB, 2, 0.1 + 22.5 * LSB - 8e-4)][::order]
    terms = blocks.kick_terms(TAPS, FLAT_HOLD, steps)
    assert terms["pushed_up_level_v"] == pytest.approx([0.1 + 4 * LSB, 0.1 + 20 * LSB])
    assert terms["pushed_up_share"] == pytest.approx([0.1 / 37.5, 0.1 / 23.4375])
    assert terms["pulled_down_level_v"] == pytest.approx([0.1 + 20 * LSB, 0.1 + 60 * LSB])
    assert terms["pulled_down_share"] == pytest.approx([0.8 / 23.4375, 1.35 / 37.5])


@pytest.mark.parametrize("sign", [1, -1])
def test_kick_terms_against_the_kick_free_level(sign):
    # A static error of 0.3 mV at code 41 is no kick: held there reads zero share, and a sign of the
    # error read the wrong way round would show as 2 x 0.3 / 23.4 mV.
    level = 0.1 + 41.5 * LSB
    hold_error = {"input_v": [0.1, 0.7], "error_mv": [0.3 * sign, 0.3 * sign]}
    steps = [(level, 5, level + 0.3e-3 * sign), (0.7, 7, 0.7 + 0.3e-3 * sign)]
    terms = blocks.kick_terms(TAPS, hold_error, steps)
    assert terms["pushed_up_share"] == pytest.approx([0.0], abs=1e-12)
    assert terms["pulled_down_share"] == pytest.approx([0.0], abs=1e-12)
    # against held at the end of the conversion, carrying 0.3 mV of slow kick, the share is not zero
    terms = blocks.kick_terms(TAPS, FLAT_HOLD, steps)
    assert terms["pushed_up_share"][0] == pytest.approx(0.3e-3 * sign / (0.1 + 44 * LSB - level))


def test_kick_terms_take_the_selected_segment():
    # held squeezed to 0.51 V on the way to 0.7 V still takes segment 7's taps, and is pushed up
    terms = blocks.kick_terms(TAPS, FLAT_HOLD, [(0.51, 7, 0.511), (0.7, 7, 0.7)])
    assert terms["pushed_up_level_v"] == pytest.approx([0.1 + 60 * LSB])
    assert terms["pushed_up_share"] == pytest.approx([1.0e-3 / (0.1 + 60 * LSB - 0.51)])


def test_kick_terms_fail_without_both_directions_or_near_the_mean_tap():
    with pytest.raises(blocks.BlockRunError, match="mean tap"):
        blocks.kick_terms(TAPS, FLAT_HOLD, [(0.1 + 4 * LSB, 0, 0.14), (0.7, 7, 0.7)])
    with pytest.raises(blocks.BlockRunError, match="pulled down"):
        blocks.kick_terms(TAPS, FLAT_HOLD, [(0.1, 0, 0.1), (0.1 + 17.5 * LSB, 2, 0.264)])


def test_kick_terms_average_two_steps_in_one_segment():
    # held pushed up twice in segment 0, as when conversions select other segments than their codes'
    terms = blocks.kick_terms(TAPS, FLAT_HOLD, [(0.1, 0, 0.1 + 0.02 * 4 * LSB), (0.1 + 1.5 * LSB, 0, 0.1 + 1.5 * LSB + 0.04 * 2.5 * LSB),
                                                 (0.7, 7, 0.7)])
    assert terms["pushed_up_level_v"] == pytest.approx([0.1 + 4 * LSB])
    assert terms["pushed_up_share"] == pytest.approx([0.03])


def settling_figures(**changes):
    figures = {"up_fine": 0.699, "down_fine": 0.1001}
    for code in blocks.KICK_CODES:
        figures.update({f"code{code}_fine": 0.1 + (code + 0.5) * LSB, f"code{code}_selected": float(code // 8), f"code{code}_hot": 1.0})
    figures.update(changes)
    return figures


def test_kick_steps_read_the_four_codes():
    steps = blocks.kick_steps(settling_figures())
    assert [segment for _, segment, _ in steps] == [0, 7, 2, 2, 5, 5]
    assert [(level - 0.1) / LSB for level, _, _ in steps[2:]] == pytest.approx([17.5, 22.5, 41.5, 46.5])
    assert blocks.KICK_CODES == (17, 22, 41, 46)


def test_kick_steps_follow_the_selected_segment():
    # a squeezed front end: code 17's conversion selects segment 3
    steps = blocks.kick_steps(settling_figures(code17_selected=3.0, code17_fine=0.386))
    assert steps[2] == (pytest.approx(0.1 + 17.5 * LSB), 3, 0.386)


@pytest.mark.parametrize("changes, words", [
    ({"code22_selected": 2.5}, "code 22 did not select one segment"),
    ({"code41_hot": 2.0}, "code 41 did not select one segment"),
    ({"code46_hot": 0.0}, "code 46"),
])
def test_kick_steps_refuse_other_than_one_segment(changes, words):
    with pytest.raises(blocks.BlockRunError, match=words):
        blocks.kick_steps(settling_figures(**changes))


def test_kick_steps_refuse_a_missing_figure():
    figures = settling_figures()
    del figures["code17_fine"]
    with pytest.raises(blocks.BlockRunError, match="code17_fine"):
        blocks.kick_steps(figures)


# hold amplifier noise

def test_hold_noise_takes_away_the_kt_over_c():
    kt_over_c_mv = 1e3 * np.sqrt(1.380649e-23 * 300.15 / 0.5e-12)
    figures = {"track_noise_mv": 0.3, "hold_noise_mv": 0.4, "held_from_reference_mv": -0.29}
    assert blocks.hold_noise_terms(figures, 27.0) == pytest.approx(np.sqrt(0.25 - kt_over_c_mv**2), rel=1e-9)


@pytest.mark.parametrize("distance_mv", [5.2, -5.2])
def test_hold_noise_refuses_held_off_the_reference(distance_mv):
    figures = {"track_noise_mv": 0.3, "hold_noise_mv": 0.4, "held_from_reference_mv": distance_mv}
    with pytest.raises(blocks.BlockRunError, match="more than 5 mV"):
        blocks.hold_noise_terms(figures, 27.0)


def test_hold_noise_needs_every_figure():
    # the deck withholds the hold-phase figure when held is off the reference
    with pytest.raises(blocks.BlockRunError, match="hold_noise_mv"):
        blocks.hold_noise_terms({"track_noise_mv": 0.3, "held_from_reference_mv": 0.1}, 27.0)
    with pytest.raises(blocks.BlockRunError, match="held_from_reference_mv"):
        blocks.hold_noise_terms({"track_noise_mv": 0.3, "hold_noise_mv": 0.4}, 27.0)


def test_hold_noise_deck_holds_held_with_a_servo():
    text = blocks.bench_text("hold_noise")
    assert "Lservo held servo 1G" in text and "Vshift servo sum 0" in text
    assert "klu" not in text.lower()


# comparator offsets

def offset_figures(fine_trip_mv, coarse_trip_mv, t32=0.4002):
    figures = {f"v({name})": 0.1 + k * LSB for k, name in enumerate(blocks.TAP_NAMES)}
    figures.update({"v(t32)": t32, "v(c32)": 0.4047, "fine_trip_mv": fine_trip_mv, "coarse_trip_mv": coarse_trip_mv})
    return figures


def test_trip_offsets_are_taken_against_t32():
    fine, coarse, taps, c32 = blocks.trip_offsets(offset_figures(1.2, -0.3), (1.0, 0.0), 4.0, 6, "run")
    assert fine == pytest.approx(1.2 - 0.2) and coarse == pytest.approx(-0.3 - 0.2)
    assert len(taps) == 65 and taps[32] == 0.4002 and c32 == 0.4047


@pytest.mark.parametrize("trips, name", [((5.2, 0.2), "fine"), ((1.2, -3.8), "coarse")])
def test_trip_offsets_refuse_the_window_edge(trips, name):
    # the last bin of +-4 mV in 6 steps is 0.125 mV wide
    with pytest.raises(blocks.BlockRunError, match=f"{name} comparator"):
        blocks.trip_offsets(offset_figures(*trips), (1.0, 0.0), 4.0, 6, "run")


def test_trip_offsets_need_the_taps():
    figures = offset_figures(1.2, 0.3)
    del figures["v(t17)"]
    with pytest.raises(blocks.BlockRunError, match="v\\(t17\\)"):
        blocks.trip_offsets(figures, (1.0, 0.0), 4.0, 6, "run")


def test_offsets_deck_puts_the_coarse_comparator_on_the_tap():
    text = blocks.offsets_text((0.9, 0.8), 4.0, 6, "100p")
    assert "Xcoarse t32 held_coarse" in text and "Xmux" in text
    assert "let fine_centre = 0.9m + v(t32) - 0.4" in text and "let coarse_centre = 0.8m + v(t32) - 0.4" in text
    assert "while step < 6" in text and "tran 20p 40n 0 100p" in text
    assert "resolve_ns" not in text
    # coarse phases on the coarse comparator, fine ones left on the fine comparator
    assert "Vstrobe_coarse strobe_coarse_source 0 pulse(0 {vdd} 22.5n" in text
    assert "Vstrobe strobe_source 0 pulse(0 {vdd} 37.5n" in text


def test_bank_deck_puts_each_bisected_fine_on_t32s_level():
    text = blocks.bank_text(4.0, 6, "100p")
    assert "Xbank line line1 line2 line3 line4 line5 line6 line7 line8 held" in text and "Xdut" not in text
    assert ".include ../netlist/fine_bank.spice" in text
    assert "Vrefl vrefl 0 {0.1-ref_shift}" in text and "Vrefh vrefh 0 {0.7-ref_shift}" in text
    for position in blocks.BANK_POSITIONS:
        assert f"alterparam ref_shift = {position * LSB}" in text
        assert f"let tap = v(t{32 + position})" in text and f'echo "bank_trip{position}_mv' in text
    assert text.count("while step < 6") == len(blocks.BANK_POSITIONS) and "tran 20p 40n 0 100p" in text
    # held stays in comparator_offset's window about 0.4 V
    assert "Vheld held_source 0 pwl(0 {0.4+held_offset}" in text


def test_bank_deck_fails_on_a_bench_of_another_shape(monkeypatch):
    monkeypatch.setattr(blocks, "bench_text", lambda name: "title\nXdut line held out comparator\n.control\n.endc\n")
    with pytest.raises(blocks.BlockRunError, match="changed shape"):
        blocks.bank_text()


class BankSpace:
    def __init__(self, trips):
        self.trips = trips

    def run(self, name, text, seed=None):
        return {f"bank_trip{position}_mv": trip for position, trip in zip(blocks.BANK_POSITIONS, self.trips)}


def test_bank_offsets_are_interpolated_against_the_lone_comparator():
    offsets = blocks.bank_offsets(BankSpace([-0.7, 1.3, 3.5]), 0.9)
    assert offsets == pytest.approx([-1.6, -1.1, -0.6, -0.1, 0.4, 0.95, 1.5, 2.05, 2.6])


def test_bank_offsets_refuse_the_window_edge():
    with pytest.raises(blocks.BlockRunError, match="fine 8"):
        blocks.bank_offsets(BankSpace([-0.7, 1.3, 7.99]), 0.9)


def test_hold_sample_deck_stops_after_the_column_sample():
    text = blocks.hold_sample_text()
    assert ".tran 0.1n 80n 0 0.2n" in text
    assert [line.split()[2] for line in text.splitlines() if line.startswith(".meas")] == ["held_column", "column_error_mv"]


# ladder mismatch

def test_ladder_unit_sigma_recovers_the_drawn_sigma():
    from adc_model import parameters_from_dict
    import json
    data = json.loads((blocks.ROOT / "tests/cases/model_ideal.json").read_text())
    data["ladder_unit_sigma"] = 0.01
    model = parameters_from_dict(data)
    from adc_model.dies import ladder_errors_v
    errors, _ = ladder_errors_v(model, np.random.default_rng(11).standard_normal((30, 65)))
    # a common current through the ladder does not count
    samples = (np.array(TAPS) + errors) * 1.02
    assert blocks.ladder_unit_sigma(TAPS, samples) == pytest.approx(0.01, rel=0.05)
    assert blocks.ladder_unit_sigma(TAPS, np.tile(TAPS, (30, 1))) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(blocks.BlockRunError, match="two samples"):
        blocks.ladder_unit_sigma(TAPS, [TAPS])

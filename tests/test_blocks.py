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


@pytest.mark.parametrize("order", [1, -1])
def test_kick_terms_by_segment_mean(order):
    # held 1.35 mV short of 0.7 V at the fine strobe, with segment 7's mean tap 37.5 mV below it
    steps = [(0.1, 0.1001, 0.1), (0.7, 0.69865, 0.7)][::order]
    terms = blocks.kick_terms(TAPS, steps)
    assert terms["level_v"] == pytest.approx([0.1 + 4 * LSB, 0.1 + 60 * LSB])
    assert terms["share"] == pytest.approx([0.1 / 37.5, 1.35 / 37.5])


def test_kick_terms_take_the_segment_of_the_target():
    # held squeezed to 0.51 V on the way to 0.7 V still takes segment 7's taps
    terms = blocks.kick_terms(TAPS, [(0.7, 0.509, 0.51)])
    assert terms["level_v"] == pytest.approx([0.1 + 60 * LSB])
    assert terms["share"] == pytest.approx([-1.0 / (0.1 + 60 * LSB - 0.51) * 1e-3])


def test_kick_terms_need_held_away_from_the_mean_tap():
    with pytest.raises(blocks.BlockRunError, match="mean tap"):
        blocks.kick_terms(TAPS, [(0.1, 0.4, 0.1 + 4 * LSB)])

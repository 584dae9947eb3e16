"""Behavioural model on an ideal 6-bit quantiser and on known errors added to it."""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from adc_model import (
    ParameterError,
    convert,
    load_parameters,
    lowest,
    missing_codes,
    nominal_dies,
    parameters_from_dict,
    self_test,
    sequencer_outcome,
    sndr_run,
    stuck_outputs,
    transitions,
    worst,
    yield_run,
)
from adc_model.dies import draw_dies, ladder_errors_v
from adc_model.front_end import sampling_noise_v_rms
from adc_model.logic import encoder, segment_decoder
from adc_model.spectrum import sndr_db

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "model_ideal.json"
LSB = 0.009375
MV = 1e-3
N = np.arange(1, 64)
IDEAL_LEVELS = 0.1 + N * LSB


def parameters(**changes):
    data = json.loads(IDEAL.read_text())
    data.update(changes)
    return parameters_from_dict(data)


def die(params, coarse_mv=None, fine_mv=None, held_mv=0.0):
    dies = nominal_dies(params)
    coarse = np.zeros((1, 7)) if coarse_mv is None else np.array([coarse_mv]) * MV
    fine = np.zeros((1, 9)) if fine_mv is None else np.array([fine_mv]) * MV
    return dies.replace(coarse_offset_v=coarse, fine_offset_v=fine, held_offset_v=np.array([held_mv * MV]))


def levels(params, dies=None, previous_v=None):
    return transitions(params, nominal_dies(params) if dies is None else dies, previous_v)[0]


def one_offset(count, index, value):
    offsets = [0.0] * count
    offsets[index] = value
    return offsets


# ideal quantiser


def test_ideal_transitions_are_the_taps():
    np.testing.assert_allclose(levels(parameters()), IDEAL_LEVELS, rtol=0, atol=1e-12)


def test_ideal_converts_every_code_centre_and_clamps():
    params = parameters()
    centres = 0.1 + (np.arange(64) + 0.5) * LSB
    codes = convert(params, nominal_dies(params), np.concatenate([[0.05], centres, [0.75]]))[0]
    assert list(codes) == [0] + list(range(64)) + [63]
    assert not missing_codes(params, nominal_dies(params)).any()


def test_ideal_yield_is_full():
    run = yield_run(parameters(), dies=200, seed=1)
    assert run.no_missing_code_pct == 100.0
    assert run.fault_pct == 0.0
    assert run.self_test.conversions.max() == 2


def test_ideal_sndr_is_the_quantised_sine():
    run = sndr_run(parameters(), dies=2, seed=2, noise=False)

    # the same sine, quantised and judged by a sine fit instead of an FFT
    k = np.arange(4096)
    phase = 2 * np.pi * 1949 * k / 4096 + np.pi / 4096
    sine = 0.4 + 0.295 * np.sin(phase)
    steps = (sine - 0.1) / LSB
    assert np.min(np.abs(steps - np.round(steps))) > 1e-6
    reconstructed = 0.1 + (np.clip(np.floor(steps), 0, 63) + 0.5) * LSB
    basis = np.column_stack([np.ones(4096), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, reconstructed, rcond=None)
    residual = reconstructed - basis @ coefficients
    expected = 10 * np.log10((coefficients[1] ** 2 + coefficients[2] ** 2) / 2 / np.mean(residual**2))

    assert 37.0 < expected < 38.5
    np.testing.assert_allclose(run.die_sndr_db, expected, rtol=0, atol=1e-6)
    assert run.sndr_db == pytest.approx(expected, abs=1e-6)


def test_sndr_counts_harmonics_and_the_nyquist_bin():
    k = np.arange(64)
    signal = np.sin(2 * np.pi * 3 * k / 64)
    assert sndr_db(0.2 + signal + 0.01 * np.sin(2 * np.pi * 6 * k / 64), 3) == pytest.approx(40.0, abs=1e-9)
    # a Nyquist tone of amplitude b carries b^2, not b^2 / 2
    assert sndr_db(signal + 0.1 * np.cos(np.pi * k), 3) == pytest.approx(10 * np.log10(0.5 / 0.01), abs=1e-9)
    with pytest.raises(ValueError):
        sndr_db(signal, 4)


# comparator offsets


@pytest.mark.parametrize("offset_mv", [2.0, -3.0])
def test_fine_offset_moves_its_own_transitions(offset_mv):
    params = parameters()
    moved = levels(params, die(params, fine_mv=one_offset(9, 3, offset_mv)))
    expected = IDEAL_LEVELS + np.where(N % 8 == 3, offset_mv * MV, 0.0)
    np.testing.assert_allclose(moved, expected, rtol=0, atol=1e-12)


def test_fine_positions_move_each_fine_by_its_own_offset():
    # fine 3's place in the bank alone: the nominal die carries it like a drawn offset
    position_mv = one_offset(9, 3, 2.0)
    params = parameters(comparator={"offset_mean_mv": 0.0, "coarse_offset_mean_mv": 0.0, "offset_sigma_mv": 0.0,
                                    "coarse_offset_sigma_mv": 0.0, "fine_position_mv": position_mv})
    expected = IDEAL_LEVELS + np.where(N % 8 == 3, 2.0 * MV, 0.0)
    np.testing.assert_allclose(levels(params), expected, rtol=0, atol=1e-12)
    drawn = draw_dies(params, 3, np.random.default_rng(1))
    np.testing.assert_allclose(drawn.fine_offset_v, np.tile(np.array(position_mv) * MV, (3, 1)), rtol=0, atol=1e-15)


def test_fine_zero_offset_moves_segment_edges_up_only():
    params = parameters()
    raised = levels(params, die(params, fine_mv=one_offset(9, 0, 2.0)))
    np.testing.assert_allclose(raised, IDEAL_LEVELS + np.where(N % 8 == 0, 2.0 * MV, 0.0), rtol=0, atol=1e-12)
    # below the segment edge the coarse bank decides alone
    lowered = levels(params, die(params, fine_mv=one_offset(9, 0, -2.0)))
    np.testing.assert_allclose(lowered, IDEAL_LEVELS, rtol=0, atol=1e-12)


@pytest.mark.parametrize("offset_mv", [5.0, -5.0, 9.0, -9.0])
def test_coarse_offset_inside_overlap_moves_nothing(offset_mv):
    params = parameters()
    moved = levels(params, die(params, coarse_mv=one_offset(7, 3, offset_mv)))
    np.testing.assert_allclose(moved, IDEAL_LEVELS, rtol=0, atol=1e-12)


@pytest.mark.parametrize("offset_mv, code", [(12.0, 33), (-12.0, 31)])
def test_coarse_offset_beyond_overlap_moves_one_transition(offset_mv, code):
    params = parameters()
    moved = levels(params, die(params, coarse_mv=one_offset(7, 3, offset_mv)))
    expected = IDEAL_LEVELS.copy()
    expected[code - 1] = 0.4 + offset_mv * MV
    np.testing.assert_allclose(moved, expected, rtol=0, atol=1e-12)


def test_transitions_outside_the_search_window_are_nan():
    params = parameters()
    moved = levels(params, die(params, held_mv=90.0))
    assert np.isnan(moved[0])
    np.testing.assert_allclose(moved[1:], IDEAL_LEVELS[1:] - 0.09, rtol=0, atol=1e-12)


def test_crossed_fine_thresholds_miss_one_code_a_segment():
    params = parameters()
    dies = die(params, fine_mv=[0, 0, 0, 6.0, -5.0, 0, 0, 0, 0])
    assert list(np.flatnonzero(missing_codes(params, dies)[0])) == list(range(3, 64, 8))
    moved = levels(params, dies)
    assert np.all(np.diff(moved) >= 0)
    assert moved[3 - 1] == pytest.approx(0.1 + 4 * LSB - 5 * MV, abs=1e-12)


# track-and-hold and fine residue


@pytest.mark.parametrize("error_mv", [1.5, -0.8])
def test_static_held_error_moves_every_transition_by_minus_it(error_mv):
    params = parameters(hold_error={"input_v": [0.1, 0.7], "error_mv": [error_mv, error_mv]})
    np.testing.assert_allclose(levels(params), IDEAL_LEVELS - error_mv * MV, rtol=0, atol=1e-12)
    params = parameters()
    np.testing.assert_allclose(levels(params, die(params, held_mv=error_mv)), IDEAL_LEVELS - error_mv * MV, atol=1e-12)


def test_sloped_held_error_is_interpolated():
    params = parameters(hold_error={"input_v": [0.1, 0.7], "error_mv": [2.0, -2.0]})
    moved = levels(params)
    error = (2.0 - 4.0 * (moved - 0.1) / 0.6) * MV
    np.testing.assert_allclose(moved + error, IDEAL_LEVELS, rtol=0, atol=1e-12)
    assert moved[0] < IDEAL_LEVELS[0] and moved[-1] > IDEAL_LEVELS[-1]


def test_fine_residue_terms():
    shifted = levels(parameters(fine_residue={"constant_mv": 0.5, "self": 0.0, "common": 0.0}))
    np.testing.assert_allclose(shifted, IDEAL_LEVELS + 0.5 * MV, rtol=0, atol=1e-12)
    # the self term vanishes where held meets the tap, and scales what moves it off
    alone = levels(parameters(fine_residue={"constant_mv": 0.0, "self": 0.3, "common": 0.0}))
    np.testing.assert_allclose(alone, IDEAL_LEVELS, rtol=0, atol=1e-12)
    scaled = levels(parameters(fine_residue={"constant_mv": 0.5, "self": 0.2, "common": 0.0}))
    np.testing.assert_allclose(scaled, IDEAL_LEVELS + 0.5 * MV / 0.8, rtol=0, atol=1e-12)
    # the common term pulls each threshold towards the segment's middle tap
    common = levels(parameters(fine_residue={"constant_mv": 0.0, "self": 0.0, "common": 0.02}))
    j = N % 8
    expected = IDEAL_LEVELS - np.where(j == 0, 0.0, 0.02 * (4 - j) * LSB / 0.98)
    np.testing.assert_allclose(common, expected, rtol=0, atol=1e-12)


def test_tracking_after_a_step():
    params = parameters(tracking={"previous": 0.01, "slope_mv_per_v_per_ns": 0.0, "value_slope_mv_per_v2_per_ns": 0.0})
    # held = v + 0.01 (0.6 V - v)
    np.testing.assert_allclose(levels(params, previous_v=0.6), (IDEAL_LEVELS - 0.006) / 0.99, rtol=0, atol=1e-12)
    np.testing.assert_allclose(levels(params), IDEAL_LEVELS, rtol=0, atol=1e-12)
    # the second sample follows the first: 0.01 (0.6 V - T35) is 1.7 mV
    codes = convert(params, nominal_dies(params), [0.6, 0.1 + 35 * LSB - 1 * MV, 0.1 + 35 * LSB - 1 * MV])[0]
    assert list(codes[1:]) == [35, 34]


@pytest.mark.parametrize("slope_v_per_ns, offset_mv, code", [(1.0, -1.0, 35), (-1.0, 1.0, 34)])
def test_tracking_slope_term(slope_v_per_ns, offset_mv, code):
    params = parameters(tracking={"previous": 0.0, "slope_mv_per_v_per_ns": 2.0, "value_slope_mv_per_v2_per_ns": 0.0})
    codes = convert(params, nominal_dies(params), [0.1 + 35 * LSB + offset_mv * MV], slope_v_per_ns)[0]
    assert codes[0] == code


@pytest.mark.parametrize("offset_lsb, slope_v_per_ns, code", [(8, 1.0, 40), (8, -1.0, 39), (-8, 1.0, 23), (-8, -1.0, 24)])
def test_tracking_value_slope_term(offset_lsb, slope_v_per_ns, code):
    # 25 mV per V and V/ns: 1 mV below T40 at 1 V/ns, held is 1.85 mV high and reads 40
    params = parameters(tracking={"previous": 0.0, "slope_mv_per_v_per_ns": 0.0, "value_slope_mv_per_v2_per_ns": 25.0})
    level = 0.4 + offset_lsb * LSB
    codes = convert(params, nominal_dies(params), [level - 1.0 * MV], slope_v_per_ns)[0]
    assert codes[0] == code


def test_hold_noise_adds_to_kt_over_c():
    quiet = sampling_noise_v_rms(parameters())
    noisy = sampling_noise_v_rms(parameters(hold_noise_mv_rms=0.4))
    assert noisy == pytest.approx(math.hypot(quiet, 0.4 * MV), rel=1e-12)
    assert quiet == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 0.5e-12), rel=1e-3)


def test_coarse_settling_from_mid_range():
    # held steps from mid-range to the sample in every hold phase, and 1.5% of it still to come moves nothing
    np.testing.assert_allclose(levels(parameters(coarse_settling=0.015)), IDEAL_LEVELS, rtol=0, atol=1e-12)
    # with 5% the coarse bank sees 0.95 v + 20 mV: late near the top, early near the bottom
    moved = levels(parameters(coarse_settling=0.05))
    assert moved[57 - 1] == pytest.approx((IDEAL_LEVELS[56 - 1] - 0.02) / 0.95, abs=1e-12)
    assert moved[56 - 1] == pytest.approx(IDEAL_LEVELS[56 - 1], abs=1e-12)
    assert moved[7 - 1] == pytest.approx((IDEAL_LEVELS[8 - 1] - 0.02) / 0.95, abs=1e-12)
    assert moved[8 - 1] == pytest.approx(IDEAL_LEVELS[8 - 1], abs=1e-12)


def test_coarse_lag_inside_and_beyond_the_overlap():
    # 5 mV high at the coarse strobe is inside the one-LSB overlap and moves no transition
    np.testing.assert_allclose(levels(parameters(coarse_lag_mv=5.0)), IDEAL_LEVELS, rtol=0, atol=1e-12)
    # 12 mV takes the segment above 2.6 mV below T8, where its fine bank can only say T8 - 1
    moved = levels(parameters(coarse_lag_mv=12.0))
    assert moved[7 - 1] == pytest.approx(IDEAL_LEVELS[8 - 1] - 12 * MV, abs=1e-12)
    assert moved[8 - 1] == pytest.approx(IDEAL_LEVELS[8 - 1], abs=1e-12)


def kick(up, down, up_levels=(0.1, 0.7), down_levels=(0.1, 0.7)):
    up, down = np.broadcast_to(up, len(up_levels)), np.broadcast_to(down, len(down_levels))
    return {"pushed_up_level_v": list(up_levels), "pushed_up_share": list(up),
            "pulled_down_level_v": list(down_levels), "pulled_down_share": list(down)}


@pytest.mark.parametrize("up, down", [(0.01, 0.03), (0.03, 0.01), (-0.02, 0.03), (0.0, 0.03)])
def test_fine_kick_by_direction(up, down):
    # Below the mean tap (j < 4) held is pushed up, above it pulled down: T(8s + j) moves by
    # share (j - 4) LSB / (1 - share) with the share of its own side.
    params = parameters(fine_kick=kick(up, down))
    moved = levels(params)
    j = N % 8
    inside = j != 0
    share = np.where(j < 4, up, down)
    expected = IDEAL_LEVELS + share * (j - 4) * LSB / (1 - share)
    np.testing.assert_allclose(moved[inside], expected[inside], rtol=0, atol=1e-12)
    # At a segment edge the coarse bank decides, so the edge stays, unless a negative share keeps
    # fine 0 of the upper segment low above it.
    edge_v = max(0.0, -up * 4 * LSB / (1 - up))
    np.testing.assert_allclose(moved[~inside], IDEAL_LEVELS[~inside] + edge_v, rtol=0, atol=1e-12)
    # and a conversion agrees on both sides of each moved level
    dies = nominal_dies(params)
    for n in (33, 35, 37, 38):
        codes = convert(params, dies, [moved[n - 1] - 1e-6, moved[n - 1] + 1e-6])[0]
        assert list(codes) == [n - 1, n]


def test_fine_kick_interpolated_by_mean_tap():
    # pushed up: 1% at segment 2's mean tap T20, 4% at segment 5's T44; pulled down: 2% throughout
    params = parameters(fine_kick=kick([0.01, 0.04], 0.02, up_levels=(0.2875, 0.5125), down_levels=(0.4,)))
    moved = levels(params)
    for segment, up in ((0, 0.01), (2, 0.01), (3, 0.02), (5, 0.04), (7, 0.04)):
        for j, share in ((1, up), (3, up), (5, 0.02), (7, 0.02)):
            n = 8 * segment + j
            expected = IDEAL_LEVELS[n - 1] + share * (j - 4) * LSB / (1 - share)
            assert moved[n - 1] == pytest.approx(expected, abs=1e-12), n


def test_conversion_agrees_with_the_static_transfer():
    params = parameters(
        taps_v=list(0.1 + np.arange(65) * LSB + np.r_[0, 0.3e-3 * np.sin(np.arange(1, 64)), 0]),
        hold_error={"input_v": [0.1, 0.3, 0.5, 0.7], "error_mv": [1.2, -0.4, 0.6, -1.0]},
        tracking={"previous": 0.004, "slope_mv_per_v_per_ns": 0.0, "value_slope_mv_per_v2_per_ns": 0.0},
        coarse_settling=0.01,
        fine_residue={"constant_mv": 0.3, "self": 0.05, "common": 0.02},
        fine_kick=kick([0.004, -0.01], [0.002, 0.036], up_levels=(0.2875, 0.5125), down_levels=(0.2875, 0.6625)),
        ladder_unit_sigma=0.01,
    )
    dies = die(params, coarse_mv=[1.0, -2.0, 3.0, -1.0, 0.5, 2.0, -3.0], fine_mv=[0.4, -0.9, 1.3, 0.2, -1.1, 0.7, 0.0, 1.5, -0.6],
               held_mv=0.7)
    taps_error_v, c32_error_v = ladder_errors_v(params, np.random.default_rng(4).standard_normal((1, 65)))
    dies = dies.replace(taps_v=dies.taps_v + taps_error_v, c32_v=dies.c32_v + c32_error_v)
    inputs = np.linspace(0.09, 0.71, 6001)
    for previous_v in (None, 0.7, 0.1):
        edges = levels(params, dies, previous_v)
        assert np.all(np.diff(edges) > 0)
        expected = np.searchsorted(edges, inputs, side="left")
        if previous_v is None:
            codes = convert(params, dies, inputs)[0]
        else:
            pairs = np.column_stack([np.full_like(inputs, previous_v), inputs])
            many = nominal_dies(params, len(inputs)).replace(
                coarse_offset_v=np.repeat(dies.coarse_offset_v, len(inputs), axis=0),
                fine_offset_v=np.repeat(dies.fine_offset_v, len(inputs), axis=0),
                held_offset_v=np.repeat(dies.held_offset_v, len(inputs)),
                taps_v=np.repeat(dies.taps_v, len(inputs), axis=0),
            )
            codes = convert(params, many, pairs)[:, 1]
        assert np.array_equal(codes, expected)


def test_sampling_noise_is_kt_over_c():
    assert sampling_noise_v_rms(parameters()) == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 5e-13), rel=1e-6)
    assert sampling_noise_v_rms(parameters()) == pytest.approx(91.0e-6, rel=0.01)


def test_sampling_noise_amplitude():
    params = parameters()
    sigma = sampling_noise_v_rms(params)
    inputs = np.full(40000, 0.1 + 35 * LSB + sigma)
    codes = convert(params, nominal_dies(params), inputs, rng=np.random.default_rng(8))[0]
    assert np.mean(codes == 35) == pytest.approx(0.8413, abs=0.01)


def test_comparator_noise_amplitude():
    params = parameters(noise_mv_rms=1.0)
    inputs = np.full(40000, 0.1 + 35 * LSB + 1.0 * MV)
    codes = convert(params, nominal_dies(params), inputs, rng=np.random.default_rng(7), sampling_noise=False)[0]
    assert set(codes) <= {34, 35}
    # one sigma above the threshold: 84% of decisions
    assert np.mean(codes == 35) == pytest.approx(0.8413, abs=0.01)


@pytest.mark.parametrize("fine_mv, coarse_mv", [(1.5, 0.9), (0.9, 1.5)])
def test_dies_are_drawn_with_their_sigmas(fine_mv, coarse_mv):
    params = parameters(
        comparator={"offset_mean_mv": 0.4, "coarse_offset_mean_mv": -0.3, "offset_sigma_mv": fine_mv,
                    "coarse_offset_sigma_mv": coarse_mv, "fine_position_mv": [0.0] * 9},
        hold_sigma_mv=0.8, ladder_unit_sigma=0.01,
    )
    run = yield_run(params, dies=4000, seed=5)
    assert np.mean(run.dies.fine_offset_v) == pytest.approx(0.4 * MV, abs=0.03 * MV)
    assert np.mean(run.dies.coarse_offset_v) == pytest.approx(-0.3 * MV, abs=0.03 * MV)
    assert np.std(run.dies.fine_offset_v) == pytest.approx(fine_mv * MV, rel=0.02)
    assert np.std(run.dies.coarse_offset_v) == pytest.approx(coarse_mv * MV, rel=0.02)
    assert np.std(run.dies.held_offset_v) == pytest.approx(0.8 * MV, rel=0.05)
    # a 1% unit puts 0.6 V x 1% / 16 on T32, and nothing on the references
    tap_error_v = run.dies.taps_v - params.taps_v
    assert np.std(tap_error_v[:, 32]) == pytest.approx(0.375 * MV, rel=0.05)
    assert np.all(tap_error_v[:, [0, 64]] == 0)
    assert np.std(run.dies.c32_v - params.c32_v) == pytest.approx(0.375 * MV, rel=0.05)
    again = yield_run(params, dies=4000, seed=5)
    assert np.array_equal(again.dies.fine_offset_v, run.dies.fine_offset_v)
    assert np.array_equal(again.dies.taps_v, run.dies.taps_v)


def test_ladder_draws_leave_the_comparator_draws_alone():
    params = parameters(comparator={"offset_mean_mv": 0.0, "coarse_offset_mean_mv": 0.0, "offset_sigma_mv": 1.0,
                                    "coarse_offset_sigma_mv": 1.0, "fine_position_mv": [0.0] * 9})
    with_ladder = parameters(comparator={"offset_mean_mv": 0.0, "coarse_offset_mean_mv": 0.0, "offset_sigma_mv": 1.0,
                                         "coarse_offset_sigma_mv": 1.0, "fine_position_mv": [0.0] * 9}, ladder_unit_sigma=0.01)
    plain = draw_dies(params, 50, np.random.default_rng(9))
    drawn = draw_dies(with_ladder, 50, np.random.default_rng(9))
    assert np.array_equal(plain.fine_offset_v, drawn.fine_offset_v)
    assert np.array_equal(plain.coarse_offset_v, drawn.coarse_offset_v)
    assert np.array_equal(plain.taps_v, np.tile(params.taps_v, (50, 1)))
    assert not np.array_equal(drawn.taps_v, plain.taps_v)


def test_ladder_errors_of_one_unit_and_one_half():
    params = parameters(ladder_unit_sigma=0.01)
    draws = np.zeros((2, 65))
    draws[0, 0] = 1.0  # unit T0-T1 1% long
    draws[1, 32] = 1.0  # the half from T32 to C32, 1% / sqrt(2) long
    taps_error_v, c32_error_v = ladder_errors_v(params, draws)
    n = np.arange(65)
    expected = 0.6 * (np.where(n > 0, n + 0.01, 0) / 64.01 - n / 64)
    np.testing.assert_allclose(taps_error_v[0], expected, rtol=0, atol=1e-15)
    assert c32_error_v[0] == pytest.approx(0.6 * (32.51 / 64.01 - 32.5 / 64), abs=1e-15)
    longer = 0.005 * np.sqrt(0.5)
    expected = 0.6 * (np.where(n > 32, n + longer, n) / (64 + longer) - n / 64)
    np.testing.assert_allclose(taps_error_v[1], expected, rtol=0, atol=1e-15)
    assert c32_error_v[1] == pytest.approx(0.6 * ((32.5 + longer) / (64 + longer) - 32.5 / 64), abs=1e-15)


@pytest.mark.parametrize("move_mv", [2.0, -2.0])
def test_a_die_ladder_moves_its_own_transitions(move_mv):
    params = parameters()
    dies = nominal_dies(params)
    taps = dies.taps_v.copy()
    taps[0, 35] += move_mv * MV
    moved = levels(params, dies.replace(taps_v=taps))
    np.testing.assert_allclose(moved, IDEAL_LEVELS + np.where(N == 35, move_mv * MV, 0.0), rtol=0, atol=1e-12)
    # T40 moved 12 mV up, beyond T41, holds segment 4 and its code 39 up to itself
    taps = dies.taps_v.copy()
    taps[0, 40] += 12 * MV
    moved = levels(params, dies.replace(taps_v=taps))
    assert moved[40 - 1] == pytest.approx(0.475 + 12 * MV, abs=1e-12)
    assert moved[41 - 1] == pytest.approx(0.475 + 12 * MV, abs=1e-12)
    np.testing.assert_allclose(np.delete(moved, [39, 40]), np.delete(IDEAL_LEVELS, [39, 40]), rtol=0, atol=1e-12)


# self-test


@pytest.mark.parametrize("held_lsb, fault", [(0.55, True), (-0.55, True), (0.45, False), (-0.45, False)])
def test_self_test_held_offset(held_lsb, fault):
    params = parameters()
    test = self_test(params, die(params, held_mv=held_lsb * LSB / MV), np.random.default_rng(3))
    assert test.fault[0] == fault
    assert test.ready[0] != fault


@pytest.mark.parametrize("lag_mv, fault", [(75.0, True), (-75.0, False), (-85.0, True), (0.0, False)])
def test_self_test_coarse_bank_sees_the_lag(lag_mv, fault):
    # The coarse strobe sees C32 + lag: 75 mV up selects segment 5 (code 39), 75 mV down segment 3,
    # whose overrange still gives 32, and 85 mV down segment 2 (code 24).
    params = parameters(coarse_lag_mv=lag_mv)
    test = self_test(params, nominal_dies(params))
    assert test.fault[0] == fault
    assert set(test.codes[0]) == {39 if lag_mv > 70 else 24 if lag_mv < -80 else 32}


def test_self_test_coarse_settling_from_the_test_tap():
    # held steps from mid-range (0.4 V) to C32, 4.7 mV above it: a share of -20 leaves 94 mV to come
    params = parameters(coarse_settling=-20.0)
    assert self_test(params, nominal_dies(params)).codes[0, 0] == 8 * 5 - 1
    params = parameters(coarse_settling=20.0)
    assert self_test(params, nominal_dies(params)).codes[0, 0] == 8 * 2 - 1 + 9


def test_self_test_sees_its_own_path_error():
    params = parameters(test_path_error_mv=0.55 * LSB / MV)
    assert self_test(params, nominal_dies(params), np.random.default_rng(3)).fault[0]
    np.testing.assert_allclose(levels(params), IDEAL_LEVELS, rtol=0, atol=1e-12)


@pytest.mark.parametrize("first", [32, 31])
def test_alternating_codes_never_pass(first):
    second = 63 - first
    ready, fault, conversions = sequencer_outcome([[first, second] * 15])
    assert fault[0] and not ready[0] and conversions[0] == 24


@pytest.mark.parametrize(
    "codes, ready, conversions",
    [
        ([32, 32], True, 2),
        ([31, 32, 32], True, 3),
        ([31] * 22 + [32, 32], True, 24),
        ([31] * 23 + [32, 32], False, 24),
        ([33] * 30, False, 24),
    ],
)
def test_sequencer_count(codes, ready, conversions):
    outcome = sequencer_outcome([codes])
    assert (outcome[0][0], outcome[1][0], outcome[2][0]) == (ready, not ready, conversions)


def test_undecided_sequence_raises():
    with pytest.raises(ValueError):
        sequencer_outcome([[31, 32]])


# segment decoder, encoder and stuck outputs


def test_decoder_and_encoder_follow_the_equation():
    for segment in range(8):
        thermometer = np.arange(7) < segment
        segments = segment_decoder(thermometer)
        assert list(np.flatnonzero(segments)) == [segment]
        for ones in range(10):
            fine = np.arange(9) < ones
            assert encoder(segments, fine) == min(max(8 * segment - 1 + ones, 0), 63)


def test_coarse_bubble_makes_two_segments_hot():
    segments = segment_decoder(np.array([True, False, True, False, False, False, False]))
    assert list(np.flatnonzero(segments)) == [1, 3]


def test_coarse_stuck_low_shorts_segments():
    params = parameters()
    dies = nominal_dies(params)
    stuck = dies.stuck.copy()
    stuck[0, 3] = 0
    dies = dies.replace(stuck=stuck)
    missing = set(np.flatnonzero(missing_codes(params, dies)[0]))
    assert missing == set(range(33, 47)) | set(range(48, 64))
    assert not self_test(params, dies, np.random.default_rng(3)).fault[0]


def test_stuck_table():
    cases = {(case.comparator, case.stuck_at): case for case in stuck_outputs(parameters())}
    assert len(cases) == 32
    assert cases[("fine 1", 1)].fault and cases[("fine 1", 1)].missing_codes == 8
    assert not cases[("coarse 4", 0)].fault and cases[("coarse 4", 0)].missing_codes == 30
    assert not cases[("fine 8", 0)].fault and cases[("fine 8", 0)].missing_codes == 0


# picking the lowest die and the worst transition


@pytest.mark.parametrize("values, index", [([35.0, 34.0], 1), ([34.0, 35.0], 0)])
def test_lowest_in_both_orders(values, index):
    assert lowest(values) == (index, 34.0)


@pytest.mark.parametrize("values, index", [([0.1, -0.3], 1), ([-0.3, 0.1], 0), ([0.3, -0.1], 0)])
def test_worst_in_both_orders(values, index):
    assert worst(values) == (index, values[index])


@pytest.mark.parametrize("pick", [lowest, worst])
def test_nan_cannot_be_ranked(pick):
    with pytest.raises(ValueError):
        pick([1.0, float("nan")])


def test_sndr_run_reports_its_lowest_die():
    params = parameters(noise_mv_rms=1.0, comparator={"offset_mean_mv": 0.0, "coarse_offset_mean_mv": 0.0, "offset_sigma_mv": 1.5,
                                                      "coarse_offset_sigma_mv": 1.5, "fine_position_mv": [0.0] * 9})
    run = sndr_run(params, dies=6, seed=2)
    assert run.sndr_db == np.min(run.die_sndr_db)
    assert run.die_sndr_db[run.lowest_die] == run.sndr_db
    assert len(set(np.round(run.die_sndr_db, 6))) == 6


# parameter file


def test_loads_the_ideal_file():
    params = load_parameters(IDEAL)
    assert params.taps_v.shape == (65,)
    assert params.hold_sigma_v == 0.0


@pytest.mark.parametrize(
    "case, words",
    [
        ("model_missing_key.json", "fine_residue"),
        ("model_short_taps.json", "taps_v has 64 values"),
        ("model_garbled.json", "not JSON"),
        ("model_absent.json", "cannot read"),
    ],
)
def test_bad_files_fail(case, words):
    with pytest.raises(ParameterError, match=words):
        load_parameters(CASES / case)


def test_nan_and_missing_inner_key_fail(tmp_path):
    text = IDEAL.read_text().replace('"hold_sigma_mv": 0.0', '"hold_sigma_mv": NaN')
    assert "NaN" in text
    (tmp_path / "nan.json").write_text(text)
    with pytest.raises(ParameterError, match="NaN"):
        load_parameters(tmp_path / "nan.json")
    with pytest.raises(ParameterError, match="taps_v\\[3\\]"):
        taps = list(IDEAL_LEVELS)
        parameters(taps_v=[0.1] + taps[:2] + [float("nan")] + taps[3:] + [0.7])
    with pytest.raises(ParameterError, match="slope_mv_per_v_per_ns"):
        parameters(tracking={"previous": 0.0})
    with pytest.raises(ParameterError, match="noise_mv_rms"):
        parameters(noise_mv_rms="0.5")
    with pytest.raises(ParameterError, match="pulled_down_level_v, pulled_down_share"):
        parameters(fine_kick={"pushed_up_level_v": [0.1], "pushed_up_share": [0.01]})
    with pytest.raises(ParameterError, match="pushed_up_share has 1 values"):
        parameters(fine_kick=kick([0.01], 0.02, up_levels=(0.2, 0.5)) | {"pushed_up_share": [0.01]})
    with pytest.raises(ParameterError, match="pulled_down_level_v must hold rising"):
        parameters(fine_kick=kick(0.01, [0.02, 0.03], down_levels=(0.5, 0.2)))
    with pytest.raises(ParameterError, match="ladder_unit_sigma"):
        parameters(ladder_unit_sigma=-0.01)


def command(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "adc_model", *arguments], capture_output=True, text=True,
        cwd=Path(__file__).parent.parent,
    )


def test_command_line_figures():
    result = command("yield", str(IDEAL), "--dies", "20")
    assert result.returncode == 0
    assert "no_missing_code_pct = 100.00" in result.stdout.splitlines()
    assert "fault_pct = 0.00" in result.stdout.splitlines()
    result = command("transitions", str(IDEAL))
    assert result.returncode == 0
    assert "worst_transition_error_lsb = 0.0000" in result.stdout.splitlines()


@pytest.mark.parametrize("case", ["model_missing_key.json", "model_garbled.json", "model_short_taps.json"])
def test_command_line_fails_on_a_bad_file(case):
    result = command("sndr", str(CASES / case))
    assert result.returncode != 0
    assert "adc_model:" in result.stderr
    assert " = " not in result.stdout


def test_sndr_at_the_limit_sigma_follows_the_offset_pattern():
    # At 1.5 mV sigma the lowest of 100 dies carries its nine fine offsets in every segment, so its error
    # is about quantisation and the offset pattern's rms added in power.
    params = parameters(comparator={"offset_mean_mv": 0.0, "coarse_offset_mean_mv": 0.0, "offset_sigma_mv": 1.5,
                                    "coarse_offset_sigma_mv": 1.5, "fine_position_mv": [0.0] * 9})
    run = sndr_run(params, dies=100, seed=2)
    pattern_v = run.offset_rms_v[run.lowest_die]
    expected = 20 * np.log10(0.295 / math.sqrt(2) / math.hypot(LSB / math.sqrt(12), pattern_v))
    assert run.sndr_db == pytest.approx(expected, abs=0.5)
    assert pattern_v > np.percentile(run.offset_rms_v, 90)

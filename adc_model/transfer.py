"""Static transfer of a die: where each comparator decision flips, and the codes in between."""

from dataclasses import dataclass

import numpy as np

from . import front_end
from .comparators import coarse_decisions, coarse_taps_v, fine_levels_v, fine_lines_v
from .converter import quantise
from .dies import COARSE_COUNT
from .logic import segment_decoder

CODES = 64
# The search runs one segment beyond each reference.
WINDOW_LSB = 8
# Intervals shorter than this come from rounding where two flip points coincide.
SLIVER_V = 1e-9


@dataclass(frozen=True)
class StaticTransfer:
    edges_v: np.ndarray  # (dies, intervals + 1), rising
    codes: np.ndarray  # (dies, intervals)

    def lengths_v(self):
        return np.diff(self.edges_v, axis=1)

    def transitions_v(self):
        """T(n), n = 1..63: the lowest input with a code of n or more (NaN outside the window)."""
        real = self.lengths_v() > SLIVER_V
        first_real = np.argmax(real, axis=1)
        rows = np.arange(len(self.codes))
        levels = np.full((len(self.codes), CODES - 1), np.nan)
        for n in range(1, CODES):
            reached = real & (self.codes >= n)
            first = np.argmax(reached, axis=1)
            inside = reached.any(axis=1) & (first > first_real)
            levels[inside, n - 1] = self.edges_v[rows[inside], first[inside]]
        return levels

    def code_widths_v(self):
        widths = np.zeros((len(self.codes), CODES))
        rows = np.broadcast_to(np.arange(len(self.codes))[:, None], self.codes.shape)
        np.add.at(widths, (rows, self.codes), self.lengths_v())
        return widths

    def missing_codes(self):
        return self.code_widths_v() <= SLIVER_V


def _held_curves(parameters, previous_v):
    """Held and coarse-strobe levels at the knots of the static error table, before the die's offset."""
    low = parameters.vrefl_v - WINDOW_LSB * parameters.lsb_v
    high = parameters.vrefl_v + (CODES + WINDOW_LSB) * parameters.lsb_v
    table = parameters.hold_error_input_v
    knots = np.unique(np.concatenate([[low, high], table[(table > low) & (table < high)]]))

    previous = knots if previous_v is None else np.full_like(knots, previous_v)
    held = knots + front_end.static_error_v(parameters, knots) + front_end.tracking_error_v(
        parameters, knots, previous, 0.0
    )
    coarse = held + front_end.coarse_settling_v(parameters, knots, previous)
    return knots, held, coarse


def _crossings(knots, values, levels):
    """Inputs at which each row's piecewise-linear curve meets each of its levels, NaN where none."""
    start = values[:, None, :-1]
    end = values[:, None, 1:]
    with np.errstate(divide="ignore", invalid="ignore"):
        fraction = (levels[:, :, None] - start) / (end - start)
    inside = (end != start) & (fraction >= 0) & (fraction <= 1)
    points = knots[:-1] + fraction * np.diff(knots)
    return np.where(inside, points, np.nan).reshape(len(values), -1)


def _rising(points, fill):
    points = np.sort(points, axis=1)
    count = np.isfinite(points).sum(axis=1).max()
    points = points[:, :count]
    return np.where(np.isfinite(points), points, fill)


def static_transfer(parameters, dies, previous_v=None):
    """Exact static transfer of each die, with noise and kT/C off.

    previous_v, when given, is the sample before every input (a bench that steps from it), so the
    tracking and coarse settling terms apply."""
    knots, held_curve, coarse_curve = _held_curves(parameters, previous_v)
    offset = dies.held_offset_v[:, None]
    held = held_curve + offset
    coarse = coarse_curve + offset
    low = np.full((len(dies), 1), knots[0])
    high = np.full((len(dies), 1), knots[-1])

    def held_at(inputs_v):
        return np.interp(inputs_v, knots, held_curve) + offset

    def coarse_at(inputs_v):
        return np.interp(inputs_v, knots, coarse_curve) + offset

    # coarse flips, and the segments between them
    coarse_levels = coarse_taps_v(dies.taps_v) + dies.coarse_offset_v
    coarse_points = _rising(_crossings(knots, coarse, coarse_levels), knots[-1])
    spans = np.concatenate([low, coarse_points, high], axis=1)
    middles = (spans[:, :-1] + spans[:, 1:]) / 2
    thermometer = coarse_decisions(
        dies.taps_v[:, None, :], coarse_at(middles), dies.coarse_offset_v[:, None, :], dies.stuck[:, None, :COARSE_COUNT]
    )
    lines_v = fine_lines_v(dies.taps_v, segment_decoder(thermometer))

    # fine flips for every segment pattern; those outside their own span add harmless edges
    fine_levels = fine_levels_v(parameters, lines_v, dies.fine_offset_v[:, None, :]).reshape(len(dies), -1)
    fine_points = _crossings(knots, held, fine_levels)

    edges = np.concatenate(
        [np.broadcast_to(knots, (len(dies), len(knots))), coarse_points, fine_points], axis=1
    )
    edges = _rising(edges, knots[-1])
    middles = (edges[:, :-1] + edges[:, 1:]) / 2
    codes = quantise(parameters, dies, held_at(middles), coarse_at(middles))
    return StaticTransfer(edges_v=edges, codes=codes)


def transitions(parameters, dies, previous_v=None):
    """T(1)..T(63) of each die in V, one row a die."""
    return static_transfer(parameters, dies, previous_v).transitions_v()


def missing_codes(parameters, dies):
    """True for each code (columns) that a die (rows) never gives."""
    return static_transfer(parameters, dies).missing_codes()

"""Coarse and fine comparator decisions, and the fine bank's lines from the tap multiplexer."""

import numpy as np

from .dies import COARSE_COUNT, FINE_COUNT, FREE


def coarse_taps_v(parameters):
    return parameters.taps_v[8 * np.arange(1, COARSE_COUNT + 1)]


def tap_grid_v(parameters):
    """Tap of fine j in segment s, as [s, j]."""
    segment, fine = np.meshgrid(np.arange(8), np.arange(FINE_COUNT), indexing="ij")
    return parameters.taps_v[8 * segment + fine]


def with_stuck(decisions, stuck):
    return np.where(stuck != FREE, stuck == 1, decisions)


def coarse_decisions(parameters, coarse_v, offset_v, stuck, noise_v=0.0):
    """Coarse thermometer (last axis 7) for the levels that the coarse strobe sees."""
    threshold_v = coarse_taps_v(parameters) + offset_v
    return with_stuck(coarse_v[..., None] > threshold_v + noise_v, stuck)


def fine_lines_v(parameters, segments):
    # Two hot segments short their taps through the multiplexer, so each line sits at their mean.
    hot = segments.astype(float)
    return (hot @ tap_grid_v(parameters)) / hot.sum(axis=-1, keepdims=True)


def kick_share(parameters, lines_v):
    """Share of (mean tap - held) that the fine capacitors leave on held at the strobe, by segment."""
    return np.interp(lines_v.mean(axis=-1, keepdims=True), parameters.kick_level_v, parameters.kick_share)


def kicked_held_v(parameters, lines_v, held_v):
    share = kick_share(parameters, lines_v)
    return held_v[..., None] + share * (lines_v.mean(axis=-1, keepdims=True) - held_v[..., None])


def fine_thresholds_v(parameters, lines_v, held_v, offset_v):
    held_v = held_v[..., None]
    return (
        lines_v
        + parameters.residue_constant_v
        + parameters.residue_self * (held_v - lines_v)
        + parameters.residue_common * (held_v - lines_v.mean(axis=-1, keepdims=True))
        + offset_v
    )


def fine_levels_v(parameters, lines_v, offset_v):
    """Held level at which each fine decision flips: kicked_held_v equal to fine_thresholds_v."""
    share = kick_share(parameters, lines_v)
    mean_v = lines_v.mean(axis=-1, keepdims=True)
    gain = 1.0 - share - parameters.residue_self - parameters.residue_common
    return (
        lines_v * (1.0 - parameters.residue_self)
        - (parameters.residue_common + share) * mean_v
        + parameters.residue_constant_v
        + offset_v
    ) / gain


def fine_decisions(parameters, lines_v, held_v, offset_v, stuck, noise_v=0.0):
    """Fine thermometer (last axis 9)."""
    threshold_v = fine_thresholds_v(parameters, lines_v, held_v, offset_v)
    return with_stuck(kicked_held_v(parameters, lines_v, held_v) > threshold_v + noise_v, stuck)

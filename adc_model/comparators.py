"""Coarse and fine comparator decisions, and the fine bank's lines from the tap multiplexer."""

import numpy as np

from .dies import COARSE_COUNT, FINE_COUNT, FREE


def coarse_taps_v(taps_v):
    """T8, T16 .. T56 of each ladder (last axis 65)."""
    return taps_v[..., 8 * np.arange(1, COARSE_COUNT + 1)]


def tap_grid_v(taps_v):
    """Tap of fine j in segment s, as [..., s, j]."""
    segment, fine = np.meshgrid(np.arange(8), np.arange(FINE_COUNT), indexing="ij")
    return taps_v[..., 8 * segment + fine]


def with_stuck(decisions, stuck):
    return np.where(stuck != FREE, stuck == 1, decisions)


def coarse_decisions(taps_v, coarse_v, offset_v, stuck, noise_v=0.0):
    """Coarse thermometer (last axis 7) for the levels that the coarse strobe sees."""
    threshold_v = coarse_taps_v(taps_v) + offset_v
    return with_stuck(coarse_v[..., None] > threshold_v + noise_v, stuck)


def fine_lines_v(taps_v, segments):
    """Fine lines (last axis 9) of each die's ladder (dies, 65) for its segments (dies, ..., 8)."""
    # Two hot segments short their taps through the multiplexer, so each line sits at their mean.
    hot = segments.astype(float)
    grid = tap_grid_v(taps_v)
    lines = np.matmul(hot.reshape(len(hot), -1, 8), grid).reshape(hot.shape[:-1] + (FINE_COUNT,))
    return lines / hot.sum(axis=-1, keepdims=True)


def kick_shares(parameters, lines_v):
    """Shares of (mean tap - held) that the fine capacitors leave on held at the strobe, for held
    pushed up (mean tap above held) and pulled down, each at the segment's mean tap."""
    mean_v = lines_v.mean(axis=-1, keepdims=True)
    return (np.interp(mean_v, parameters.kick_up_level_v, parameters.kick_up_share),
            np.interp(mean_v, parameters.kick_down_level_v, parameters.kick_down_share))


def kick_share(parameters, lines_v, held_v):
    """The share for each held level (last axis 1), by the sign of (mean tap - held)."""
    up, down = kick_shares(parameters, lines_v)
    return np.where(lines_v.mean(axis=-1, keepdims=True) > held_v[..., None], up, down)


def kicked_held_v(parameters, lines_v, held_v):
    share = kick_share(parameters, lines_v, held_v)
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
    """Held level at which each fine decision flips: kicked_held_v equal to fine_thresholds_v.

    Both sides rise with held and meet at the mean tap, so exactly one of the two solutions lies
    on its own side: the pushed-up one if it is below the mean tap, else the pulled-down one."""
    mean_v = lines_v.mean(axis=-1, keepdims=True)

    def level_v(share):
        gain = 1.0 - share - parameters.residue_self - parameters.residue_common
        return (
            lines_v * (1.0 - parameters.residue_self)
            - (parameters.residue_common + share) * mean_v
            + parameters.residue_constant_v
            + offset_v
        ) / gain

    up, down = kick_shares(parameters, lines_v)
    pushed_up_v = level_v(up)
    return np.where(pushed_up_v < mean_v, pushed_up_v, level_v(down))


def fine_decisions(parameters, lines_v, held_v, offset_v, stuck, noise_v=0.0):
    """Fine thermometer (last axis 9)."""
    threshold_v = fine_thresholds_v(parameters, lines_v, held_v, offset_v)
    return with_stuck(kicked_held_v(parameters, lines_v, held_v) > threshold_v + noise_v, stuck)

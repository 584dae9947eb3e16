"""Dies: the mismatch draws of each, stacked along the first axis."""

from dataclasses import dataclass, replace

import numpy as np

COARSE_COUNT = 7
FINE_COUNT = 9
COMPARATOR_COUNT = COARSE_COUNT + FINE_COUNT
COMPARATOR_NAMES = tuple(f"coarse {c}" for c in range(1, COARSE_COUNT + 1)) + tuple(
    f"fine {j}" for j in range(FINE_COUNT)
)
FREE = -1
LADDER_UNITS = 64
TEST_UNIT = 32


@dataclass(frozen=True)
class Dies:
    coarse_offset_v: np.ndarray  # (dies, 7), coarse c = 1..7
    fine_offset_v: np.ndarray  # (dies, 9), fine j = 0..8
    held_offset_v: np.ndarray  # (dies,)
    stuck: np.ndarray  # (dies, 16), FREE or the output it is stuck at, coarse first
    taps_v: np.ndarray  # (dies, 65), T0..T64 of each die's ladder
    c32_v: np.ndarray  # (dies,)

    def __len__(self):
        return len(self.held_offset_v)

    def replace(self, **changes):
        return replace(self, **changes)

    def fine_offset_rms_v(self):
        return np.sqrt(np.mean(self.fine_offset_v**2, axis=1))


def nominal_dies(parameters, count=1):
    return Dies(
        coarse_offset_v=np.full((count, COARSE_COUNT), parameters.coarse_offset_mean_v),
        fine_offset_v=np.tile(parameters.offset_mean_v + parameters.fine_position_v, (count, 1)),
        held_offset_v=np.zeros(count),
        stuck=np.full((count, COMPARATOR_COUNT), FREE, dtype=np.int8),
        taps_v=np.tile(parameters.taps_v, (count, 1)),
        c32_v=np.full(count, parameters.c32_v),
    )


def ladder_errors_v(parameters, draws):
    """Tap errors (dies, 65) and C32 errors (dies,) for unit draws (dies, 65) of unit sigma.

    Unit 32 is two halves of four resistors each, so a half carries half a unit with 1/sqrt(2) of
    its relative sigma. The draws are its units T0-T1 .. T31-T32, the two halves, then T33-T34 .. T63-T64."""
    size = np.r_[np.ones(TEST_UNIT), 0.5, 0.5, np.ones(LADDER_UNITS - TEST_UNIT - 1)]
    spread = np.r_[np.ones(TEST_UNIT), np.full(2, np.sqrt(0.5)), np.ones(LADDER_UNITS - TEST_UNIT - 1)]
    resistance = size * (1.0 + parameters.ladder_unit_sigma * spread * draws)
    ends = np.concatenate([np.zeros((len(draws), 1)), np.cumsum(resistance, axis=1)], axis=1)
    nominal = np.r_[0.0, np.cumsum(size)]
    error = (parameters.taps_v[-1] - parameters.taps_v[0]) * (ends / ends[:, -1:] - nominal / nominal[-1])
    # positions: T0..T32, C32, T33..T64
    return np.delete(error, TEST_UNIT + 1, axis=1), error[:, TEST_UNIT + 1]


def draw_dies(parameters, count, rng):
    draws = rng.standard_normal((count, COMPARATOR_COUNT + 1))
    coarse = parameters.coarse_offset_mean_v + parameters.coarse_offset_sigma_v * draws[:, :COARSE_COUNT]
    fine = parameters.offset_mean_v + parameters.fine_position_v + parameters.offset_sigma_v * draws[:, COARSE_COUNT:COMPARATOR_COUNT]
    # The ladder is drawn after the comparators, so that a model without ladder mismatch keeps their draws.
    tap_error_v, c32_error_v = ladder_errors_v(parameters, rng.standard_normal((count, LADDER_UNITS + 1)))
    return Dies(
        coarse_offset_v=coarse,
        fine_offset_v=fine,
        held_offset_v=parameters.hold_sigma_v * draws[:, COMPARATOR_COUNT],
        stuck=np.full((count, COMPARATOR_COUNT), FREE, dtype=np.int8),
        taps_v=parameters.taps_v + tap_error_v,
        c32_v=parameters.c32_v + c32_error_v,
    )

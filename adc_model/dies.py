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


@dataclass(frozen=True)
class Dies:
    coarse_offset_v: np.ndarray  # (dies, 7), coarse c = 1..7
    fine_offset_v: np.ndarray  # (dies, 9), fine j = 0..8
    held_offset_v: np.ndarray  # (dies,)
    stuck: np.ndarray  # (dies, 16), FREE or the output it is stuck at, coarse first

    def __len__(self):
        return len(self.held_offset_v)

    def replace(self, **changes):
        return replace(self, **changes)

    def fine_offset_rms_v(self):
        return np.sqrt(np.mean(self.fine_offset_v**2, axis=1))


def nominal_dies(parameters, count=1):
    return Dies(
        coarse_offset_v=np.full((count, COARSE_COUNT), parameters.coarse_offset_mean_v),
        fine_offset_v=np.full((count, FINE_COUNT), parameters.offset_mean_v),
        held_offset_v=np.zeros(count),
        stuck=np.full((count, COMPARATOR_COUNT), FREE, dtype=np.int8),
    )


def draw_dies(parameters, count, rng):
    draws = rng.standard_normal((count, COMPARATOR_COUNT + 1))
    means = np.r_[np.full(COARSE_COUNT, parameters.coarse_offset_mean_v), np.full(FINE_COUNT, parameters.offset_mean_v)]
    offsets = means + parameters.offset_sigma_v * draws[:, :COMPARATOR_COUNT]
    return Dies(
        coarse_offset_v=offsets[:, :COARSE_COUNT],
        fine_offset_v=offsets[:, COARSE_COUNT:],
        held_offset_v=parameters.hold_sigma_v * draws[:, COMPARATOR_COUNT],
        stuck=np.full((count, COMPARATOR_COUNT), FREE, dtype=np.int8),
    )

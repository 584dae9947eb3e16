"""Conversion of held levels and of input sequences into codes."""

import numpy as np

from . import front_end
from .comparators import coarse_decisions, fine_decisions, fine_lines_v
from .dies import COARSE_COUNT, COMPARATOR_COUNT
from .logic import encoder, segment_decoder

# conversions handled at once, to bound memory
BLOCK = 1 << 17


def quantise(parameters, dies, held_v, coarse_v, rng=None):
    """Codes of every die (rows) for its held levels and the levels that its coarse strobe sees.

    rng draws one comparator noise sample for each decision, and None leaves the noise out."""
    held_v = np.asarray(held_v, dtype=float)
    coarse_v = np.asarray(coarse_v, dtype=float)
    codes = np.empty(held_v.shape, dtype=np.int64)
    rows = max(1, BLOCK // max(1, held_v.shape[1]))
    for first in range(0, held_v.shape[0], rows):
        part = slice(first, first + rows)
        codes[part] = _quantise_rows(parameters, dies, part, held_v[part], coarse_v[part], rng)
    return codes


def _quantise_rows(parameters, dies, part, held_v, coarse_v, rng):
    stuck = dies.stuck[part, None, :]
    if rng is not None and parameters.noise_v_rms > 0:
        noise_v = rng.normal(0.0, parameters.noise_v_rms, held_v.shape + (COMPARATOR_COUNT,))
    else:
        noise_v = np.zeros(COMPARATOR_COUNT)

    # coarse bank and segment register
    taps_v = dies.taps_v[part]
    thermometer = coarse_decisions(
        taps_v[:, None, :], coarse_v, dies.coarse_offset_v[part, None, :], stuck[..., :COARSE_COUNT],
        noise_v[..., :COARSE_COUNT],
    )
    segments = segment_decoder(thermometer)

    # fine bank on the selected taps
    lines_v = fine_lines_v(taps_v, segments)
    fine = fine_decisions(
        parameters, lines_v, held_v, dies.fine_offset_v[part, None, :], stuck[..., COARSE_COUNT:],
        noise_v[..., COARSE_COUNT:],
    )
    return encoder(segments, fine)


def previous_inputs_v(inputs_v, previous_v=None):
    """The sample before each one. The first follows previous_v, or itself when that is None."""
    first = inputs_v[..., :1] if previous_v is None else np.broadcast_to(previous_v, inputs_v[..., :1].shape)
    return np.concatenate([first, inputs_v[..., :-1]], axis=-1)


def convert(parameters, dies, inputs_v, slopes_v_per_ns=0.0, previous_v=None, rng=None,
            comparator_noise=True, sampling_noise=True):
    """Codes of every die (rows) for a sequence of column samples (columns).

    inputs_v and slopes_v_per_ns hold one sequence for every die, or one a die. Without rng the
    converter is deterministic."""
    inputs_v = np.asarray(inputs_v, dtype=float)
    inputs_v = np.broadcast_to(inputs_v, (len(dies), inputs_v.shape[-1]))
    previous_v = previous_inputs_v(inputs_v, previous_v)

    held_v = front_end.column_held_v(parameters, dies, inputs_v, previous_v, slopes_v_per_ns)
    if rng is not None and sampling_noise:
        held_v = held_v + rng.normal(0.0, front_end.sampling_noise_v_rms(parameters), held_v.shape)
    coarse_v = held_v + front_end.coarse_settling_v(parameters, inputs_v, previous_v)

    return quantise(parameters, dies, held_v, coarse_v, rng if comparator_noise else None)

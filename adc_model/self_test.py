"""Start-up self-test: the code-32 tap through the test path, counted as rtl/sequencer.sv counts."""

from dataclasses import dataclass

import numpy as np

from . import front_end
from .converter import quantise

TEST_CODE = 32
TEST_LIMIT = 24


@dataclass(frozen=True)
class SelfTest:
    ready: np.ndarray  # (dies,)
    fault: np.ndarray
    conversions: np.ndarray  # conversions until ready or fault
    codes: np.ndarray  # (dies, 24), every conversion drawn even past the verdict


def sequencer_outcome(codes):
    """Ready, fault and conversions used, for the test codes of each die (rows) in order."""
    codes = np.atleast_2d(codes)
    dies = len(codes)
    ready = np.zeros(dies, dtype=bool)
    fault = np.zeros(dies, dtype=bool)
    conversions = np.zeros(dies, dtype=int)
    last_was_test_code = np.zeros(dies, dtype=bool)

    for tests in range(min(TEST_LIMIT, codes.shape[1])):
        running = ~(ready | fault)
        is_test_code = codes[:, tests] == TEST_CODE
        passes = running & is_test_code & last_was_test_code
        fault |= running & ~passes & (tests == TEST_LIMIT - 1)
        ready |= passes
        conversions[running] = tests + 1
        last_was_test_code = np.where(running, is_test_code, last_was_test_code)

    if np.any(~(ready | fault)):
        raise ValueError(f"{codes.shape[1]} test conversions end before the sequencer decides")
    return ready, fault, conversions


def self_test(parameters, dies, rng=None, sampling_noise=True):
    """Self-test of each die, with comparator noise and kT/C drawn from rng (None: both off)."""
    held_v = front_end.test_path_held_v(parameters, dies, TEST_LIMIT)
    if rng is not None and sampling_noise:
        held_v = held_v + rng.normal(0.0, front_end.sampling_noise_v_rms(parameters), held_v.shape)

    # The tap stays put, but held still steps from the amplifier's reference to it in every hold
    # phase, so the coarse strobe sees the same lag as for a column sample.
    coarse_v = held_v + front_end.coarse_settling_v(parameters, dies.c32_v[:, None], None)
    codes = quantise(parameters, dies, held_v, coarse_v, rng)
    ready, fault, conversions = sequencer_outcome(codes)
    return SelfTest(ready=ready, fault=fault, conversions=conversions, codes=codes)

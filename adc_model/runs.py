"""Runs over many dies: missing-code yield, SNDR after start-up and stuck comparator outputs."""

from dataclasses import dataclass

import numpy as np

from .converter import convert
from .dies import COMPARATOR_COUNT, COMPARATOR_NAMES, Dies, draw_dies, nominal_dies
from .self_test import SelfTest, self_test
from .spectrum import sine_input, sndr_db
from .transfer import missing_codes

SAMPLE_RATE_HZ = 25e6
SINE_CYCLES = 1949
SINE_SAMPLES = 4096
SINE_CENTRE_V = 0.4
SINE_AMPLITUDE_V = 0.295
# Half a sample step of phase keeps every sample off the code-32 transition at 0.4 V.
SINE_PHASE_RAD = np.pi / SINE_SAMPLES


def _streams(seed):
    dies, test, conversion = np.random.SeedSequence(seed).spawn(3)
    return np.random.default_rng(dies), np.random.default_rng(test), np.random.default_rng(conversion)


def lowest(values):
    """Index and value of the lowest entry. A NaN cannot be ranked and raises."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(np.isnan(values)):
        raise ValueError("cannot rank an empty list or one with NaN")
    index = int(np.argmin(values))
    return index, float(values[index])


def worst(errors):
    """Index and value of the entry farthest from zero, sign kept. A NaN cannot be ranked and raises."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or np.any(np.isnan(errors)):
        raise ValueError("cannot rank an empty list or one with NaN")
    index = int(np.argmax(np.abs(errors)))
    return index, float(errors[index])


@dataclass(frozen=True)
class YieldRun:
    dies: Dies
    self_test: SelfTest
    missing: np.ndarray  # (dies, 64)

    @property
    def good(self):
        return self.self_test.ready & ~self.missing.any(axis=1)

    @property
    def no_missing_code_pct(self):
        return 100.0 * np.mean(self.good)

    @property
    def fault_pct(self):
        return 100.0 * np.mean(self.self_test.fault)

    @property
    def missing_code_pct(self):
        return 100.0 * np.mean(self.missing.any(axis=1))


def yield_run(parameters, dies=1000, seed=1):
    die_rng, test_rng, _ = _streams(seed)
    drawn = draw_dies(parameters, dies, die_rng)
    return YieldRun(dies=drawn, self_test=self_test(parameters, drawn, test_rng), missing=missing_codes(parameters, drawn))


@dataclass(frozen=True)
class SndrRun:
    dies: Dies
    self_test: SelfTest
    die_sndr_db: np.ndarray
    codes: np.ndarray  # (dies, 4096)

    @property
    def lowest_die(self):
        return lowest(self.die_sndr_db)[0]

    @property
    def sndr_db(self):
        return lowest(self.die_sndr_db)[1]

    @property
    def offset_rms_v(self):
        return self.dies.fine_offset_rms_v()


def sndr_run(parameters, dies=100, seed=2, noise=True):
    """Every die converts the sine after its self-test, whether that passed or not."""
    die_rng, test_rng, conversion_rng = _streams(seed)
    drawn = draw_dies(parameters, dies, die_rng)
    test = self_test(parameters, drawn, test_rng if noise else None)

    inputs_v, slopes_v_per_ns = sine_input(
        SINE_CENTRE_V, SINE_AMPLITUDE_V, SINE_CYCLES, SINE_SAMPLES, SAMPLE_RATE_HZ, SINE_PHASE_RAD
    )
    # the last self-test conversion held C32
    codes = convert(
        parameters, drawn, inputs_v, slopes_v_per_ns, previous_v=drawn.c32_v[:, None],
        rng=conversion_rng if noise else None,
    )
    reconstructed_v = parameters.code_centre_v(codes)
    return SndrRun(dies=drawn, self_test=test, die_sndr_db=sndr_db(reconstructed_v, SINE_CYCLES), codes=codes)


@dataclass(frozen=True)
class StuckCase:
    comparator: str
    stuck_at: int
    fault: bool
    missing_codes: int


def stuck_outputs(parameters, seed=3):
    """Each comparator of the nominal die stuck at 0 and at 1: is the self-test's fault raised, and how
    many codes go missing."""
    cases = [(index, value) for index in range(COMPARATOR_COUNT) for value in (0, 1)]
    dies = nominal_dies(parameters, len(cases))
    stuck = dies.stuck.copy()
    for row, (index, value) in enumerate(cases):
        stuck[row, index] = value
    dies = dies.replace(stuck=stuck)

    _, test_rng, _ = _streams(seed)
    test = self_test(parameters, dies, test_rng)
    missing = missing_codes(parameters, dies).sum(axis=1)
    return [
        StuckCase(COMPARATOR_NAMES[index], value, bool(test.fault[row]), int(missing[row]))
        for row, (index, value) in enumerate(cases)
    ]

"""The staircase run: its schedule, and the count of wrong codes read from the converter's outputs."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import rawfile

LSB = 0.6 / 64
VREFL = 0.1
ENABLE_NS = 12.0
CLOCKS_PER_CONVERSION = 8
# The self-test needs two conversions when the first already reads 32, and one more for each that
# does not. The staircase starts after four, so that a die that needs a third or fourth still sees
# every code, while a later ready costs codes.
SELF_TEST_CONVERSIONS = 4
# Clock edges fall on whole periods and enable rises just before the third. The sequencer takes enable
# on that edge and the next, leaves reset one edge later, then waits 60 clocks and auto-zeroes for 80.
FIRST_TEST_CLOCKS = 2 + 3 + 60 + 80
CODE_BITS = 6
# The sequencer registers the encoder's Gray code at the end of a conversion and puts out its binary
# and valid one clock later; both are read in the middle of that clock.
READ_AFTER_CONVERSION_CLOCKS = 1.5


@dataclass(frozen=True)
class Schedule:
    period_ns: float
    codes: tuple

    @property
    def conversion_ns(self):
        return CLOCKS_PER_CONVERSION * self.period_ns

    @property
    def first_column_ns(self):
        """Start of the first conversion that samples the column."""
        return self.period_ns * (FIRST_TEST_CLOCKS + SELF_TEST_CONVERSIONS * CLOCKS_PER_CONVERSION)

    @property
    def stop_ns(self):
        return self.first_column_ns + (len(self.codes) + 1) * self.conversion_ns + 4 * self.period_ns

    def input_points(self):
        """(ns, V) of the column source: each code centre arrives in the hold phase of the conversion before."""
        points = [(0.0, centre(self.codes[0]))]
        for index, code in enumerate(self.codes[1:], start=1):
            change = self.first_column_ns + (index - 0.5) * self.conversion_ns
            points.append((change, points[-1][1]))
            points.append((change + 1.0, centre(code)))
        return points

    def read_times_ns(self):
        """Middle of the second clock of the conversion after each sample, where valid is high."""
        return [self.first_column_ns + (index + 1) * self.conversion_ns + READ_AFTER_CONVERSION_CLOCKS * self.period_ns for index in range(len(self.codes))]


def centre(code):
    return VREFL + (code + 0.5) * LSB


def ideal_code(volts):
    """The ideal 6-bit quantiser of the converter's range."""
    return int(np.clip(np.floor((volts - VREFL) / LSB), 0, 2**CODE_BITS - 1))


def rising():
    return tuple(range(2**CODE_BITS))


def read_codes(waves, times_ns):
    """(codes, valid flags) read from the output pins at each time, against half the supply."""
    for name in ["time", "v(vdda)", "v(valid)"] + [f"v(code{bit})" for bit in range(CODE_BITS)]:
        if name not in waves:
            raise rawfile.RawFileError(f"the raw file has no vector {name}")
    time = waves["time"]
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise rawfile.RawFileError("the time vector is not increasing")
    seconds = np.asarray(times_ns) * 1e-9
    if seconds.min() < time[0] or seconds.max() > time[-1]:
        raise rawfile.RawFileError(f"read times {seconds.min():.4g} to {seconds.max():.4g} s lie outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    threshold = 0.5 * np.interp(seconds, time, waves["v(vdda)"])
    codes = np.zeros(len(seconds), dtype=int)
    for bit in range(CODE_BITS):
        codes += (np.interp(seconds, time, waves[f"v(code{bit})"]) > threshold).astype(int) << bit
    valid = np.interp(seconds, time, waves["v(valid)"]) > threshold
    return codes, valid


def code_errors(waves, schedule):
    """Number of conversions whose code is wrong or not marked valid, with a line for each."""
    codes, valid = read_codes(waves, schedule.read_times_ns())
    misses = [f"code {expected}: read {code}{'' if flag else ', valid low'}"
              for expected, code, flag in zip(schedule.codes, codes, valid) if code != expected or not flag]
    return len(misses), misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count wrong codes of a staircase run.")
    parser.add_argument("--period-ns", type=float, required=True)
    parser.add_argument("--raw", default=None, help="default: staircase.raw in $SIGNOFF_DIR")
    parser.add_argument("--codes", type=int, nargs="*", help="the codes of a short run (default: all 64 in rising order)")
    arguments = parser.parse_args(argv)
    raw = Path(arguments.raw or Path(os.environ.get("SIGNOFF_DIR", "."), "staircase.raw"))
    schedule = Schedule(arguments.period_ns, tuple(arguments.codes) if arguments.codes else rising())
    try:
        errors, misses = code_errors(rawfile.read(raw), schedule)
    except rawfile.RawFileError as error:
        print(f"staircase: {error}", file=sys.stderr)
        return 1
    for line in misses:
        print(f"miss: {line}")
    print(f"code_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

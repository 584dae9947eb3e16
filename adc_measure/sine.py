"""Held samples of the track-and-hold sine run: a sine fit at the known frequency and what is left of it."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import rawfile

CONVERSION_NS = 40.0
HOLD_EDGE_NS = 15.0


@dataclass(frozen=True)
class SineRun:
    cycles: int
    samples: int
    first_ns: float
    read_ns: float

    @property
    def frequency_hz(self):
        return self.cycles / (self.samples * CONVERSION_NS * 1e-9)

    def read_times_ns(self):
        return self.first_ns + CONVERSION_NS * np.arange(self.samples) + self.read_ns

    def hold_times_ns(self):
        return self.first_ns + CONVERSION_NS * np.arange(self.samples) + HOLD_EDGE_NS


def fit(values, cycles):
    """Least-squares fit of offset + a cos + b sin at the known coherent frequency.

    Returns the fitted samples, the amplitude and the offset."""
    phase = 2 * np.pi * cycles * np.arange(len(values)) / len(values)
    basis = np.column_stack([np.ones(len(values)), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return basis @ coefficients, float(np.hypot(coefficients[1], coefficients[2])), float(coefficients[0])


def measure(waves, run):
    """Figures of the run: rms residual after the fit, SINAD, and the held error of each sample."""
    for name in ("time", "v(held)", "v(vin)"):
        if name not in waves:
            raise rawfile.RawFileError(f"the raw file has no vector {name}")
    time = waves["time"]
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise rawfile.RawFileError("the time vector is not increasing")
    if run.cycles <= 0 or run.cycles >= run.samples / 2 or np.gcd(run.cycles, run.samples) != 1:
        raise ValueError(f"{run.cycles} cycles in {run.samples} samples is not a coherent record")
    reads = run.read_times_ns() * 1e-9
    if reads[0] < time[0] or reads[-1] > time[-1]:
        raise rawfile.RawFileError(f"read times {reads[0]:.4g} to {reads[-1]:.4g} s lie outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")

    held = np.interp(reads, time, waves["v(held)"])
    sampled = np.interp(run.hold_times_ns() * 1e-9, time, waves["v(vin)"])
    fitted, amplitude, offset = fit(held, run.cycles)
    residual = held - fitted
    residual_rms = float(np.sqrt(np.mean(residual ** 2)))
    return {
        "residual_mv": 1e3 * residual_rms,
        "sinad_db": float(20 * np.log10(amplitude / np.sqrt(2) / residual_rms)) if residual_rms > 0 else float("inf"),
        "amplitude_mv": 1e3 * amplitude,
        "mean_mv": 1e3 * offset,
        "held": held,
        "held_error": held - sampled,
        "residual": residual,
        "sampled": sampled,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sine fit of the held samples of a track-and-hold run.")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--first-ns", type=float, required=True, help="start of the first measured conversion")
    parser.add_argument("--read-ns", type=float, required=True, help="where held is read within a conversion")
    parser.add_argument("--raw", default=None, help="default: track_hold_sine.raw in $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    raw = Path(arguments.raw or Path(os.environ.get("SIGNOFF_DIR", "."), "track_hold_sine.raw"))
    run = SineRun(arguments.cycles, arguments.samples, arguments.first_ns, arguments.read_ns)
    try:
        figures = measure(rawfile.read(raw), run)
    except (rawfile.RawFileError, ValueError) as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1

    # each sample's input, held error and residual, for the model's tracking term
    previous = np.roll(figures["sampled"], 1)
    for index in range(run.samples):
        print(f"sample {index}: input {figures['sampled'][index]:.6f} V, previous {previous[index]:.6f} V, "
              f"held error {1e3 * figures['held_error'][index]:+.4f} mV, residual {1e3 * figures['residual'][index]:+.4f} mV")
    for name in ("residual_mv", "sinad_db", "amplitude_mv", "mean_mv"):
        print(f"{name} = {figures[name]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

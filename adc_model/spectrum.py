"""Coherent sine input and the SNDR of a reconstructed record."""

import math

import numpy as np


def check_coherent(cycles, samples):
    if not 0 < cycles < samples / 2 or math.gcd(cycles, samples) != 1:
        raise ValueError(f"{cycles} cycles in {samples} samples is not a coherent record")


def sine_input(centre_v, amplitude_v, cycles, samples, sample_rate_hz, phase_rad=0.0):
    """Samples in V and their slopes in V/ns at each sampling instant."""
    check_coherent(cycles, samples)
    angle = 2 * np.pi * cycles * np.arange(samples) / samples + phase_rad
    frequency_hz = cycles * sample_rate_hz / samples
    slope_v_per_ns = amplitude_v * 2 * np.pi * frequency_hz * np.cos(angle) * 1e-9
    return centre_v + amplitude_v * np.sin(angle), slope_v_per_ns


def sndr_db(values, cycles):
    """SNDR of each record (last axis): the signal bin against every other bin but DC, rectangular window."""
    values = np.asarray(values, dtype=float)
    samples = values.shape[-1]
    check_coherent(cycles, samples)
    power = np.abs(np.fft.rfft(values, axis=-1)) ** 2
    # one-sided bins stand for two, except DC and Nyquist
    weight = np.full(power.shape[-1], 2.0)
    weight[0] = 1.0
    if samples % 2 == 0:
        weight[-1] = 1.0
    power = power * weight
    signal = power[..., cycles]
    rest = power[..., 1:].sum(axis=-1) - signal
    return 10 * np.log10(signal / rest)

"""Segment decoder and encoder, gate for gate as netlist/segment_decoder.spice and netlist/encoder.spice."""

import numpy as np


def _and2b(a_n, b):
    return ~a_n & b


def _nor(*inputs):
    return ~np.logical_or.reduce(inputs)


def _nand(*inputs):
    return ~np.logical_and.reduce(inputs)


def _a22oi(a1, a2, b1, b2):
    return ~((a1 & a2) | (b1 & b2))


def _a221oi(a1, a2, b1, b2, c1):
    return ~((a1 & a2) | (b1 & b2) | c1)


def segment_decoder(thermometer):
    """One-hot segments (last axis 8) from the registered coarse thermometer (last axis 7, coarse 1 first)."""
    level = [thermometer[..., c] for c in range(7)]
    valid = np.ones_like(level[0])
    segments = [_and2b(level[0], valid)]
    segments += [_and2b(level[s], level[s - 1]) for s in range(1, 7)]
    segments.append(level[6] & valid)
    return np.stack(segments, axis=-1)


def encoder(segments, fine):
    """Output code from the segment lines (last axis 8) and the fine outputs (last axis 9): the encoder's
    Gray code, turned into binary as the sequencer does after its register."""
    seg = [segments[..., s] for s in range(8)]
    rung = [fine[..., j] for j in range(9)]
    rung0_b = ~rung[0]
    rung8_b = ~rung[8]

    # fine 1 to 7
    gray0 = _and2b(rung[3], rung[1]) | _and2b(rung[7], rung[5])
    gray1 = _and2b(rung[6], rung[2])
    odd = seg[1] | seg[3] | seg[5] | seg[7]
    gray2 = rung[4] ^ odd

    # segment edges
    gray3 = _nand(
        _a22oi(seg[0], rung[8], seg[1], rung[0]),
        _a22oi(seg[2], rung8_b, seg[3], rung0_b),
        _a22oi(seg[4], rung[8], seg[5], rung[0]),
        _a22oi(seg[6], rung8_b, seg[7], rung0_b),
    )
    gray4 = _nand(
        _a22oi(seg[1], rung[8], seg[2], rung[0]),
        _a22oi(seg[5], rung8_b, seg[6], rung0_b),
        _nor(seg[3], seg[4]),
    )
    gray5 = _nand(_a22oi(seg[3], rung[8], seg[4], rung[0]), _nor(seg[5], seg[6], seg[7]))

    # binary after the register
    bits = [gray5]
    for gray in (gray4, gray3, gray2, gray1, gray0):
        bits.append(bits[-1] ^ gray)
    return sum(bit.astype(np.int64) << weight for weight, bit in enumerate(reversed(bits)))

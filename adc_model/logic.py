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
    """Output code from the segment lines (last axis 8) and the fine outputs (last axis 9)."""
    seg = [segments[..., s] for s in range(8)]
    rung = [fine[..., j] for j in range(9)]

    # thermometer edge
    edge = [None] + [_and2b(rung[k], rung[k - 1]) for k in range(1, 9)]

    # overrange
    below = _nor(rung[0], seg[0])
    above = rung[8] & seg[7]

    # low bits
    all_ones_b = _nor(edge[8], below, above)
    code0 = _nand(_nor(edge[2], edge[4], edge[6]), all_ones_b)
    code1 = _nand(_nor(edge[3], edge[4], edge[7]), all_ones_b)
    code2 = _nand(_nor(edge[5], edge[6], edge[7]), all_ones_b)

    # span of the fine result
    rung0_b = ~rung[0]
    rung8_b = ~rung[8]
    inside = _and2b(rung[8], rung[0])
    outside = ~_and2b(rung[8], rung[0])

    # high bits
    code3 = _nand(
        _a22oi(seg[0], rung[8], seg[1], inside),
        _a22oi(seg[2], outside, seg[3], inside),
        _a22oi(seg[4], outside, seg[5], inside),
        _a22oi(seg[6], outside, seg[7], rung[0]),
    )
    code4 = _nand(
        _a22oi(seg[1], rung[8], seg[2], rung[0]),
        _a22oi(seg[3], rung8_b, seg[4], rung0_b),
        _a221oi(seg[5], rung[8], seg[6], rung[0], seg[7]),
    )
    code5 = _nand(_a22oi(seg[3], rung[8], seg[4], rung[0]), _nor(seg[5], seg[6], seg[7]))

    bits = (code0, code1, code2, code3, code4, code5)
    return sum(bit.astype(np.int64) << weight for weight, bit in enumerate(bits))

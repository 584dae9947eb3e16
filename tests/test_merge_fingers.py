"""Joining the fingers of Magic's extraction: what is merged, what is kept and what is refused."""

from pathlib import Path

import pytest

from layout.merge_fingers import NetlistError, main, merge

CASE = Path(__file__).parent / "cases" / "fingers.spice"


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "XC"}


def params(words):
    return {key: float(value) for key, value in (word.split("=") for word in words if "=" in word)}


def test_parallel_fingers_become_one_device_with_summed_sizes():
    merged = devices(merge(CASE.read_text()))
    assert "X1" not in merged
    first = params(merged["X0"])
    assert merged["X0"][1:5] == ["a", "g", "s", "vss"]
    assert first["w"] == 2 and first["nf"] == 2
    # X1 is turned (its drain is X0's source), so its source area joins X0's drain area
    assert first["ad"] == pytest.approx(0.1 + 0.4) and first["as"] == pytest.approx(0.2 + 0.3)
    assert first["pd"] == pytest.approx(1 + 4) and first["ps"] == pytest.approx(2 + 3)


def test_other_nets_or_finger_widths_stay_apart():
    merged = devices(merge(CASE.read_text()))
    assert {"X2", "X3", "X4"} <= set(merged)
    assert params(merged["X4"])["nf"] == 1


def test_shorted_dummy_is_dropped_and_wiring_kept():
    merged = devices(merge(CASE.read_text()))
    assert "X5" not in merged
    assert {"X6", "C0", "C1"} <= set(merged)


def test_a_garbled_size_fails():
    with pytest.raises(NetlistError):
        merge(CASE.read_text().replace("w=2 ", "w=2u "))


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError):
        merge(CASE.read_text().replace(".ends cell", ""))


def test_a_missing_source_exits_nonzero(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1

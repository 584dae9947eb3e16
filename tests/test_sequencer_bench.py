from pathlib import Path

import pytest

from benches import sequencer_bench

CASES = Path(__file__).parent / "cases"


def test_passing_log_gives_both_figures():
    log = (CASES / "sequencer_good.log").read_text()
    assert sequencer_bench.parse_figures(log) == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("case, message", [
    ("sequencer_missing.log", "found 0"),
    ("sequencer_garbled.log", "unreadable line"),
])
def test_incomplete_log_is_an_error(case, message):
    with pytest.raises(ValueError, match=message):
        sequencer_bench.parse_figures((CASES / case).read_text())

import numpy as np
import pytest

from adc_measure import rawfile, staircase
from rawwriter import write

VDD = 1.8


def quantiser_waves(schedule, offset_volts=0.0, bit_order=None, valid_missing=(), step_ns=0.1):
    """Output pins of an ideal 6-bit quantiser that samples the column at each hold edge."""
    time_ns = np.arange(0.0, schedule.stop_ns, step_ns)
    input_times, input_volts = zip(*schedule.input_points())
    codes = np.zeros(len(time_ns), dtype=int)
    valid = np.zeros(len(time_ns))
    order = bit_order or list(range(6))
    for index in range(len(schedule.codes)):
        hold = schedule.first_column_ns + index * schedule.conversion_ns + 3 * schedule.period_ns
        sampled = np.interp(hold, input_times, input_volts) + offset_volts
        # code and valid come one clock after the conversion's end
        update = schedule.first_column_ns + (index + 1) * schedule.conversion_ns + schedule.period_ns
        codes[time_ns >= update] = staircase.ideal_code(sampled)
        if index not in valid_missing:
            valid[(time_ns >= update) & (time_ns < update + schedule.period_ns)] = VDD
    waves = {"time": time_ns * 1e-9, "v(vdda)": np.full(len(time_ns), VDD), "v(valid)": valid}
    for bit in range(6):
        waves[f"v(code{order[bit]})"] = VDD * ((codes >> bit) & 1)
    return waves


@pytest.fixture
def schedule():
    return staircase.Schedule(5.0, staircase.rising())


def test_ideal_quantiser_reads_every_code(schedule):
    assert staircase.code_errors(quantiser_waves(schedule), schedule)[0] == 0


def test_each_input_is_the_centre_of_its_code(schedule):
    times, volts = zip(*schedule.input_points())
    for index, code in enumerate(schedule.codes):
        hold = schedule.first_column_ns + index * schedule.conversion_ns + 3 * schedule.period_ns
        assert np.interp(hold, times, volts) == pytest.approx(0.1 + (code + 0.5) * 0.6 / 64)


def test_one_lsb_offset_misses_all_but_the_top_code(schedule):
    errors, misses = staircase.code_errors(quantiser_waves(schedule, offset_volts=0.6 / 64), schedule)
    assert errors == 63
    assert misses[0] == "code 0: read 1"


def test_half_lsb_less_a_little_is_still_right(schedule):
    assert staircase.code_errors(quantiser_waves(schedule, offset_volts=0.45 * 0.6 / 64), schedule)[0] == 0
    assert staircase.code_errors(quantiser_waves(schedule, offset_volts=-0.45 * 0.6 / 64), schedule)[0] == 0


def test_half_lsb_more_a_little_fails_every_code_once(schedule):
    assert staircase.code_errors(quantiser_waves(schedule, offset_volts=0.55 * 0.6 / 64), schedule)[0] == 63
    assert staircase.code_errors(quantiser_waves(schedule, offset_volts=-0.55 * 0.6 / 64), schedule)[0] == 63


def test_swapped_bits_are_caught(schedule):
    order = [5, 1, 2, 3, 4, 0]
    errors, _ = staircase.code_errors(quantiser_waves(schedule, bit_order=order), schedule)
    # codes whose bits 0 and 5 differ read wrong: half of them
    assert errors == 32


def test_missing_valid_counts(schedule):
    assert staircase.code_errors(quantiser_waves(schedule, valid_missing=(5, 40)), schedule)[0] == 2


def test_faster_clock_schedule_scales(schedule):
    fast = staircase.Schedule(25.0 / 6.0, staircase.rising())
    assert fast.first_column_ns == pytest.approx(schedule.first_column_ns * 5 / 6)
    assert staircase.code_errors(quantiser_waves(fast), fast)[0] == 0


@pytest.mark.parametrize("binary", [True, False])
def test_main_reads_raw_file(tmp_path, schedule, binary, capsys, monkeypatch):
    write(tmp_path / "staircase.raw", quantiser_waves(schedule, step_ns=1.0), binary=binary)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert staircase.main(["--period-ns", "5"]) == 0
    assert capsys.readouterr().out.strip().split("\n")[-1] == "code_errors = 0"


def test_main_fails_without_raw_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert staircase.main(["--period-ns", "5"]) == 1
    assert "code_errors" not in capsys.readouterr().out


def test_main_fails_on_missing_vector(tmp_path, schedule, capsys):
    waves = quantiser_waves(schedule, step_ns=1.0)
    del waves["v(code3)"]
    write(tmp_path / "cut.raw", waves)
    assert staircase.main(["--period-ns", "5", "--raw", str(tmp_path / "cut.raw")]) == 1


def test_read_outside_the_run_fails(schedule):
    waves = quantiser_waves(schedule)
    short = {name: values[: len(values) // 2] for name, values in waves.items()}
    with pytest.raises(rawfile.RawFileError):
        staircase.code_errors(short, schedule)

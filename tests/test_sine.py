import numpy as np
import pytest

from adc_measure import rawfile, sine
from rawwriter import write

RUN = sine.SineRun(cycles=61, samples=128, first_ns=80.0, read_ns=35.0)


def held_waves(second_harmonic=0.0, gain=1.0, offset=0.0, step_ns=0.5):
    """An ideal track-and-hold: held is the input at each hold edge, times a gain, plus a second harmonic."""
    time_ns = np.arange(0.0, RUN.first_ns + RUN.samples * sine.CONVERSION_NS + 40.0, step_ns)
    omega = 2 * np.pi * RUN.frequency_hz * 1e-9
    vin = 0.4 + 0.295 * np.sin(omega * time_ns)
    conversion = np.floor((time_ns - sine.HOLD_EDGE_NS) / sine.CONVERSION_NS)
    hold_ns = conversion * sine.CONVERSION_NS + sine.HOLD_EDGE_NS
    angle = omega * hold_ns
    held = 0.4 + offset + gain * 0.295 * np.sin(angle) + second_harmonic * np.cos(2 * angle)
    return {"time": time_ns * 1e-9, "v(vin)": vin, "v(held)": held}


def test_ideal_hold_leaves_no_residual():
    figures = sine.measure(held_waves(), RUN)
    assert figures["residual_mv"] < 1e-6
    assert figures["amplitude_mv"] == pytest.approx(295.0, rel=1e-6)
    assert np.max(np.abs(figures["held_error"])) < 1e-9


def test_second_harmonic_is_the_residual():
    figures = sine.measure(held_waves(second_harmonic=2e-3), RUN)
    assert figures["residual_mv"] == pytest.approx(2.0 / np.sqrt(2), rel=1e-3)
    assert figures["sinad_db"] == pytest.approx(20 * np.log10(0.295 / 2e-3), abs=0.01)


def test_gain_and_offset_are_not_distortion():
    figures = sine.measure(held_waves(gain=0.98, offset=1.5e-3), RUN)
    assert figures["residual_mv"] < 1e-6
    assert figures["mean_mv"] == pytest.approx(401.5, rel=1e-9)
    assert figures["amplitude_mv"] == pytest.approx(0.98 * 295.0, rel=1e-6)
    # the held error keeps the gain and the offset, with its sign
    assert np.mean(figures["held_error"]) == pytest.approx(1.5e-3, rel=1e-3)


def test_held_read_before_the_hold_edge_is_seen():
    early = sine.SineRun(RUN.cycles, RUN.samples, RUN.first_ns, read_ns=10.0)
    figures = sine.measure(held_waves(), early)
    assert np.sqrt(np.mean(figures["held_error"] ** 2)) > 0.1


def test_incoherent_record_is_refused():
    with pytest.raises(ValueError):
        sine.measure(held_waves(), sine.SineRun(64, 128, RUN.first_ns, RUN.read_ns))


def test_run_too_short_is_refused():
    waves = held_waves()
    cut = waves["time"] < 2e-6
    with pytest.raises(rawfile.RawFileError):
        sine.measure({name: values[cut] for name, values in waves.items()}, RUN)


def test_missing_raw_file_fails(tmp_path):
    assert sine.main(["--cycles", "61", "--samples", "128", "--first-ns", "80", "--read-ns", "35",
                      "--raw", str(tmp_path / "none.raw")]) == 1


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "track_hold_sine.raw"
    write(path, held_waves())
    path.write_bytes(path.read_bytes()[:-1000])
    assert sine.main(["--cycles", "61", "--samples", "128", "--first-ns", "80", "--read-ns", "35",
                      "--raw", str(path)]) == 1


def test_raw_file_without_held_fails(tmp_path):
    waves = held_waves()
    del waves["v(held)"]
    path = tmp_path / "track_hold_sine.raw"
    write(path, waves)
    assert sine.main(["--cycles", "61", "--samples", "128", "--first-ns", "80", "--read-ns", "35",
                      "--raw", str(path)]) == 1


def test_figures_printed(tmp_path, capsys):
    path = tmp_path / "track_hold_sine.raw"
    write(path, held_waves(second_harmonic=1e-3))
    assert sine.main(["--cycles", "61", "--samples", "128", "--first-ns", "80", "--read-ns", "35",
                      "--raw", str(path)]) == 0
    out = capsys.readouterr().out
    assert "residual_mv = 0.7071" in out
    assert out.count("sample ") == 128

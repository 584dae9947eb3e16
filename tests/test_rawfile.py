import subprocess
from pathlib import Path

import numpy as np
import pytest

from adc_measure import rawfile
from rawwriter import write


def sample_waves():
    time = np.linspace(0, 1e-8, 11)
    return {"time": time, "v(a)": np.sin(time * 1e8), "v(b)": 2 * time * 1e8}


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    waves = sample_waves()
    write(tmp_path / "x.raw", waves, binary=binary)
    read = rawfile.read(tmp_path / "x.raw")
    assert list(read) == ["time", "v(a)", "v(b)"]
    for name in waves:
        np.testing.assert_allclose(read[name], waves[name], rtol=1e-9, atol=1e-20)


def test_names_are_lower_case(tmp_path):
    waves = {"time": np.arange(3.0), "V(OUT)": np.ones(3)}
    write(tmp_path / "x.raw", waves)
    assert "v(out)" in rawfile.read(tmp_path / "x.raw")


def test_missing_file(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="no such raw file"):
        rawfile.read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    (tmp_path / "x.raw").write_bytes(b"")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "x.raw")


def test_cut_binary_data(tmp_path):
    write(tmp_path / "x.raw", sample_waves())
    data = (tmp_path / "x.raw").read_bytes()
    (tmp_path / "x.raw").write_bytes(data[:-12])
    with pytest.raises(rawfile.RawFileError, match="cut short"):
        rawfile.read(tmp_path / "x.raw")


def test_garbled_ascii_number(tmp_path):
    write(tmp_path / "x.raw", sample_waves(), binary=False)
    text = (tmp_path / "x.raw").read_text().replace("e-09", "e-0x", 1)
    (tmp_path / "x.raw").write_text(text)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "x.raw")


def test_header_without_counts(tmp_path):
    write(tmp_path / "x.raw", sample_waves())
    data = (tmp_path / "x.raw").read_bytes().replace(b"No. Points: 11\n", b"")
    (tmp_path / "x.raw").write_bytes(data)
    with pytest.raises(rawfile.RawFileError, match="point count"):
        rawfile.read(tmp_path / "x.raw")


def test_random_bytes(tmp_path):
    (tmp_path / "x.raw").write_bytes(bytes(range(256)) * 4)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "x.raw")


def test_nan_is_refused(tmp_path):
    waves = sample_waves()
    waves["v(a)"][3] = np.nan
    write(tmp_path / "x.raw", waves)
    with pytest.raises(rawfile.RawFileError, match="NaN"):
        rawfile.read(tmp_path / "x.raw")


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_reads_what_ngspice_writes(tmp_path, name):
    deck = Path(__file__).parent / "cases" / "rc_step.sp"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    waves = rawfile.read(tmp_path / name)
    assert set(waves) == {"time", "v(out)", "v(in)"}
    at_tau = np.interp(1e-6 + 1e-9, waves["time"], waves["v(out)"])
    assert at_tau == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert np.interp(3e-6, waves["time"], waves["v(out)"]) == pytest.approx(1 - np.exp(-3), abs=0.01)

# wrdata readers and the post step

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from keelgap import post
from keelgap.wrdata import InputFileError, read_ac, read_spectrum, read_sweep

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
GARBLED = ["empty.txt", "garbled_token.txt", "ragged_columns.txt", "falling_frequency.txt", "nan_value.txt"]

# RC network of tests/cases/rc_wrdata.sp: 1 kOhm from the supply, 10 kOhm and 1 nF to ground
R_PARALLEL = 1e3 * 10e3 / 11e3
CORNER_HZ = 1 / (2 * math.pi * R_PARALLEL * 1e-9)


def rc_noise_vrms(f_low, f_high):
    density = 4 * 1.380649e-23 * 300.15 * R_PARALLEL
    return math.sqrt(density * CORNER_HZ * (math.atan(f_high / CORNER_HZ) - math.atan(f_low / CORNER_HZ)))


# readers

def test_read_ac_gives_a_complex_response():
    freqs, response = read_ac(CASES / "rc_psrr_ac.txt")
    assert freqs[0] == 1.0 and np.all(np.diff(freqs) > 0)
    expected = (10 / 11) / (1 + 1j * freqs / CORNER_HZ)
    assert np.allclose(response, expected, rtol=1e-6)


def test_read_spectrum_of_the_rc_network():
    freqs, density = read_spectrum(CASES / "rc_noise_spectrum.txt")
    assert density[0] == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 * R_PARALLEL), rel=1e-4)


@pytest.mark.parametrize("name", GARBLED)
@pytest.mark.parametrize("reader", [read_ac, read_spectrum, read_sweep])
def test_readers_refuse_a_garbled_file(reader, name):
    with pytest.raises(InputFileError) as caught:
        reader(CASES / name)
    assert name in str(caught.value)
    assert isinstance(caught.value, ValueError)


def test_readers_refuse_a_missing_file(tmp_path):
    with pytest.raises(InputFileError, match="no such file"):
        read_spectrum(tmp_path / "absent.txt")


def test_reader_names_the_fault():
    with pytest.raises(InputFileError, match="not a number"):
        read_spectrum(CASES / "garbled_token.txt")
    with pytest.raises(InputFileError, match="columns"):
        read_spectrum(CASES / "ragged_columns.txt")
    with pytest.raises(InputFileError, match="does not increase"):
        read_spectrum(CASES / "falling_frequency.txt")
    with pytest.raises(InputFileError, match="empty"):
        read_spectrum(CASES / "empty.txt")
    with pytest.raises(InputFileError, match="columns"):
        read_ac(CASES / "rc_noise_spectrum.txt")


# post step

def run_post(figure, folder):
    return subprocess.run([sys.executable, "-m", "keelgap.post", figure], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def figure(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1, text
    return float(lines[0].split("=")[1])


@pytest.fixture
def rc_folder(tmp_path):
    (tmp_path / post.NOISE_FILE).write_text((CASES / "rc_noise_spectrum.txt").read_text())
    (tmp_path / post.PSRR_FILE).write_text((CASES / "rc_psrr_ac.txt").read_text())
    return tmp_path


def test_post_noise_of_the_rc_network(rc_folder):
    done = run_post("noise", rc_folder)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "vn_uvrms") == pytest.approx(rc_noise_vrms(10, 100e3) * 1e6, rel=2e-3)


def test_post_psrr_of_the_rc_network(rc_folder):
    done = run_post("psrr", rc_folder)
    assert done.returncode == 0, done.stderr
    expected = -20 * math.log10(abs((10 / 11) / (1 + 1j * 1e3 / CORNER_HZ)))
    assert figure(done.stdout, "psrr_1k_db") == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("name", ["noise", "psrr"])
def test_post_fails_on_a_missing_file(name, tmp_path):
    done = run_post(name, tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("name", ["noise", "psrr"])
def test_post_fails_on_a_garbled_file(name, tmp_path):
    target = post.NOISE_FILE if name == "noise" else post.PSRR_FILE
    (tmp_path / target).write_text((CASES / "garbled_token.txt").read_text())
    done = run_post(name, tmp_path)
    assert done.returncode != 0
    assert target in done.stderr


def test_post_fails_on_a_band_outside_the_data(tmp_path):
    (tmp_path / post.NOISE_FILE).write_text(" 1.0e+02  1.0e-08\n 1.0e+03  1.0e-08\n")
    done = run_post("noise", tmp_path)
    assert done.returncode != 0
    assert "outside" in done.stderr


def test_post_needs_its_folder():
    done = subprocess.run([sys.executable, "-m", "keelgap.post", "noise"], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr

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

def run_post(figure, folder, range_high="1.0"):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    if range_high is not None:
        environment["SIGNOFF_RANGE"] = range_high
    return subprocess.run([sys.executable, "-m", "keelgap.post", figure], cwd=ROOT, capture_output=True, text=True,
                          env=environment)


def figure(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1, text
    return float(lines[0].split("=")[1])


@pytest.fixture
def rc_folder(tmp_path):
    (tmp_path / post.NOISE_FILE).write_text((CASES / "rc_noise_spectrum.txt").read_text())
    (tmp_path / post.PSRR_FILE).write_text((CASES / "rc_psrr_ac.txt").read_text())
    write_point(tmp_path, 1.2, 1.2)
    return tmp_path


def write_point(folder, vout, expected):
    # wrdata of two scalars with one scale column, as the PSRR deck writes its operating point
    (folder / post.PSRR_POINT_FILE).write_text(f" {vout:.8e}  {vout:.8e}  {expected:.8e} \n")


def test_post_noise_of_the_rc_network(rc_folder):
    done = run_post("noise", rc_folder)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "vn_uvrms") == pytest.approx(rc_noise_vrms(10, 100e3) * 1e6, rel=2e-3)


def rc_psrr_db(frequency):
    return -20 * math.log10(abs((10 / 11) / (1 + 1j * frequency / CORNER_HZ)))


def test_post_psrr_of_the_rc_network(rc_folder):
    done = run_post("psrr", rc_folder)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "psrr_1k_db") == pytest.approx(rc_psrr_db(1e3), abs=1e-3)
    assert figure(done.stdout, "psrr_10k_db") == pytest.approx(rc_psrr_db(10e3), abs=1e-3)
    assert figure(done.stdout, "psrr_100k_db") == pytest.approx(rc_psrr_db(100e3), abs=1e-2)

    # The RC network rejects more at every higher frequency, so its floor is at 1 kHz
    assert figure(done.stdout, "psrr_floor_db") == pytest.approx(rc_psrr_db(1e3), abs=1e-3)
    assert figure(done.stdout, "psrr_floor_hz") == pytest.approx(1e3, rel=1e-6)


@pytest.mark.parametrize("vout", [0.0866, 1.1339, 1.2661, 1.79])
def test_post_psrr_claims_nothing_for_an_output_that_does_not_regulate(rc_folder, vout):
    print(f"checking an operating point at {vout} V against 1.2 V")
    write_point(rc_folder, vout, 1.2)
    done = run_post("psrr", rc_folder)
    assert done.returncode == 0, done.stderr
    assert "does not regulate" in done.stdout
    for name in ("psrr_1k_db", "psrr_10k_db", "psrr_100k_db", "psrr_floor_db"):
        assert figure(done.stdout, name) == 0


def test_post_psrr_measures_an_output_just_inside_regulation(rc_folder):
    # 4.9 % under the value expected at a code, either side of nominal
    for expected in (1.2 * (1 - 0.0021 * 16), 1.2 * (1 + 0.0021 * 15)):
        write_point(rc_folder, expected * 0.951, expected)
        done = run_post("psrr", rc_folder)
        assert done.returncode == 0, done.stderr
        assert figure(done.stdout, "psrr_1k_db") == pytest.approx(rc_psrr_db(1e3), abs=1e-3)


@pytest.mark.parametrize("text", ["", "1.2 1.2\n", "1.2 1.2 1.2\n1.2 1.2 1.2\n", "1.2 garbled 1.2\n", "1.2 1.2 0\n"])
def test_post_psrr_refuses_a_bad_operating_point(rc_folder, text):
    (rc_folder / post.PSRR_POINT_FILE).write_text(text)
    done = run_post("psrr", rc_folder)
    assert done.returncode != 0
    assert post.PSRR_POINT_FILE in done.stderr


def test_post_psrr_refuses_a_missing_operating_point(rc_folder):
    (rc_folder / post.PSRR_POINT_FILE).unlink()
    done = run_post("psrr", rc_folder)
    assert done.returncode != 0
    assert post.PSRR_POINT_FILE in done.stderr


def write_wave(path, time, vout, stimulus):
    path.write_text("".join(f" {a:.9e} {b:.9e} {c:.9e}\n" for a, b, c in zip(time, vout, stimulus)))


def stepped_wave(edges_at, levels, kicks_mv, tau=0.4e-6, end=85e-6):
    # A stimulus that moves between levels in 100 ns from each edge time, and an
    # output on 1.2 V that jumps by its kick at the end of each edge and decays
    time = np.arange(0, end + 1e-12, 10e-9)
    stimulus = np.full(time.size, float(levels[0]))
    vout = np.full(time.size, 1.2)
    for at, before, after, kick in zip(edges_at, levels, levels[1:], kicks_mv):
        stimulus += (after - before) * np.clip((time - at) / 0.1e-6, 0, 1)
        later = time >= at + 0.1e-6 - 1e-12
        vout[later] += 1e-3 * kick * np.exp(-(time[later] - at - 0.1e-6) / tau)
    return time, vout, stimulus


def test_post_supply_step_takes_each_direction(tmp_path):
    # The supply steps down first, as at 1.98 V, and the rising edge moves vout most
    time, vout, supply = stepped_wave([5e-6, 25e-6], [1.98, 1.88, 1.98], [-20, 35], end=45e-6)
    write_wave(tmp_path / post.SUPPLY_STEP_FILE, time, vout, supply)
    done = run_post("supply_step", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "supply_step_up_mv") == pytest.approx(35, rel=1e-6)
    assert figure(done.stdout, "supply_step_down_mv") == pytest.approx(20, rel=1e-6)
    assert figure(done.stdout, "supply_step_mv") == pytest.approx(35, rel=1e-6)


def test_post_load_takes_the_worst_edge(tmp_path):
    # Settling of a kick k mV with tau to 0.1 % of 0.9 V takes 0.1 us + tau*ln(k/0.9)
    kicks = [-30, 45, 25, -10]
    time, vout, current = stepped_wave([5e-6, 25e-6, 45e-6, 65e-6], [0, 20e-6, 0, -20e-6, 0], kicks)
    write_wave(tmp_path / post.LOAD_FILE, time, vout, current)
    done = run_post("load", tmp_path, range_high="0")
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "load_step_mv") == pytest.approx(45, rel=1e-6)
    assert figure(done.stdout, "load_settle_us") == pytest.approx(0.1 + 0.4 * math.log(45 / 0.9), rel=0.005)

    # The same output read on the 1.2 V range settles to a wider band
    done = run_post("load", tmp_path, range_high="1")
    assert figure(done.stdout, "load_settle_us") == pytest.approx(0.1 + 0.4 * math.log(45 / 1.2), rel=0.005)


def test_post_load_needs_four_edges(tmp_path):
    time, vout, current = stepped_wave([5e-6, 25e-6], [0, 20e-6, 0], [-30, 30])
    write_wave(tmp_path / post.LOAD_FILE, time, vout, current)
    done = run_post("load", tmp_path)
    assert done.returncode != 0
    assert "four load edges" in done.stderr


@pytest.mark.parametrize("name", ["supply_step", "load"])
def test_post_step_needs_the_range(name, tmp_path):
    time, vout, stimulus = stepped_wave([5e-6, 25e-6, 45e-6, 65e-6], [0, 1, 0, -1, 0], [10, 10, 10, 10])
    write_wave(tmp_path / (post.SUPPLY_STEP_FILE if name == "supply_step" else post.LOAD_FILE), time, vout, stimulus)
    done = run_post(name, tmp_path, range_high=None)
    assert done.returncode != 0
    assert "SIGNOFF_RANGE" in done.stderr


POST_FILES = {"noise": post.NOISE_FILE, "psrr": post.PSRR_FILE, "supply_step": post.SUPPLY_STEP_FILE,
              "load": post.LOAD_FILE}


@pytest.mark.parametrize("name", list(POST_FILES))
def test_post_fails_on_a_missing_file(name, tmp_path):
    # Give the PSRR step a regulating operating point, so that its sweep is what is missing
    if name == "psrr":
        write_point(tmp_path, 1.2, 1.2)
    done = run_post(name, tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert POST_FILES[name] in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("name", list(POST_FILES))
def test_post_fails_on_a_garbled_file(name, tmp_path):
    target = POST_FILES[name]
    if name == "psrr":
        write_point(tmp_path, 1.2, 1.2)
    (tmp_path / target).write_text((CASES / "garbled_token.txt").read_text())
    done = run_post(name, tmp_path)
    assert done.returncode != 0
    assert target in done.stderr
    assert " = " not in done.stdout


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

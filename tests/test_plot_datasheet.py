# Datasheet plots

import json
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent.parent))

from keelgap.measure import Curvature  # noqa: E402

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "scripts" / "plot_datasheet.py"
PLOTS = ["datasheet_vout_temperature.png", "datasheet_vout_code.png", "datasheet_model.png", "datasheet_noise.png",
         "datasheet_psrr.png", "datasheet_startup.png", "datasheet_startup_events.png", "datasheet_supply_step.png", "datasheet_load_step.png"]
CODE = 15
TEMPS = np.arange(-40.0, 125.1, 15.0)


def plot(*options):
    done = subprocess.run([sys.executable, str(SCRIPT), "--run", "synthetic run", *options],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def write_rows(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))


def stepped(edges_at, levels, end):
    # A stimulus that moves between levels in 100 ns, and an output on 1.2 V that jumps 20 mV the same way and decays
    time = np.linspace(0, end, int(round(end / 10e-9)) + 1)
    stimulus = np.full(time.size, float(levels[0]))
    vout = np.full(time.size, 1.2)
    for at, before, after in zip(edges_at, levels, levels[1:]):
        stimulus += (after - before) * np.clip((time - at) / 0.1e-6, 0, 1)
        later = time >= at
        vout[later] += 0.02 * np.sign(after - before) * np.exp(-(time[later] - at) / 0.5e-6)
    return zip(time, vout, stimulus)


def synthetic_run(folder):
    spec = folder / "spec"

    # Write the trim search, every code on the 1.2 V range and codes 15 and 16 on the 0.9 V range
    trim = spec / "trim" / "tt"
    points = [(1.8, 100 + code, 1.16 + 0.0025 * code) for code in range(32)]
    points += [(1.8, code, 0.75 * (1.16 + 0.0025 * code)) for code in (CODE, 16)]
    write_rows(trim / "op_27c.txt", points)
    (trim / "final.txt").write_text(f"{CODE}\n")
    for range_high, nominal in ((1, 1.2), (0, 0.9)):
        curve = nominal * (1 - 2e-7 * (TEMPS - 40) ** 2)
        write_rows(trim / f"sweep_r{range_high}_c{CODE:02d}.txt", zip(TEMPS, curve))

    # Write a model record with a flat buffer
    fits = {str(code): Curvature(1.139 + 1e-4 * code, 2.69e-4 + 8.5e-6 * (code - 16), 2.6e-4, 0.0)._asdict()
            for code in (0, 16, 31)}
    model = {"fits": fits, "divider": 0.655,
             "buffer": {"temps_c": [-40.0, 125.0], "gain": {"1": [1.5, 1.5], "0": [1.125, 1.125]},
                        "offset": {"1": [0.0, 0.0], "0": [0.0, 0.0]}},
             "offsets": {"amplifier_gain": -13.4, "buffer_gain": 1.5, "sigma_amplifier_v": 3.4e-4,
                         "sigma_buffer_v": 5e-4, "sigma_core_code": 1.2},
             "transistor_code": CODE, "transistor_vout": (1.2 * (1 - 2e-7 * (TEMPS - 40) ** 2)).tolist()}
    (spec / "model" / "tt").mkdir(parents=True)
    (spec / "model" / "tt" / "model.json").write_text(json.dumps(model))

    # Write a noise spectrum with a 1/f corner at 1 kHz
    freqs = np.logspace(1, 5, 81)
    write_rows(spec / "noise" / "tt" / "noise_spectrum.txt", zip(freqs, 200e-9 * np.sqrt(1 + 1e3 / freqs)))

    # Write a supply response with one pole at 1 kHz, and a start-up ramp
    freqs = np.logspace(1, 6, 101)
    response = 1e-3 / (1 + 1j * freqs / 1e3)
    time = np.linspace(0, 200e-6, 2001)
    vdd = 1.8 * np.clip(time / 10e-6, 0, 1)
    for range_high, nominal in ((1, 1.2), (0, 0.9)):
        write_rows(spec / "psrr" / f"tt_range_{range_high}" / "psrr_ac.txt", zip(freqs, response.real, response.imag))
        vout = np.minimum(vdd, nominal * np.clip((time - 2e-6) / 8e-6, 0, 1))
        write_rows(spec / "startup" / f"tt_range_{range_high}" / "startup_wave.txt", zip(time, vout, vdd))

    # Write start-up events whose output rises 1 % over its value after each event and decays
    time = np.linspace(0, 393e-6, 3931)
    events = (10e-6, 70.05e-6, 120.55e-6, 182e-6, 343e-6)
    vout = np.full(time.size, 1.2)
    for at in events:
        later = time >= at
        vout[later] += 0.012 * np.exp(-(time[later] - at) / 2e-6)
    vdd = np.full(time.size, 1.8)
    en = np.full(time.size, 1.8)
    write_rows(spec / "startup_events" / "tt_range_1" / "startup_events_wave.txt", zip(time, vout, vdd, en))

    # Write a supply step up and back, and load steps drawn and pushed in
    for range_high in (1, 0):
        write_rows(spec / "supply_step" / f"tt_range_{range_high}" / "supply_step_wave.txt",
                   stepped([5e-6, 25e-6], [1.8, 1.9, 1.8], 45e-6))
        write_rows(spec / "load" / f"tt_range_{range_high}" / "load_wave.txt",
                   stepped([5e-6, 25e-6, 45e-6, 65e-6], [0, 20e-6, 0, -20e-6, 0], 85e-6))


def test_missing_run_folder_is_refused(tmp_path):
    missing = tmp_path / "no_run"
    done = plot("--folder", str(missing), "--out", str(tmp_path / "doc"))
    assert done.returncode != 0
    assert str(missing) in done.stderr
    assert not (tmp_path / "doc").exists()


def test_synthetic_run_gives_every_plot(tmp_path):
    synthetic_run(tmp_path / "run")
    done = plot("--folder", str(tmp_path / "run"), "--out", str(tmp_path / "doc"))
    assert done.returncode == 0
    print("checking that each plot is a small PNG")
    for name in PLOTS:
        path = tmp_path / "doc" / name
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 100_000
        assert name in done.stdout


def test_garbled_spectrum_is_named(tmp_path):
    synthetic_run(tmp_path / "run")
    spectrum = tmp_path / "run" / "spec" / "noise" / "tt" / "noise_spectrum.txt"
    spectrum.write_text("1.0e1 2.0e-7\n1.1e1 garbled\n")
    done = plot("--folder", str(tmp_path / "run"), "--out", str(tmp_path / "doc"))
    assert done.returncode != 0
    assert str(spectrum) in done.stderr
    assert not (tmp_path / "doc").exists()


def test_missing_supply_step_is_named(tmp_path):
    synthetic_run(tmp_path / "run")
    wave = tmp_path / "run" / "spec" / "supply_step" / "tt_range_1" / "supply_step_wave.txt"
    wave.unlink()
    done = plot("--folder", str(tmp_path / "run"), "--out", str(tmp_path / "doc"))
    assert done.returncode != 0
    assert str(wave) in done.stderr
    assert not (tmp_path / "doc").exists()


def test_short_startup_events_are_named(tmp_path):
    synthetic_run(tmp_path / "run")
    wave = tmp_path / "run" / "spec" / "startup_events" / "tt_range_1" / "startup_events_wave.txt"
    wave.write_text("0.0 0.0 0.0 0.0\n1.0e-6 0.1 0.2 0.2\n")
    done = plot("--folder", str(tmp_path / "run"), "--out", str(tmp_path / "doc"))
    assert done.returncode != 0
    assert str(wave) in done.stderr
    assert not (tmp_path / "doc").exists()


def test_garbled_load_step_is_named(tmp_path):
    synthetic_run(tmp_path / "run")
    wave = tmp_path / "run" / "spec" / "load" / "tt_range_1" / "load_wave.txt"
    wave.write_text("0.0 1.2 0.0\n1.0e-8 garbled 0.0\n")
    done = plot("--folder", str(tmp_path / "run"), "--out", str(tmp_path / "doc"))
    assert done.returncode != 0
    assert str(wave) in done.stderr
    assert not (tmp_path / "doc").exists()


def test_load_step_with_missing_edges_is_named(tmp_path):
    synthetic_run(tmp_path / "run")
    wave = tmp_path / "run" / "spec" / "load" / "tt_range_1" / "load_wave.txt"
    write_rows(wave, stepped([5e-6, 25e-6], [0, 20e-6, 0], 45e-6))
    done = plot("--folder", str(tmp_path / "run"), "--out", str(tmp_path / "doc"))
    assert done.returncode != 0
    assert str(wave) in done.stderr
    assert "edges" in done.stderr

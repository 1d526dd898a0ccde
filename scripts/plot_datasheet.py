# Datasheet plots

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import FuncFormatter  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from keelgap.measure import integrated_noise_vrms, step_edges  # noqa: E402
from keelgap.model import from_parameters  # noqa: E402
from keelgap.wrdata import InputFileError, read_ac, read_spectrum, read_table  # noqa: E402

ORDER = ("tt", "ss_cold", "ff_hot", "ss_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "ss_hot": "tab:orange"}
SPARE_COLOURS = ("tab:green", "tab:purple", "tab:brown", "tab:olive", "tab:cyan")
RANGE_NAMES = {1: "1.2 V range", 0: "0.9 V range"}
BENCH_CODE = 16
NOISE_FROM_HZ = 10.0
RAMP_US = 10.0
STARTUP_SHOWN_US = 30.0
MODEL_LIMIT_MV = 1.5
PSRR_LIMITS_DB = ((1e3, 45.0), (10e3, 45.0), (100e3, 30.0))
PSRR_FLOOR = ((1e3, 10e6), 10.0)
STEP_RANGE = 1
STEP_SHOWN_US = (-0.5, 5.0)
SUPPLY_EDGES = {True: "VDD up 100 mV", False: "VDD down 100 mV"}
LOAD_EDGES = (("0 to 20 uA drawn", True), ("20 uA drawn to 0", False), ("0 to 20 uA pushed in", False),
              ("20 uA pushed in to 0", True))
# Events of the start-up events bench: title, start of the window, the event, end of the window (us)
EVENTS = (("10 us supply ramp", 0.0, 10.0, 60.0), ("EN rising on a live supply", 60.0, 70.05, 120.0),
          ("EN low for 0.5 us", 120.0, 120.55, 170.0), ("Supply dip to 0.9 V for 10 us", 170.0, 182.0, 232.0))
EVENT_SHOWN_US = (-12.0, 30.0)
SIZE_IN = (6.4, 4.0)
DPI = 100


def colour(corner, corners):
    if corner in COLOURS:
        return COLOURS[corner]
    spares = [name for name in corners if name not in COLOURS]
    return SPARE_COLOURS[spares.index(corner) % len(SPARE_COLOURS)]


def corner_order(names):
    return sorted(names, key=lambda name: (ORDER.index(name) if name in ORDER else len(ORDER), name))


def require_folder(path, what):
    if not path.is_dir():
        raise InputFileError(path, f"no such folder ({what})")


# Run folder readers

def trim_corners(spec):
    folder = spec / "trim"
    require_folder(folder, "the trim search of a signoff run")
    corners = [path.name for path in folder.iterdir() if path.is_dir() and "_sample_" not in path.name]
    if not corners:
        raise InputFileError(folder, "holds no corner folders")
    return corner_order(corners)


def read_code(path):
    try:
        words = path.read_text().split()
    except FileNotFoundError:
        raise InputFileError(path, "no such file") from None
    if len(words) != 1 or not words[0].isdigit() or int(words[0]) not in trim.CODES:
        raise InputFileError(path, f"holds no trim code from {trim.CODES[0]} to {trim.CODES[-1]}")
    return int(words[0])


def read_trim(folder):
    require_folder(folder, "trim search at one corner")
    code = read_code(folder / trim.FINAL)
    try:
        outputs, _ = trim.read_operating_points(folder)
    except trim.SearchFailed as error:
        raise InputFileError(folder / trim.OPERATING_POINTS, str(error)) from None
    curves = {r: read_temperature_sweep(folder, r, code) for r in (1, 0)}
    return {"code": code, "outputs": outputs, "curves": curves}


def read_temperature_sweep(folder, range_high, code):
    try:
        return trim.TEMPS, trim.read_curve(folder, range_high, code)
    except trim.SearchFailed as error:
        raise InputFileError(folder / trim.sweep_file(range_high, code), str(error)) from None


def read_model(folder):
    path = folder / "model.json"
    try:
        parameters = json.loads(path.read_text())
        model, _ = from_parameters(parameters)
        code = int(parameters["transistor_code"])
        transistors = np.asarray(parameters["transistor_vout"], dtype=float)
    except FileNotFoundError:
        raise InputFileError(path, "no such file") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise InputFileError(path, f"is not a model bench's record ({error})") from None
    if transistors.shape != trim.TEMPS.shape:
        raise InputFileError(path, f"holds {transistors.size} transistor outputs, expected {trim.TEMPS.size}")
    return {"code": code, "transistors": transistors, "model": model.vout(code, 1, trim.TEMPS)}


def read_noise(folder):
    path = folder / "noise_spectrum.txt"
    freqs, density = read_spectrum(path)

    # Integrate from 10 Hz up to each point
    try:
        total = [integrated_noise_vrms(freqs, density, NOISE_FROM_HZ, f) for f in freqs[1:]]
    except ValueError as error:
        raise InputFileError(path, str(error)) from None
    return freqs, density, np.array([0.0, *total])


def read_psrr(folder):
    path = folder / "psrr_ac.txt"
    freqs, response = read_ac(path)
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise InputFileError(path, "the response is zero at some frequency")
    return freqs, -20 * np.log10(magnitude)


def read_steps(path, count):
    # Cut the output around each edge that the bench's stimulus column shows, as a change from its value there
    table = read_table(path, 3)
    time, vout, stimulus = table[:, 0], table[:, 1], table[:, 2]
    try:
        edges = step_edges(time, stimulus, vout, 1e-3)
    except ValueError as error:
        raise InputFileError(path, str(error)) from None
    if len(edges) != count:
        raise InputFileError(path, f"holds {len(edges)} edges, expected {count}")
    responses = []
    for edge in edges:
        shown = (time >= edge.start_s + STEP_SHOWN_US[0] * 1e-6) & (time <= edge.start_s + STEP_SHOWN_US[1] * 1e-6)
        before = np.interp(edge.start_s, time, vout)
        responses.append((edge.rising, (time[shown] - edge.start_s) * 1e6, (vout[shown] - before) * 1e3))
    return responses


def read_supply_step(folder):
    path = folder / "supply_step_wave.txt"
    responses = read_steps(path, 2)
    if responses[0][0] == responses[1][0]:
        raise InputFileError(path, "the supply does not step both up and down")
    return {rising: (time_us, change_mv) for rising, time_us, change_mv in responses}


def read_load_step(folder):
    path = folder / "load_wave.txt"
    responses = read_steps(path, len(LOAD_EDGES))
    if [rising for rising, _, _ in responses] != [rising for _, rising in LOAD_EDGES]:
        raise InputFileError(path, "the load does not step from drawn to pushed in")
    return [(time_us, change_mv) for _, time_us, change_mv in responses]


def read_startup(folder):
    # With wr_singlescale set, wrdata writes one time column ahead of v(vout) and v(vdd)
    table = read_table(folder / "startup_wave.txt", 3)
    return table[:, 0] * 1e6, table[:, 1], table[:, 2]


def read_startup_events(folder):
    # One time column ahead of v(vout), v(vdd) and v(en)
    path = folder / "startup_events_wave.txt"
    table = read_table(path, 4)
    time_us = table[:, 0] * 1e6
    if time_us[-1] < EVENTS[-1][3]:
        raise InputFileError(path, f"ends at {time_us[-1]:.1f} us, before the last event's window")
    return time_us, table[:, 1], table[:, 2]


def read_run(folder, startup_folder):
    spec = folder / "spec"
    require_folder(folder, "signoff run")
    require_folder(spec, "signoff run")
    corners = trim_corners(spec)
    print(f"plot_datasheet: reading {folder} at {', '.join(corners)}")

    run = {"corners": corners, "trim": {}, "model": {}, "noise": {}, "psrr": {}, "startup": {}, "supply_step": {},
           "load_step": {}, "events": {}}
    for corner in corners:
        run["trim"][corner] = read_trim(spec / "trim" / corner)
        run["model"][corner] = read_model(spec / "model" / corner)
        run["noise"][corner] = read_noise(spec / "noise" / corner)
        for range_high in (1, 0):
            run["psrr"][corner, range_high] = read_psrr(spec / "psrr" / f"{corner}_range_{range_high}")
        run["supply_step"][corner] = read_supply_step(spec / "supply_step" / f"{corner}_range_{STEP_RANGE}")
        run["load_step"][corner] = read_load_step(spec / "load" / f"{corner}_range_{STEP_RANGE}")
        run["events"][corner] = read_startup_events(spec / "startup_events" / f"{corner}_range_{STEP_RANGE}")

    # Take the start-up at every corner that wrote its waveform, and insist on tt
    startup = startup_folder / "spec" / "startup"
    for corner in corners:
        written = [(startup / f"{corner}_range_{r}" / "startup_wave.txt").exists() for r in (1, 0)]
        if corner == "tt" or any(written):
            for range_high in (1, 0):
                run["startup"][corner, range_high] = read_startup(startup / f"{corner}_range_{range_high}")
    if not run["startup"]:
        raise InputFileError(startup, "holds no startup_wave.txt at any corner")
    return run


# Plots

def figure(columns=1):
    return plt.subplots(1, columns, figsize=SIZE_IN, dpi=DPI, squeeze=False)


def decade_labels(value, position):
    return f"{value:g}"


def minor_labels(value, position):
    mantissa = value / 10 ** np.floor(np.log10(value))
    return f"{value:g}" if round(mantissa) in (2, 5) else ""


def finish(fig, axes, run_text, title, path, legend=None):
    fig.suptitle(title, fontsize=10)
    bottom = 0.04
    if legend:
        handles, labels = legend
        fig.legend(handles, labels, loc="lower center", bbox_to_anchor=(0.5, 0.04), ncol=len(labels), fontsize=7,
                   frameon=False)
        bottom = 0.11
    for axis in axes.flat:
        axis.grid(True, which="major", alpha=0.4)
        axis.grid(True, which="minor", alpha=0.15)
        axis.tick_params(which="both", labelsize=8)
        axis.xaxis.label.set_size(8)
        axis.yaxis.label.set_size(8)
        axis.title.set_size(9)
    fig.text(0.01, 0.01, run_text, fontsize=7, color="dimgray")
    fig.tight_layout(rect=(0, bottom, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"plot_datasheet: wrote {path} ({path.stat().st_size // 1024} KB)")


def plot_temperature(run, run_text, path):
    fig, axes = figure(2)
    for column, range_high in enumerate((1, 0)):
        axis = axes[0, column]
        for corner in run["corners"]:
            found = run["trim"][corner]
            axis.plot(*found["curves"][range_high], marker="o", markersize=3,
                      color=colour(corner, run["corners"]), label=f"{corner}, code {found['code']}")
        axis.set_title(RANGE_NAMES[range_high])
        axis.set_xlabel("Temperature (C)")
        axis.set_ylabel("VOUT (V)")
        axis.set_xticks(np.arange(-40, 126, 40))
        axis.ticklabel_format(axis="y", useOffset=False)
    finish(fig, axes, run_text, "Output voltage after trim", path, axes[0, 0].get_legend_handles_labels())


def plot_model(run, run_text, path):
    fig, axes = figure(2)
    for corner in run["corners"]:
        found = run["model"][corner]
        shade = colour(corner, run["corners"])
        axes[0, 0].plot(trim.TEMPS, found["transistors"], linestyle="none", marker="o", markersize=3, color=shade,
                        label=f"{corner}, code {found['code']}")
        axes[0, 0].plot(trim.TEMPS, found["model"], color=shade, linewidth=1)
        axes[0, 1].plot(trim.TEMPS, (found["model"] - found["transistors"]) * 1e3, marker="o", markersize=3,
                        color=shade)
    for limit in (-MODEL_LIMIT_MV, MODEL_LIMIT_MV):
        axes[0, 1].axhline(limit, color="gray", linestyle="--", linewidth=0.8)
    axes[0, 0].set_title("Transistors (dots) and model (lines)")
    axes[0, 0].set_ylabel("VOUT (V)")
    axes[0, 0].ticklabel_format(axis="y", useOffset=False)
    axes[0, 1].set_title("Model less transistors")
    axes[0, 1].set_ylabel("Difference (mV)")
    for axis in axes.flat:
        axis.set_xlabel("Temperature (C)")
        axis.set_xticks(np.arange(-40, 126, 40))
    finish(fig, axes, run_text, "Model against transistors at the trimmed code, 1.2 V range", path,
           axes[0, 0].get_legend_handles_labels())


def plot_code(run, run_text, path):
    fig, axes = figure()
    axis = axes[0, 0]
    for corner in run["corners"]:
        found = run["trim"][corner]
        shade = colour(corner, run["corners"])
        axis.plot(trim.CODES, found["outputs"][1], marker="o", markersize=3, color=shade, label=corner)
        axis.plot(found["code"], found["outputs"][1][found["code"]], marker="o", markersize=8,
                  markerfacecolor="none", color=shade)
    axis.axhline(trim.NOMINAL[1], color="gray", linestyle=":", linewidth=1)
    axis.set_xlabel("Trim code")
    axis.set_ylabel("VOUT at 27 C (V)")
    axis.set_xticks(np.arange(0, 32, 4))
    axis.legend(fontsize=7, title="circled: chosen code", title_fontsize=7)
    finish(fig, axes, run_text, "Output voltage against trim code, 1.2 V range, 27 C", path)


def plot_noise(run, run_text, path):
    fig, axes = figure(2)
    for corner in run["corners"]:
        freqs, density, total = run["noise"][corner]
        shade = colour(corner, run["corners"])
        axes[0, 0].loglog(freqs, density * 1e9, color=shade, label=corner)
        axes[0, 1].semilogx(freqs, total * 1e6, color=shade, label=corner)
    axes[0, 0].set_ylabel("Noise density (nV/√Hz)")
    axes[0, 0].yaxis.set_major_formatter(FuncFormatter(decade_labels))
    axes[0, 0].yaxis.set_minor_formatter(FuncFormatter(minor_labels))
    axes[0, 1].set_ylabel(f"Integrated noise from {NOISE_FROM_HZ:g} Hz (uVrms)")
    for axis in axes.flat:
        axis.set_xlabel("Frequency (Hz)")
    finish(fig, axes, run_text, f"Output noise, 1.2 V range, code {BENCH_CODE}", path,
           axes[0, 0].get_legend_handles_labels())


def plot_psrr(run, run_text, path):
    fig, axes = figure()
    axis = axes[0, 0]
    for corner in run["corners"]:
        shade = colour(corner, run["corners"])
        for range_high, style in ((1, "-"), (0, "--")):
            freqs, rejection = run["psrr"][corner, range_high]
            label = f"{corner}, {RANGE_NAMES[range_high]}"
            axis.semilogx(freqs, rejection, color=shade, linestyle=style, linewidth=1, label=label)
    (floor_from, floor_to), floor_db = PSRR_FLOOR
    axis.plot([floor_from, floor_to], [floor_db, floor_db], color="gray", linestyle=":", linewidth=1)
    axis.plot(*zip(*PSRR_LIMITS_DB), color="gray", linestyle="none", marker="v", markersize=5, label="limits")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.legend(fontsize=6, ncol=3)
    finish(fig, axes, run_text, f"Power supply rejection, code {BENCH_CODE}", path)


def step_figure(columns, rows=1):
    fig, axes = plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, squeeze=False, sharey=True)
    for axis in axes.flat:
        axis.axvline(0, color="gray", linestyle="--", linewidth=0.8)
        axis.axhline(0, color="gray", linestyle=":", linewidth=0.8)
        axis.set_xlim(*STEP_SHOWN_US)
    for axis in axes[-1, :]:
        axis.set_xlabel("Time from the edge (us)")
    for axis in axes[:, 0]:
        axis.set_ylabel("VOUT change (mV)")
    return fig, axes


def plot_supply_step(run, run_text, path):
    fig, axes = step_figure(2)
    for column, rising in enumerate((True, False)):
        axis = axes[0, column]
        for corner in run["corners"]:
            axis.plot(*run["supply_step"][corner][rising], color=colour(corner, run["corners"]), linewidth=1,
                      label=corner)
        axis.set_title(SUPPLY_EDGES[rising])
    finish(fig, axes, run_text, f"Supply step with 100 ns edges, {RANGE_NAMES[STEP_RANGE]}, code {BENCH_CODE}", path,
           axes[0, 0].get_legend_handles_labels())


def plot_load_step(run, run_text, path):
    fig, axes = step_figure(2, 2)
    for index, (title, _) in enumerate(LOAD_EDGES):
        axis = axes.flat[index]
        for corner in run["corners"]:
            axis.plot(*run["load_step"][corner][index], color=colour(corner, run["corners"]), linewidth=1,
                      label=corner)
        axis.set_title(title)
    finish(fig, axes, run_text, f"Load step with 100 ns edges, {RANGE_NAMES[STEP_RANGE]}, code {BENCH_CODE}", path,
           axes[0, 0].get_legend_handles_labels())


def plot_startup(run, run_text, path):
    fig, axes = figure(2)
    corners = [corner for corner in run["corners"] if (corner, 1) in run["startup"]]
    for column, range_high in enumerate((1, 0)):
        axis = axes[0, column]
        for corner in corners:
            time_us, vout, vdd = run["startup"][corner, range_high]
            shown = time_us <= STARTUP_SHOWN_US
            shade = colour(corner, run["corners"])
            axis.plot(time_us[shown], vout[shown], color=shade, label=corner)
            axis.plot(time_us[shown], vdd[shown], color=shade, linestyle=":", linewidth=1)
        axis.axvline(RAMP_US, color="gray", linestyle="--", linewidth=0.8)
        axis.set_title(RANGE_NAMES[range_high])
        axis.set_xlabel("Time (us)")
        axis.set_ylabel("VOUT, VDD (V)")
        axis.set_xlim(0, STARTUP_SHOWN_US)
    handles, labels = axes[0, 0].get_legend_handles_labels()
    handles.append(Line2D([], [], color="gray", linestyle=":", linewidth=1))
    labels.append("VDD")
    finish(fig, axes, run_text, f"Start-up on a {RAMP_US:g} us supply ramp, code {BENCH_CODE}", path, (handles, labels))


def plot_startup_events(run, run_text, path):
    fig, axes = plt.subplots(2, 2, figsize=(6.4, 5.2), dpi=DPI, squeeze=False, sharey=True)
    for axis, (title, start, event, end) in zip(axes.flat, EVENTS):
        for corner in run["corners"]:
            time_us, vout, vdd = run["events"][corner]
            window = (time_us >= start) & (time_us <= end)
            shown = window & (time_us - event >= EVENT_SHOWN_US[0]) & (time_us - event <= EVENT_SHOWN_US[1])
            shade = colour(corner, run["corners"])
            axis.plot(time_us[shown] - event, vout[shown], color=shade, linewidth=1, label=corner)
            axis.plot(time_us[shown] - event, vdd[shown], color=shade, linestyle=":", linewidth=0.8)

            # Mark VOUT's peak in the window against its value at the window's end
            final = vout[window][-1]
            peak = int(np.argmax(np.where(window, vout, -np.inf)))
            axis.plot(time_us[peak] - event, vout[peak], marker="o", markersize=3, color=shade)
            axis.annotate(f"{100 * (vout[peak] / final - 1):+.1f} %", (time_us[peak] - event, vout[peak]),
                          textcoords="offset points", xytext=(3, 2), fontsize=6, color=shade)
        axis.axvline(0, color="gray", linestyle="--", linewidth=0.8)
        axis.set_title(title)
        axis.set_xlim(*EVENT_SHOWN_US)
    for axis in axes[-1, :]:
        axis.set_xlabel("Time from the event (us)")
    for axis in axes[:, 0]:
        axis.set_ylabel("VOUT, VDD (V)")
    handles, labels = axes[0, 0].get_legend_handles_labels()
    handles.append(Line2D([], [], color="gray", linestyle=":", linewidth=1))
    labels.append("VDD")
    finish(fig, axes, run_text, f"Start-up events, {RANGE_NAMES[STEP_RANGE]}, code {BENCH_CODE}, peak of VOUT marked",
           path, (handles, labels))


PLOTS = (
    ("datasheet_vout_temperature.png", plot_temperature),
    ("datasheet_vout_code.png", plot_code),
    ("datasheet_model.png", plot_model),
    ("datasheet_noise.png", plot_noise),
    ("datasheet_psrr.png", plot_psrr),
    ("datasheet_startup.png", plot_startup),
    ("datasheet_startup_events.png", plot_startup_events),
    ("datasheet_supply_step.png", plot_supply_step),
    ("datasheet_load_step.png", plot_load_step),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the datasheet curves from a signoff run.")
    parser.add_argument("--run", required=True, help="footer line naming the run, such as its commit")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "signoff" / "keelgap",
                        help="signoff run folder (default build/signoff/keelgap)")
    parser.add_argument("--startup-folder", type=Path,
                        help="run folder of the start-up waveforms, such as build/signoff/keelgap.sim.startup "
                             "(default the run folder)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files (default doc)")
    args = parser.parse_args(argv)

    # Read every input before the first plot, so a bad file leaves doc untouched
    try:
        run = read_run(args.folder, args.startup_folder or args.folder)
    except (InputFileError, ValueError) as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for name, plot in PLOTS:
        plot(run, args.run, args.out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())

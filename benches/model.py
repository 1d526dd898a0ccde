#!/usr/bin/env python3
# Model bench

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))

import spread  # noqa: E402
import trim  # noqa: E402
from keelgap.measure import box_tc_ppm, integrated_noise_vrms  # noqa: E402
from keelgap.noise import device_path, device_totals, read_totals  # noqa: E402
from keelgap.model import (NOISE_BAND_HZ, BufferTransfer, CoreModel, Offsets, ReferenceModel,  # noqa: E402
                           output_noise_vrms, to_parameters, untrimmed_sigma_v, worst_difference_v)
from keelgap.wrdata import InputFileError, read_spectrum, read_table  # noqa: E402

TEMPS = trim.TEMPS
CODES = trim.CODES
FIT_CODES = (0, 16, 31)
REVIEW_CODES = (0, 8, 16, 24, 31)
OFFSET_STEP_V = 1e-3
BUFFER_INPUTS_V = (0.78, 0.82)
OFFSET_TEMP_C = 27.0
DRAWS = 20
NOISE_SWEEP = "dec 20 10 100k"
NOISE_GROUPS = {"xamp": "amplifier", "xres": "resistors", "xpnp": "pnp", "xstart": "startup", "xbias": "bias"}
CORE_CELLS = {"amplifier": ["kg_error_amp", "kg_bias"], "core": ["kg_pnp_array", "kg_core_res"]}

CORE_SWEEP = "core_c{:02d}.txt"
CORE_START = "core_start.txt"
CORE_NODESETS = "core_nodesets{}.inc"
CORE_OFFSET = "core_offset.txt"
CORE_NOISE = "core_noise.txt"
CORE_NOISE_TOTALS = "core_noise_totals.txt"
BUFFER_POINTS = "buffer_points.txt"
BUFFER_NOISE = "buffer_noise.txt"
DRAWN = "draws_{}.txt"
PARAMETERS = "model.json"


class BenchFailed(Exception):
    pass


# Decks

def supply_lines(vdd):
    return [f"vsupply supply 0 dc {vdd}", f"rsupply supply vdd {trim.SUPPLY_OHMS}",
            f"ven en_drive 0 dc {vdd}", f"ren en_drive en {trim.PIN_OHMS}"]


def core_deck(header, cells, vdd, code, control):
    # The blocks are wired as in the top, with a probe source for the
    # amplifier's offset in series with its non-inverting input.
    lines = ["* Keelgap core for the model", f".include {header}", f".include {cells}", "", *supply_lines(vdd)]
    for bit, level in zip(trim.BITS, trim.code_levels(code, vdd)):
        lines += [f"v{bit} {bit}_drive 0 dc {level}", f"r{bit} {bit}_drive {bit} {trim.PIN_OHMS}"]
    lines += ["xpnp e1 e8 0 kg_pnp_array",
              "xres vbg e1 e8 inp_tap inn vtap trim4 trim3 trim2 trim1 trim0 vbg 0 kg_core_res",
              "vos inp_tap inp dc 0 ac 1",
              "xamp inp inn vbg kick nbias nflat pflat en vdd 0 kg_error_amp",
              "xstart vbg kick en vdd 0 kg_startup",
              "xbias vtap nbias nflat pflat en vdd 0 kg_bias", ""]
    return "\n".join(lines + control + [".end"]) + "\n"


def buffer_deck(header, cells, vdd, nbias, control):
    # The source resistors are silent, because the core's noise at vtap
    # already holds the divider's and the bias is not a noise path here.
    lines = ["* Keelgap output buffer for the model", f".include {header}", f".include {cells}", "",
             *supply_lines(vdd),
             f"vrange range_drive 0 dc {vdd}", f"rrange range_drive range {trim.PIN_OHMS}",
             f"vin vin_drive 0 dc {np.mean(BUFFER_INPUTS_V)} ac 1", f"rin vin_drive vin {trim.PIN_OHMS} noisy=0",
             f"vnbias nbias_drive 0 dc {nbias:.6f}", f"rnbias nbias_drive nbias {trim.PIN_OHMS} noisy=0",
             "xbuf vin vout vout range nbias en vdd 0 kg_buffer", "cload vout 0 10p", ""]
    return "\n".join(lines + control + [".end"]) + "\n"


def noise_files(spectrum, totals=None):
    # A noise run leaves its integrated plot current, with the densities one
    # plot back; their numbers depend on the analyses that ran before.
    lines = [f"print all > {totals}"] if totals else []
    return lines + ["setplot previous", f"wrdata {spectrum} onoise_spectrum"]


def mismatch_header(header):
    # Switch the kit's mismatch on and take the seed from setseed, because a
    # seed in .option is read again at every reload and would repeat one draw.
    text = Path(header).read_text()
    text, switched = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1", text, flags=re.I | re.M)
    if switched != 1:
        raise BenchFailed(f"{header} sets MC_MM_SWITCH {switched} times, expected once")
    return re.sub(r"(^\.option.*?)\s+seed\s*=\s*\d+", r"\1", text, flags=re.I | re.M)


def draws_control(name, probe, newton=False):
    # Reload the circuit for every seed, because a reset keeps the last draw.
    # A core draw starts from the nominal core's nodesets and tries Newton first.
    first = [] if newton else ["option noopiter"]
    lines = [".control", "set appendwrite", "set wr_singlescale"]
    for seed in range(1, DRAWS + 1):
        lines += [f"echo model draw {name} {seed}", f"setseed {seed}", "mc_source", *first, "option klu",
                  f"option temp={OFFSET_TEMP_C:g}", "op", *trim.stop_unless_done(f"draw {seed} of {name}"),
                  f"let point = {seed}", f"wrdata {DRAWN.format(name)} point {probe}"]
    return lines + [".endc"]


# Runs

def core_control(vdd, corner_temp, with_offsets):
    # Run the noise before KLU is chosen, because ngspice has no noise
    # analysis with KLU.
    lines = [".control", "set appendwrite", "set wr_singlescale", "option noopiter"]
    if with_offsets:
        lines += ["echo model core noise", *trim.code_setting(trim.MID_CODE, vdd), f"option temp={corner_temp:g}",
                  f"noise v(vtap) vos {NOISE_SWEEP} 1", *trim.stop_unless_done("core noise"), *noise_files(CORE_NOISE, CORE_NOISE_TOTALS),
                  "destroy all",
                  "echo model core offset", f"option temp={OFFSET_TEMP_C:g}"]
        for point, offset in enumerate((0.0, OFFSET_STEP_V)):
            lines += [f"alter vos dc={offset}", "op", *trim.stop_unless_done(f"core offset {offset} V"),
                      f"let point = {point}", f"wrdata {CORE_OFFSET} point v(vtap)"]
        lines.append("alter vos dc=0")

    # Keep the middle code's solution, from which the sweeps start as in the trim search
    lines += ["option klu", "echo model core start", *trim.code_setting(trim.MID_CODE, vdd), "destroy all",
              "option temp=27", "op", *trim.stop_unless_done("core start"), f"print all > {CORE_START}"]
    return lines + [".endc"]


def core_points(vdd):
    lines = []
    for code in FIT_CODES:
        where = f"core point code {code}"
        lines += [f"echo model {where}", *trim.code_setting(code, vdd), "destroy all", "option temp=27", "op",
                  *trim.stop_unless_done(where), f"print all > {trim.TREE_FILE.format(code)}"]
    return lines


def core_sweep(vdd, code, cold):
    where = f"core sweep code {code}"
    lines = [f"echo model {where}", *trim.code_setting(code, vdd)]
    if cold:
        lines += ["destroy all", f"option temp={TEMPS[0]:g}", "op", *trim.stop_unless_done(f"core cold point code {code}"),
                  f"print all > {trim.COLD_POINT}"]
    return lines + ["destroy all", f"dc temp {TEMPS[0]:g} {TEMPS[-1]:g} {trim.STEP:g}", *trim.stop_unless_done(where),
                    f"wrdata {CORE_SWEEP.format(code)} v(vbg) v(vtap) v(nflat)"]


def buffer_control(nbias_at, corner_temp, vdd):
    lines = [".control", "set appendwrite", "set wr_singlescale"]
    for index, temp in enumerate(TEMPS):
        lines += [f"echo model buffer at {temp:g} C", f"option temp={temp:g}",
                  f"alter vnbias dc={nbias_at(temp):.6f}"]
        for range_high in (1, 0):
            lines.append(f"alter vrange dc={vdd if range_high else 0}")
            for level, vin in enumerate(BUFFER_INPUTS_V):
                lines += [f"alter vin dc={vin}", "op", *trim.stop_unless_done(f"buffer at {temp:g} C, range {range_high}"),
                          f"let point = {100 * index + 10 * range_high + level}",
                          f"wrdata {BUFFER_POINTS} point v(vout)"]
    lines += ["echo model buffer noise", "destroy all", f"option temp={corner_temp:g}",
              f"alter vnbias dc={nbias_at(corner_temp):.6f}", f"alter vrange dc={vdd}",
              f"alter vin dc={np.mean(BUFFER_INPUTS_V)}", f"noise v(vout) vin {NOISE_SWEEP}", *trim.stop_unless_done("buffer noise"),
              *noise_files(BUFFER_NOISE)]
    return lines + [".endc"]


def simulate(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    trim.run_deck(folder, f"{name}.sp", f"{name}.log")


# Results on disk

def read_core_sweep(path):
    """Temperature, vbg, vtap and the buffer's bias (nflat) of one core sweep."""
    table = read_table(path, 4)
    if table.shape[0] != TEMPS.size or not np.allclose(table[:, 0], TEMPS, rtol=0, atol=1e-6):
        raise InputFileError(path, f"holds {table.shape[0]} temperatures, expected {TEMPS.size} from -40 to 125 C")
    if table[:, 1].min() < 1.0:
        raise InputFileError(path, f"vbg falls to {table[:, 1].min():.3f} V, so the core does not regulate")
    return table[:, 1], table[:, 2], table[:, 3]


def read_points(path, expected):
    """Operating points written as (scale, point, value), keyed by point, each exactly once."""
    table = read_table(path, 3, increasing=False)
    found = {}
    for point, value in table[:, 1:]:
        key = int(round(point))
        if key in found:
            raise InputFileError(path, f"point {key} was written twice")
        found[key] = value
    missing = sorted(set(expected) - set(found))
    if missing:
        raise InputFileError(path, f"{len(missing)} points are missing, first {missing[0]}")
    return found


def read_draws(path):
    found = read_points(path, range(1, DRAWS + 1))
    if len(found) != DRAWS:
        raise InputFileError(path, f"holds {len(found)} draws, expected {DRAWS}")
    return np.array([found[seed] for seed in range(1, DRAWS + 1)])


def read_noise_groups(path):
    """Integrated noise of each block, in V rms, from a 'print all' of the noise2 plot."""
    totals = read_totals(path)
    groups = {name: 0.0 for name in [*NOISE_GROUPS.values(), "bench"]}
    for name, vrms in device_totals(totals).items():
        blocks = [NOISE_GROUPS[token] for token in device_path(name).split(".") if token in NOISE_GROUPS]
        groups[blocks[0] if blocks else "bench"] += vrms ** 2

    # Refuse a breakdown that misses part of the total
    covered = sum(groups.values()) / totals["onoise_total"] ** 2
    if abs(covered - 1) > 0.01:
        raise InputFileError(path, f"the devices cover {covered * 100:.1f} % of the total noise power")
    return {name: float(np.sqrt(power)) for name, power in groups.items()}


# Model from the block runs

def fit_core(folder):
    vbg, vtap, nbias = {}, {}, {}
    for code in FIT_CODES:
        vbg[code], vtap[code], nbias[code] = read_core_sweep(folder / CORE_SWEEP.format(code))
    core = CoreModel.from_sweeps(TEMPS, vbg)
    ratios = np.concatenate([vtap[code] / vbg[code] for code in FIT_CODES])
    spread_ppm = float((ratios.max() - ratios.min()) / ratios.mean() * 1e6)
    return core, float(ratios.mean()), spread_ppm, nbias[trim.MID_CODE]


def fit_buffer(folder):
    points = {(index, range_high, level): 100 * index + 10 * range_high + level
              for index in range(TEMPS.size) for range_high in (1, 0) for level in (0, 1)}
    found = read_points(folder / BUFFER_POINTS, points.values())
    outputs = {range_high: [[found[points[index, range_high, level]] for level in (0, 1)]
                            for index in range(TEMPS.size)] for range_high in (1, 0)}
    return BufferTransfer.from_points(TEMPS, BUFFER_INPUTS_V, outputs)


def fit_offsets(folder, model):
    found = read_points(folder / CORE_OFFSET, [0, 1])
    amplifier_gain = (found[1] - found[0]) / OFFSET_STEP_V / model.divider
    if not np.isfinite(amplifier_gain) or abs(amplifier_gain) < 1:
        raise BenchFailed(f"vbg moves {amplifier_gain:.3g} V per volt of amplifier offset, so the loop does not hold")
    step_vbg = float(model.core.voltage(trim.MID_CODE + 0.5, OFFSET_TEMP_C) - model.core.voltage(trim.MID_CODE - 0.5, OFFSET_TEMP_C))
    buffer_gain = float(model.buffer.gain_at(1, OFFSET_TEMP_C))
    return Offsets(
        amplifier_gain=float(amplifier_gain),
        buffer_gain=buffer_gain,
        sigma_amplifier_v=float(np.std(read_draws(folder / DRAWN.format("amplifier")), ddof=1) / abs(amplifier_gain * model.divider)),
        sigma_buffer_v=float(np.std(read_draws(folder / DRAWN.format("buffer")), ddof=1) / abs(buffer_gain)),
        sigma_core_code=float(np.std(read_draws(folder / DRAWN.format("core")), ddof=1) / abs(model.divider * step_vbg)),
    )


def fit_noise(folder, model, corner_temp):
    freqs, core_density = read_spectrum(folder / CORE_NOISE)
    buffer_freqs, buffer_density = read_spectrum(folder / BUFFER_NOISE)
    if buffer_freqs.shape != freqs.shape or not np.allclose(buffer_freqs, freqs, rtol=1e-6):
        raise BenchFailed("the core's and the buffer's noise runs are at different frequencies")
    gain = float(model.buffer.gain_at(1, corner_temp))
    noise = {"total": output_noise_vrms(freqs, core_density, buffer_density, gain),
             "buffer": integrated_noise_vrms(freqs, buffer_density, *NOISE_BAND_HZ)}
    for name, vrms in read_noise_groups(folder / CORE_NOISE_TOTALS).items():
        noise[name] = gain * vrms
    return noise


# Transistors

def transistor_curves(folder, header, cells, vdd, codes):
    """VOUT over temperature on the 1.2 V range at each code, from the whole reference, seeded as the trim search is."""
    folder.mkdir(exist_ok=True)
    trim.write_spiceinit(folder)
    trim.seed(folder, header, cells, vdd, "start", trim.start_point(vdd), trim.START_POINT)
    rest, tree = trim.start_nodesets(folder)
    curves, _ = trim.seeded_curves(folder, header, cells, vdd, codes, rest, tree)
    return curves


# Bench

def with_nodesets(deck, nodesets):
    return deck.replace(".control", f".include {nodesets}\n.control", 1)


def run_core(folder, header, cells, vdd, corner_temp, with_offsets):
    print("simulating the core at codes " + " ".join(map(str, FIT_CODES)), flush=True)
    simulate(folder, "core", core_deck(header, cells, vdd, trim.MID_CODE, core_control(vdd, corner_temp, with_offsets)))

    # Start each sweep from its own code's solution, as the trim search does
    for path in [folder / trim.COLD_POINT, *(folder / trim.TREE_FILE.format(code) for code in FIT_CODES)]:
        path.unlink(missing_ok=True)
    rest, tree = trim.start_nodesets(folder, top="", point=CORE_START)
    # The probe source splits the tree's non-inverting output into inp_tap and inp
    tree.append("inp_tap")
    rest.pop("inp_tap")
    trim.write_nodesets(folder / CORE_NODESETS.format(""), rest)
    tight = trim.control(core_points(vdd))
    simulate(folder, "core_points", with_nodesets(core_deck(header, cells, vdd, trim.MID_CODE, tight), CORE_NODESETS.format("")))
    cold = None
    for code in (trim.MID_CODE, *[code for code in FIT_CODES if code != trim.MID_CODE]):
        nodesets = CORE_NODESETS.format(f"_c{code:02d}")
        trim.write_nodesets(folder / nodesets, trim.sweep_nodesets(folder, cold or rest, tree, code))
        deck = core_deck(header, cells, vdd, code, trim.control(core_sweep(vdd, code, cold is None)))
        simulate(folder, f"core_sweep_c{code:02d}", with_nodesets(deck, nodesets))
        if cold is None:
            cold, _ = trim.cold_nodesets(folder, top="")


def run_blocks(folder, header, cells, vdd, corner_temp, nbias):
    nbias_at = lambda temp: float(np.interp(temp, TEMPS, nbias))  # noqa: E731
    print("simulating the buffer", flush=True)
    simulate(folder, "buffer", buffer_deck(header, cells, vdd, nbias_at(OFFSET_TEMP_C), buffer_control(nbias_at, corner_temp, vdd)))

    # Draw mismatch in one block at a time
    drawn = mismatch_header(header)
    (folder / "header_mismatch.spice").write_text(drawn)
    text = Path(cells).read_text()
    for name, kept in CORE_CELLS.items():
        print(f"drawing {DRAWS} mismatch samples of the {name}", flush=True)
        (folder / f"cells_{name}.spice").write_text(spread.silence_others(text, kept))
        deck = core_deck(folder / "header_mismatch.spice", folder / f"cells_{name}.spice", vdd, trim.MID_CODE,
                         draws_control(name, "v(vtap)", True))
        simulate(folder, f"draws_{name}", with_nodesets(deck, CORE_NODESETS.format("")))
    print(f"drawing {DRAWS} mismatch samples of the buffer", flush=True)
    (folder / "cells_buffer.spice").write_text(spread.silence_others(text, ["kg_buffer"]))
    simulate(folder, "draws_buffer", buffer_deck(folder / "header_mismatch.spice", folder / "cells_buffer.spice", vdd,
                                                 nbias_at(OFFSET_TEMP_C), draws_control("buffer", "v(vout)")))


def report(name, value, digits=6):
    if not np.isfinite(value):
        raise BenchFailed(f"{name} is not a number")
    print(f"{name} = {value:.{digits}g}")


def report_fit(core):
    # Kelvin too, so that a row can hold an inflection below 0 C to a limit
    for code in FIT_CODES:
        report(f"t_inf_code{code}_c", core.curvature(code).t_inf_c)
        report(f"t_inf_code{code}_k", core.curvature(code).t_inf_k)


def bench(folder, header, cells, vdd, corner_temp, review):
    run_core(folder, header, cells, vdd, corner_temp, True)
    core, divider, divider_spread_ppm, nbias = fit_core(folder)
    run_blocks(folder, header, cells, vdd, corner_temp, nbias)
    model = ReferenceModel(core, divider, fit_buffer(folder))
    offsets = fit_offsets(folder, model)
    noise = fit_noise(folder, model, corner_temp)

    # Run the transistor search's rule on the whole reference
    print("running the trim search on the whole reference", flush=True)
    search_folder = folder / "search"
    search_folder.mkdir(exist_ok=True)
    found = trim.search(search_folder, header, cells, vdd)
    code = int(found["trim_code"])
    transistors = trim.read_curve(search_folder, 1, code)

    # Compare at the transistors' code
    error = worst_difference_v(TEMPS, model.vout(code, 1, TEMPS), TEMPS, transistors)
    own = model.choose(CODES, TEMPS)
    curvature = core.curvature(code)
    sigma, shares = untrimmed_sigma_v(offsets, model.vout_per_vbg(1), model.code_step_v(trim.MID_CODE))
    print(f"model at code {code}: " + " ".join(f"{value:.5f}" for value in model.vout(code, 1, TEMPS)))
    print(f"transistors at code {code}: " + " ".join(f"{value:.5f}" for value in transistors))

    report("vref_error_mv", error * 1e3)
    print(f"transistor_code = {code}")
    print(f"model_code = {own.code}")
    print(f"code_difference = {own.code - code}")
    report("model_tc_1v2_ppm", box_tc_ppm(TEMPS, model.vout(own.code, 1, TEMPS)))
    report("a_v", curvature.a)
    report("b_uv_per_k", curvature.b * 1e6)
    report("c_uv_per_k", curvature.c * 1e6)
    report("t_inf_c", curvature.t_inf_c)
    report_fit(core)
    report("divider_ratio", divider)
    report("divider_spread_ppm", divider_spread_ppm)
    for range_high, name in ((1, "1v2"), (0, "0v9")):
        report(f"buffer_gain_{name}", float(model.buffer.gain_at(range_high, OFFSET_TEMP_C)))
    report("code_step_mv", model.code_step_v(trim.MID_CODE) * 1e3)
    report("offset_gain", offsets.amplifier_gain * model.vout_per_vbg(1))
    report("sigma_amplifier_offset_mv", offsets.sigma_amplifier_v * 1e3)
    report("sigma_buffer_offset_mv", offsets.sigma_buffer_v * 1e3)
    report("sigma_core_codes", offsets.sigma_core_code)
    report("untrimmed_sigma_mv", sigma * 1e3)
    for name, share in shares.items():
        report(f"untrimmed_sigma_{name}_mv", share * 1e3)
    for name, vrms in noise.items():
        report("noise_uv" if name == "total" else f"noise_{name}_uv", vrms * 1e6)

    # Compare at more codes for the review
    errors = {}
    if review:
        print("sweeping the whole reference at codes " + " ".join(map(str, REVIEW_CODES)), flush=True)
        for review_code, curve in transistor_curves(folder / "review", header, cells, vdd, REVIEW_CODES).items():
            errors[review_code] = worst_difference_v(TEMPS, model.vout(review_code, 1, TEMPS), TEMPS, curve)
            report(f"vref_error_code{review_code}_mv", errors[review_code] * 1e3)

    # Keep the parameters for the model's own records
    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"),
        **to_parameters(model, offsets),
        "temps_c": TEMPS.tolist(),
        "noise_vrms": noise,
        "transistor_code": code,
        "transistor_vout": transistors.tolist(),
        "model_code": own.code,
        "vref_error_v": error,
        "review_errors_v": {str(c): e for c, e in errors.items()},
    }
    (folder / PARAMETERS).write_text(json.dumps(parameters, indent=1) + "\n")


def fit_only(folder, header, cells, vdd, corner_temp):
    run_core(folder, header, cells, vdd, corner_temp, False)
    core, *_ = fit_core(folder)
    for code in FIT_CODES:
        a, b, c, _ = core.fits[code]
        print(f"code {code}: a = {a:.6f} V, b = {b * 1e6:.3f} uV/K, c = {c * 1e6:.3f} uV/K")
    report_fit(core)


def main(argv):
    parser = argparse.ArgumentParser(description="Fit the reference model to its blocks and compare it with the transistors.")
    parser.add_argument("--fit", action="store_true", help="fit the core alone and print its inflections")
    args = parser.parse_args(argv)
    try:
        folder, header, cells, vdd = trim.signoff_inputs()
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    review = os.environ.get("SIGNOFF_REVIEW", "0") not in ("", "0")
    print(f"model at corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, supply {vdd} V, {corner_temp:g} C")
    trim.write_spiceinit(folder)

    try:
        if args.fit:
            fit_only(folder, header, cells, vdd, corner_temp)
        else:
            bench(folder, header, cells, vdd, corner_temp, review)
    except (BenchFailed, trim.SearchFailed, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu time {trim.cpu_seconds():.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

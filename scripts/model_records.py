#!/usr/bin/env python3
# Model records over many mismatch draws

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from keelgap.model import from_parameters, trimmed_draws  # noqa: E402
from keelgap.wrdata import InputFileError  # noqa: E402

ORDER = ("tt", "ss_cold", "ff_hot", "ss_hot")
CODES = np.arange(32)
TC_LIMIT_PPM = 50.0
ACCURACY_LIMIT_PCT = 0.5
RULES = {"search": "Trimmed by the model with the search's rule",
         "nominal": "Trimmed by the model to the nominal output at 27 C alone"}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def read_model(path):
    try:
        parameters = json.loads(path.read_text())
    except FileNotFoundError:
        raise InputFileError(path, "no such file") from None
    except json.JSONDecodeError as error:
        raise InputFileError(path, f"is not JSON ({error.msg} at line {error.lineno})") from None
    try:
        model, offsets = from_parameters(parameters)
        temps = np.asarray(parameters["temps_c"], dtype=float)
    except (KeyError, ValueError) as error:
        raise InputFileError(path, str(error)) from None
    return model, offsets, temps


def read_samples(trim_folder, corner):
    """The trim search's figures of every mismatch sample at one corner."""
    samples = []
    for folder in sorted(trim_folder.glob(f"{corner}_sample_*")):
        path = folder / "command.log"
        try:
            found = dict(FIGURE.findall(path.read_text()))
        except FileNotFoundError:
            raise InputFileError(path, "no such file") from None
        try:
            samples.append([float(found[name]) for name in ("trim_code", "tc_1v2_ppm", "err_1v2_pct", "err_untrimmed_1v2_pct")])
        except (KeyError, ValueError):
            raise InputFileError(path, "lacks a figure of the trim search") from None
    return np.array(samples).reshape(-1, 4)


def summary(codes, tcs, errors, untrimmed):
    return {
        "count": codes.size,
        "codes": f"{int(codes.min())} to {int(codes.max())}",
        "tc_max": tcs.max(),
        "tc_p99": np.percentile(tcs, 99),
        "error_max": np.abs(errors).max(),
        "untrimmed_sigma": np.std(untrimmed, ddof=1),
        "missed": int(np.sum((tcs > TC_LIMIT_PPM) | (np.abs(errors) > ACCURACY_LIMIT_PCT))),
    }


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return lines + [rule]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim the model over many draws of its offsets at each corner.")
    parser.add_argument("--run", required=True, help="words naming the signoff run that fitted the models")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "signoff" / "keelgap", help="signoff run folder")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", type=Path, help="reStructuredText file for the records")
    args = parser.parse_args(argv)

    model_folder = args.folder / "spec" / "model"
    corners = sorted((path.name for path in model_folder.glob("*") if (path / "model.json").exists()),
                     key=lambda name: (ORDER.index(name) if name in ORDER else len(ORDER), name))
    if not corners:
        print(f"model_records: no model.json under {model_folder}", file=sys.stderr)
        return 1

    draws_rows, sample_rows, inflection_rows = {rule: [] for rule in RULES}, [], []
    missed = {rule: 0 for rule in RULES}
    try:
        for corner in corners:
            print(f"model_records: {args.draws} draws at {corner}", flush=True)
            model, offsets, temps = read_model(model_folder / corner / "model.json")
            for rule in RULES:
                results = trimmed_draws(model, offsets, temps, CODES, args.draws, args.seed, rule)
                codes, tcs, errors, untrimmed, inflections, qualified = results.T
                drawn = summary(codes, tcs, errors, untrimmed)
                missed[rule] += drawn["missed"]
                draws_rows[rule].append([corner, drawn["count"], drawn["codes"], f"{drawn['tc_max']:.1f}",
                                         f"{drawn['tc_p99']:.1f}", f"{drawn['error_max']:.3f}",
                                         f"{drawn['untrimmed_sigma']:.3f}", int(np.sum(qualified == 0)), drawn["missed"]])
                if rule == "search":
                    inflection_rows.append([corner, f"{np.mean(inflections):.1f}", f"{np.std(inflections, ddof=1):.1f}",
                                            f"{inflections.min():.1f}", f"{inflections.max():.1f}"])

            samples = read_samples(args.folder / "spec" / "trim", corner)
            if samples.size:
                found = summary(*samples.T)
                sample_rows.append([corner, found["count"], found["codes"], f"{found['tc_max']:.1f}",
                                    f"{found['error_max']:.3f}", f"{found['untrimmed_sigma']:.3f}", found["missed"]])
    except InputFileError as error:
        print(f"model_records: error: {error}", file=sys.stderr)
        return 1

    header = ["Corner", "Draws", "Codes", "TC max (ppm/C)", "TC 99 % (ppm/C)", "27 C error max (%)",
              "Untrimmed sigma (%)", "Outside window", "Over a limit"]
    lines = ["Model records", "=============", "",
             f"Written by ``make model-records`` (``scripts/model_records.py``) from the model bench's parameters in "
             f"{args.run}, with {args.draws} draws of offsets a corner from seed {args.seed}. Each draw takes the "
             "amplifier's and the buffer's offset and the core's own mismatch, as a fraction of a code, from normal "
             "distributions with the sigmas that the model bench measured, and is then trimmed.", ""]
    for rule, title in RULES.items():
        lines += [title, "-" * len(title), "", *table(header, draws_rows[rule]), ""]
    title = "Trimmed on the transistors by the search (mismatch samples of the same run)"
    lines += [title, "-" * len(title), "", *table(
                 ["Corner", "Samples", "Codes", "TC max (ppm/C)", "27 C error max (%)", "Untrimmed sigma (%)",
                  "Over a limit"], sample_rows or [["none", 0, "", "", "", "", ""]]), "",
              "Inflection after the search's trim (C)", "--------------------------------------", "",
              *table(["Corner", "Mean", "Sigma", "Lowest", "Highest"], inflection_rows)]
    text = "\n".join(lines) + "\n"
    print(text)
    if args.out:
        args.out.write_text(text)
        print(f"model_records: wrote {args.out}")
    for rule in RULES:
        print(f"model_records: {missed[rule]} draws trimmed by the {rule} rule are over a limit of TC "
              f"({TC_LIMIT_PPM:g} ppm/C) or accuracy (±{ACCURACY_LIMIT_PCT:g} %)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Crossing runs of the specification's ranges."""

import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "review/crossings.toml"
CROSSINGS = {
    "ss_cold": "ss, 1.62 V, -40 C, passives high",
    "ff_hot_low": "ff, 1.62 V, 125 C, passives low",
    "ss_reslow_cold": "ss, 1.62 V, -40 C, passives low",
    "ss_reslow_hot": "ss, 1.62 V, 125 C, passives low",
    "ff_reshigh_cold": "ff, 1.98 V, -40 C, passives high",
    "ff_reshigh_hot": "ff, 1.98 V, 125 C, passives high",
    "fs_hot_low": "fs, 1.62 V, 125 C, passives low",
    "sf_hot_low": "sf, 1.62 V, 125 C, passives low",
}
SKEWED = ("fs_hot_low", "sf_hot_low")

# bench, sweep, figures with their limits (low, high), run at every crossing unless skewed only
PSRR = {"psrr_1k_db": (45, None), "psrr_10k_db": (45, None), "psrr_100k_db": (30, None), "psrr_floor_db": (10, None)}
RUNS = [
    ("func", [], {"vout_1v2_v": (1.164, 1.236), "vout_0v9_v": (0.873, 0.927), "vout_disabled_v": (None, 0.01)}),
    ("startup", ["range=0,1"], {"t_settle_us": (None, 50)}),
    ("startup_events", ["range=0,1"], {"overshoot_pct": (None, 5), "en_settle_us": (None, 50),
                                       "dip_settle_us": (None, 50), "slow_settle_us": (None, 50)}),
    ("stab_amp", ["code=0,16,31"], {"pm_deg": (55, None)}),
    ("stab_buf", ["code=0,16,31", "range=0,1"], {"pm_deg": (55, None)}),
    ("psrr", ["code=0,16,31", "range=0,1"], PSRR),
    ("noise", ["code=0,16,31"], {"vn_uvrms": (None, 120)}),
    ("supply_step", ["range=0,1"], {"supply_step_mv": (None, 30)}),
    ("load", ["range=0,1"], {"load_dc_mv": (None, 1), "load_step_mv": (None, 40), "load_settle_us": (None, 2)}),
    ("overload", ["range=0,1"], {"recovery_us": (None, 10)}),
    ("supply", ["code=31", "range=0,1"], {"idd_ua": (None, 240)}),
]
SKEWED_RUNS = [("psrr", ["code=0,16,31", "range=0,1"], PSRR), ("stab_amp", ["code=0,16,31"], {"pm_deg": (55, None)})]
NOISE_MARGIN_UV = 102.0

LINE = re.compile(r"^(\w+) (\w+)((?: \w+=[-+.\w]+)*): (.*)$")
FIGURE_LINE = re.compile(r"^(\w+) = ([-+.0-9eE]+)\s*$", re.M)


def run_figures(folder):
    # signoff prints only the first figures of a run on its line, so read them all from the run's own logs
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            figures.update(dict(FIGURE_LINE.findall(path.read_text(errors="replace"))))
    return figures


def reused(bench, corner):
    """The settings and figures of an earlier run's folders, or None where it left none."""
    runs = Path(f"build/crossings/{bench}_{corner}") / "spec" / bench
    folders = sorted(path for path in runs.glob(f"{corner}*") if (path / "run.log").exists()) if runs.is_dir() else []
    if not folders:
        return None
    results = []
    for folder in folders:
        words = folder.name[len(corner):].strip("_").split("_")
        where = " ".join(f"{key}={value.removesuffix('.0')}" for key, value in zip(words[::2], words[1::2]))
        results.append((where, run_figures(folder)))
    return results


def run(bench, corner, sweep, jobs, reuse=False):
    # Give each run its own folder, so that runs side by side do not share one
    out = Path(f"build/crossings/{bench}_{corner}")
    if reuse:
        results = reused(bench, corner)
        if results:
            print(f"reusing {bench} at {corner}", flush=True)
            return results, None
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(jobs), "--out", str(out)]
    for values in sweep:
        command += ["--at", values]
    print(f"running {bench} at {corner} {' '.join(sweep)}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    results = []
    for line in done.stdout.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) != bench or match.group(2) != corner:
            continue
        setting = match.group(3).strip()
        folder = out / "spec" / bench / "_".join([corner, *setting.replace("=", "_").split()])
        where = setting.replace(".0 ", " ").removesuffix(".0")
        results.append((where, run_figures(folder)))
    if done.returncode != 0 or not results:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        return None, " / ".join(tail) or f"exit {done.returncode}"
    return results, None


def judge(value, limits):
    low, high = limits
    return (low is None or value >= low) and (high is None or value <= high)


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Bench and setting",
             "     - Figure", "     - Value", "     - Limit", "     - Result"]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def limit_text(limits):
    low, high = limits
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings.")
    parser.add_argument("--out", default="doc/crossings.rst")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for each run")
    parser.add_argument("-p", "--parallel", type=int, default=1, help="runs side by side")
    parser.add_argument("--reuse", action="store_true",
                        help="read the figures of the run folders left in build/crossings, and run only the missing ones")
    args = parser.parse_args()

    # Start every run, then read them back in order
    plan = [(corner, bench, sweep, figures) for corner in CROSSINGS
            for bench, sweep, figures in (SKEWED_RUNS if corner in SKEWED else RUNS)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.parallel) as pool:
        done = [pool.submit(run, bench, corner, sweep, args.jobs, args.reuse) for corner, bench, sweep, _ in plan]
    rows, misses, failures = [], [], []
    for (corner, bench, sweep, figures), future in zip(plan, done):
        results, error = future.result()
        if error:
            failures.append(f"{bench} at {corner} did not run: {error}")
            rows.append([corner, bench, "", "", "", "did not run"])
            continue
        for where, values in results:
            for name, limits in figures.items():
                if name not in values:
                    failures.append(f"{bench} at {corner} {where} printed no {name}")
                    rows.append([corner, f"{bench} {where}".strip(), name, "", limit_text(limits), "not printed"])
                    continue
                value = float(values[name])
                met = judge(value, limits)
                result = "met" if met else "missed"
                if name == "vn_uvrms" and met and value > NOISE_MARGIN_UV:
                    result = "met, under 15 % margin"
                if not met:
                    misses.append(f"{bench} at {corner} {where}: {name} = {value:g}")
                rows.append([corner, f"{bench} {where}".strip(), name, f"{value:.4g}", limit_text(limits), result])

    text = [
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench is run once at the crossings of the",
        "specification's ranges, outside CI, by ``make crossings``, which calls",
        f"``scripts/crossings.py`` on the configuration ``{CONFIG}``. The pnp array,",
        "the core resistors and the error amplifier are simulated from their",
        "extracted layouts (capacitance only), the start-up, the bias and the buffer from",
        "their schematics. The crossings are:",
        "",
    ]
    text += [f"- {corner}: {words}" for corner, words in CROSSINGS.items()]
    text += [
        "",
        "The skewed crossings run the PSRR and core loop benches alone. The noise limit is the",
        f"specification's 120 uV, and the plan's 15 % margin puts the target at {NOISE_MARGIN_UV:g} uV.",
        "Every figure below comes from the last run of this script and is rewritten by it.",
        "",
    ]
    text += table(rows)
    text += ["", "Summary", "-------", ""]
    text += [f"{len(misses)} figures missed their limit and {len(failures)} runs failed."]
    text += [""] + [f"- {line}" for line in misses + failures]
    Path(args.out).write_text("\n".join(text).rstrip() + "\n")
    print(f"wrote {args.out}: {len(rows)} figures, {len(misses)} missed, {len(failures)} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

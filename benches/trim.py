#!/usr/bin/env python3
# Trim search bench

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from keelgap.measure import KELVIN, box_tc_ppm, choose_trim  # noqa: E402
from keelgap.wrdata import read_sweep, read_table  # noqa: E402

TOP = ROOT / "spice" / "keelgap.spice"
CODES = np.arange(32)
MID_CODE = 16
NOMINAL = {1: 1.2, 0: 0.9}
WINDOW_PCT = 0.4
FAR_PCT = 10.0
PIN_OHMS = 1e3
SUPPLY_OHMS = 1.0
BITS = ("trim4", "trim3", "trim2", "trim1", "trim0")

# Sweeps take 15 C steps. On a curvature of 15 ppm/C that reads the box TC at
# most 0.2 ppm/C low.
STEP = 15.0
TEMPS = np.arange(-40.0, 125.1, STEP)

DECK = "trim.sp"
LOG = "ngspice.log"
START_DECK = "start.sp"
START_LOG = "start.log"
START_POINT = "op_start.txt"
NODESETS = "nodesets.inc"
OPERATING_POINTS = "op_27c.txt"
CHECKED = "checked.txt"
FINAL = "final.txt"
SCRIPT = "stage{}.ngs"

# Newton stalls on the pnp emitters. It raises a junction voltage only in
# small limited steps, so from 0 V, or from the 27 C solution at -40 C, the
# emitters never climb to their Vbe before the iteration limit, while from
# above they settle in a few iterations. Each search therefore solves the
# middle code once and starts every later point from that solution, with the
# emitters set to where they would be at the coldest temperature. The core
# resistor string and its switch tree are left out, because a code change
# strands their nodes away from the old path.
NODESET_SKIP = re.compile(r"#|branch|^i\(|^xtop\.xres\.|^xtop\.in[pn]$|^(supply|vdd|en|range|trim\d)(_drive)?$")
EMITTERS = ("xtop.e1", "xtop.e8")
BANDGAP_V = 1.17

# Newton near this core converges slowly, so a point that meets the default
# tolerance can still be 0.1 mV off and the curves wobble. The search tightens it.
RELTOL = 1e-6

# Lines of the ngspice log that void the search. A transient operating point
# counts as a failure because the core can settle there in its off state.
FAILURE = re.compile(r"^\s*(error\b|error:)|simulation\(s\) aborted|timestep too small|no convergence|"
                     r"could not be simulated|dc solution failed|transient op started|no such vector|"
                     r"unable to open|undefined parameter|too (few|many) parameters|traceback", re.I)

# Buffer ngspice by line so that its messages stay beside the point that they belong to
LINE_BUFFERED = ["stdbuf", "-oL"] if shutil.which("stdbuf") else []


class SearchFailed(Exception):
    pass


def sweep_file(range_high, code):
    return f"sweep_r{int(range_high)}_c{code:02d}.txt"


# Deck and control commands

def netlist(header, cells, vdd, nodesets=None):
    lines = ["* Keelgap trim search", f".include {header}", f".include {cells}", f".include {TOP}", "",
             *([f".include {nodesets}"] if nodesets else []),
             f"vsupply supply 0 dc {vdd}", f"rsupply supply vdd {SUPPLY_OHMS}",
             f"ven en_drive 0 dc {vdd}", f"ren en_drive en {PIN_OHMS}",
             f"vrange range_drive 0 dc {vdd}", f"rrange range_drive range {PIN_OHMS}"]
    for bit in BITS:
        lines += [f"v{bit} {bit}_drive 0 dc 0", f"r{bit} {bit}_drive {bit} {PIN_OHMS}"]
    lines += ["xtop vdd 0 vout en range trim4 trim3 trim2 trim1 trim0 keelgap", "cload vout 0 10p", ""]
    return lines


def code_levels(code, vdd):
    return [vdd if (code >> (len(BITS) - 1 - position)) & 1 else 0 for position in range(len(BITS))]


def code_setting(code, vdd):
    return [f"alter v{bit} dc={level}" for bit, level in zip(BITS, code_levels(code, vdd))]


def setting(range_high, code, vdd):
    return [f"alter vrange dc={vdd if range_high else 0}", *code_setting(code, vdd)]


def operating_point(range_high, code, vdd):
    where = f"point range {int(range_high)} code {code}"
    return [f"echo trim {where}", *setting(range_high, code, vdd), "destroy all", "option temp=27", "op",
            *stop_unless_done(where), f"let point = {100 * int(range_high) + code}",
            f"wrdata {OPERATING_POINTS} point v(vout)"]


def temperature_sweep(range_high, code, vdd):
    where = f"sweep range {int(range_high)} code {code}"
    return [f"echo trim {where}", *setting(range_high, code, vdd), "destroy all",
            f"dc temp {TEMPS[0]:g} {TEMPS[-1]:g} {STEP:g}", *stop_unless_done(where),
            f"wrdata {sweep_file(range_high, code)} v(vout)"]


def stop_unless_done(where):
    # Quit at the first analysis that made no plot, so that a circuit that
    # never converges costs one failed point and not all of them.
    return ["strcmp trim_done $curplot const", "if $trim_done = 0",
            f"echo error: the {where} did not converge", "quit 1", "end"]


def call_back(folder, stage):
    # Decide the next sweeps from what is on disk, then run them in this same
    # circuit so that a mismatch sample keeps its draw.
    return [f"shell {sys.executable} {Path(__file__).resolve()} --stage {stage} {folder}",
            f"source {folder / SCRIPT.format(stage)}"]


def start_point(vdd):
    # KLU solves each point in less than half the time of the default solver,
    # but ngspice refuses it for noise, so the decks with a noise run keep the default.
    where = f"start range 1 code {MID_CODE}"
    return [".control", f"option klu reltol={RELTOL:g}", f"echo trim {where}", *setting(1, MID_CODE, vdd),
            "option temp=27", "op", *stop_unless_done(where), f"print all > {START_POINT}", ".endc", ".end"]


def write_nodesets(folder):
    found = {}
    for line in (folder / START_POINT).read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match and not NODESET_SKIP.search(match.group(1)):
            found[match.group(1)] = float(match.group(2))
    if not any(name == "xtop.vbg" for name in found):
        raise SearchFailed(f"{START_POINT} holds no vbg, so the start point was not written")
    # Move each emitter along Vbe = Vg - (Vg - Vbe0) T / T0 to the coldest temperature
    for name in EMITTERS:
        if name not in found:
            raise SearchFailed(f"{START_POINT} holds no {name}")
        found[name] = BANDGAP_V - (BANDGAP_V - found[name]) * (TEMPS[0] + KELVIN) / (27.0 + KELVIN)
    lines = [f".nodeset v({name})={value:.9g}" for name, value in found.items()]
    (folder / NODESETS).write_text("\n".join(lines) + "\n")
    return len(lines)


def stage_one(vdd, folder):
    lines = [".control", "set appendwrite", "set wr_singlescale", f"option klu reltol={RELTOL:g}"]
    for code in CODES:
        lines += operating_point(1, int(code), vdd)
    lines += operating_point(0, MID_CODE, vdd)
    lines += temperature_sweep(1, MID_CODE, vdd)
    return lines + call_back(folder, 2) + [".endc", ".end"]


# Results on disk

def error_pct(value, nominal):
    return (value / nominal - 1) * 100


def read_operating_points(folder):
    # The first column is the scale of an operating point and carries nothing
    table = read_table(folder / OPERATING_POINTS, 3, increasing=False)
    found = {}
    for point, value in table[:, 1:]:
        key = (int(point) // 100, int(point) % 100)
        if key in found:
            raise SearchFailed(f"operating point range {key[0]} code {key[1]} was written twice")
        found[key] = value
    missing = [(1, c) for c in CODES if (1, c) not in found] + [(0, MID_CODE)] * ((0, MID_CODE) not in found)
    if missing:
        raise SearchFailed(f"{len(missing)} operating points are missing, first range {missing[0][0]} code {missing[0][1]}")

    # The two ranges differ only in the buffer's feedback tap, so the 0.9 V
    # output at a code not simulated is the 1.2 V output times the ratio
    # measured at the middle code. Every code that can be chosen is simulated.
    outputs = {1: np.array([found[(1, c)] for c in CODES])}
    ratio = found[(0, MID_CODE)] / found[(1, MID_CODE)]
    outputs[0] = np.array([found.get((0, c), ratio * outputs[1][c]) for c in CODES])
    measured = sorted(int(c) for r, c in found if r == 0)
    return outputs, measured


def read_curve(folder, range_high, code):
    path = folder / sweep_file(range_high, code)
    temps, values = read_sweep(path)
    if temps.size != TEMPS.size or not np.allclose(temps, TEMPS, atol=1e-6):
        raise SearchFailed(f"{path.name} holds {temps.size} temperatures, expected {TEMPS.size} from -40 to 125 C")
    return values


def read_codes(path):
    if not path.exists():
        raise SearchFailed(f"the search step before wrote no {path.name}")
    return [int(word) for word in path.read_text().split()]


def predicted_curves(middle, outputs):
    # Each code adds a weight of delta Vbe, which is proportional to absolute
    # temperature, so a code's curve is the middle code's curve plus its 27 C
    # offset from it scaled with T. Over the extracted core this holds within
    # 1 % of the offset from -40 C to 125 C.
    scale = (TEMPS + KELVIN) / (27.0 + KELVIN)
    return {int(code): middle + (outputs[code] - outputs[MID_CODE]) * scale for code in CODES}


def predict(folder):
    outputs, _ = read_operating_points(folder)
    predicted = {code: box_tc_ppm(TEMPS, curve) for code, curve in predicted_curves(read_curve(folder, 1, MID_CODE), outputs[1]).items()}
    choice = choose_trim(CODES, outputs[1], outputs[0], [predicted[int(code)] for code in CODES],
                         NOMINAL[1], NOMINAL[0], WINDOW_PCT)

    # Sweep only the neighbours that could still be chosen
    neighbours = [code for code in (choice.code - 1, choice.code + 1) if CODES[0] <= code <= CODES[-1]]
    checked = sorted([choice.code] + [code for code in neighbours if choice.qualified and inside(outputs, code)])
    return outputs, predicted, choice, checked


def inside(outputs, code):
    return all(abs(error_pct(outputs[r][code], NOMINAL[r])) <= WINDOW_PCT for r in (1, 0))


def settle(folder, outputs, checked):
    tcs = [box_tc_ppm(TEMPS, read_curve(folder, 1, code)) for code in checked]
    choice = choose_trim(checked, outputs[1][checked], outputs[0][checked], tcs, NOMINAL[1], NOMINAL[0], WINDOW_PCT)
    return choice, tcs


def write_stage(folder, stage, vdd):
    lines = ["*ng_script"]
    if stage == 2:
        *_, checked = predict(folder)
        (folder / CHECKED).write_text(" ".join(map(str, checked)) + "\n")
        _, measured = read_operating_points(folder)
        for code in checked:
            if code not in measured:
                lines += operating_point(0, code, vdd)
            if not (folder / sweep_file(1, code)).exists():
                lines += temperature_sweep(1, code, vdd)
        lines += call_back(folder, 3)
    else:
        outputs, _ = read_operating_points(folder)
        choice, _ = settle(folder, outputs, read_codes(folder / CHECKED))
        (folder / FINAL).write_text(f"{choice.code}\n")
        lines += temperature_sweep(0, choice.code, vdd)
    (folder / SCRIPT.format(stage)).write_text("\n".join(lines) + "\n")


# Search

def log_failures(folder, log=LOG):
    # The decks echo "trim ..." or "model ..." ahead of each analysis
    try:
        text = (folder / log).read_text(errors="replace")
    except FileNotFoundError:
        return ["no ngspice log"]
    failures, where = [], "before the first point"
    for line in text.splitlines():
        if line.startswith(("trim ", "model ")):
            where = line.split(" ", 1)[1]
        elif FAILURE.search(line):
            failures.append(f"{where}: {line.strip()[:160]}")
    return failures


def write_spiceinit(folder):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")


def run_deck(folder, deck, log):
    """Run one deck in batch, and refuse a log that reports a failure."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(folder / log, "w") as output:
        done = subprocess.run([*LINE_BUFFERED, "ngspice", "-b", deck], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    failures = log_failures(folder, log)
    if failures:
        raise SearchFailed(f"{deck}: ngspice reported {len(failures)} failures, first at {failures[0]}")
    if done.returncode != 0:
        raise SearchFailed(f"{deck}: ngspice exited with code {done.returncode}")


def gmin_points(folder, log):
    text = (folder / log).read_text(errors="replace")
    return len(re.findall(r"^Note: Starting dynamic gmin stepping", text, re.M))


def run_ngspice(folder, header, cells, vdd):
    write_spiceinit(folder)
    stale = [START_POINT, NODESETS, OPERATING_POINTS, CHECKED, FINAL, SCRIPT.format(2), SCRIPT.format(3)]
    for path in [*(folder / name for name in stale), *folder.glob("sweep_r*.txt")]:
        path.unlink(missing_ok=True)

    # Solve the middle code from cold, then start every point of the search from it
    (folder / START_DECK).write_text("\n".join(netlist(header, cells, vdd) + start_point(vdd)) + "\n")
    run_deck(folder, START_DECK, START_LOG)
    count = write_nodesets(folder)
    print(f"start point solved, {count} nodesets")

    (folder / DECK).write_text("\n".join(netlist(header, cells, vdd, NODESETS) + stage_one(vdd, folder)) + "\n")
    run_deck(folder, DECK, LOG)
    print(f"gmin stepping: {gmin_points(folder, START_LOG)} at the start point, "
          f"{gmin_points(folder, LOG)} in the search")


def search(folder, header, cells, vdd):
    run_ngspice(folder, header, cells, vdd)

    # Report the sampled curves and the prediction
    _, predicted, first, checked = predict(folder)
    if read_codes(folder / CHECKED) != checked:
        raise SearchFailed("the checked codes on disk differ from the prediction")
    outputs, measured = read_operating_points(folder)
    if not set(checked) <= set(measured):
        raise SearchFailed(f"the 0.9 V range was not simulated at every checked code ({' '.join(map(str, checked))})")
    print(f"middle code {MID_CODE}: {outputs[1][MID_CODE]:.6f} V at 27 C, "
          f"box TC {box_tc_ppm(TEMPS, read_curve(folder, 1, MID_CODE)):.2f} ppm/C")
    print(f"predicted code {first.code}: box TC {predicted[first.code]:.2f} ppm/C, checking codes {' '.join(map(str, checked))}")

    # Keep the best of the checked codes on their full curves
    final, tcs = settle(folder, outputs, checked)
    for code, tc in zip(checked, tcs):
        print(f"checked code {code:2d}: box TC {tc:.2f} ppm/C, 27 C error {error_pct(outputs[1][code], NOMINAL[1]):+.3f} % "
              f"and {error_pct(outputs[0][code], NOMINAL[0]):+.3f} %")
    code = final.code
    if read_codes(folder / FINAL) != [code]:
        raise SearchFailed("the final code on disk differs from the checked curves")
    if not final.qualified:
        print(f"no trim code puts both ranges within {WINDOW_PCT} % of nominal at 27 C, "
              f"so code {code} is taken as the nearest on the 1.2 V range")

    # Warn of outputs far from nominal, as the core gives in its zero-current state
    for range_high in (1, 0):
        far = [int(c) for c in CODES if abs(error_pct(outputs[range_high][c], NOMINAL[range_high])) > FAR_PCT]
        if far:
            print(f"warning: {len(far)} codes on the {NOMINAL[range_high]:g} V range lie more than {FAR_PCT:g} % "
                  f"from nominal at 27 C, first code {far[0]} at {outputs[range_high][far[0]]:.4f} V")

    steps_mv = np.diff(outputs[1]) * 1e3
    figures = {
        "trim_code": code,
        "tc_1v2_ppm": tcs[checked.index(code)],
        "tc_0v9_ppm": box_tc_ppm(TEMPS, read_curve(folder, 0, code)),
        "err_1v2_pct": error_pct(outputs[1][code], NOMINAL[1]),
        "err_0v9_pct": error_pct(outputs[0][code], NOMINAL[0]),
        "err_untrimmed_1v2_pct": error_pct(outputs[1][MID_CODE], NOMINAL[1]),
        "tc_untrimmed_1v2_ppm": box_tc_ppm(TEMPS, read_curve(folder, 1, MID_CODE)),
        "trim_step_min_mv": steps_mv.min(),
        "trim_step_max_mv": steps_mv.max(),
        "trim_span_low_pct": (outputs[1][0] / outputs[1][MID_CODE] - 1) * 100,
        "trim_span_high_pct": (outputs[1][-1] / outputs[1][MID_CODE] - 1) * 100,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SearchFailed(f"{name} is not a number")
    return figures


def signoff_inputs():
    """Run folder, header, cell netlist and supply of a command bench, from signoff's environment."""
    return (Path(os.environ["SIGNOFF_DIR"]).resolve(), Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            Path(os.environ["SIGNOFF_NETLIST"]).resolve(), float(os.environ["SIGNOFF_VDD"]))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv):
    # Write the next stage when called back from inside the ngspice run
    if argv[:1] == ["--stage"]:
        try:
            write_stage(Path(argv[2]), int(argv[1]), float(os.environ["SIGNOFF_VDD"]))
        except (SearchFailed, ValueError, KeyError) as error:
            print(f"error: trim stage {argv[1]} failed: {error}")
            return 1
        return 0

    try:
        folder, header, cells, vdd = signoff_inputs()
    except KeyError as missing:
        print(f"trim: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    print(f"trim search at corner {corner}, mismatch seed {seed}, supply {vdd} V")

    try:
        figures = search(folder, header, cells, vdd)
        for name, value in figures.items():
            print(f"{name} = {value}" if name == "trim_code" else f"{name} = {value:.6g}")
    except (SearchFailed, ValueError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu time {cpu_seconds():.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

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

START_POINT = "op_start.txt"
NODESETS = "nodesets.inc"
TREE_FILE = "op_27c_c{:02d}.txt"
CHECK_FILE = "check_r{}_c{:02d}.txt"
COLD_POINT = "op_cold.txt"
OPERATING_POINTS = "op_27c.txt"
CHECKED = "checked.txt"
FINAL = "final.txt"

# Newton stalls on the pnp emitters and on the switch tree. It raises a
# junction voltage only in small limited steps, so from 0 V, or from the 27 C
# solution at -40 C, the emitters never climb to their Vbe before the
# iteration limit, while from above they settle in a few iterations. The
# tree's nodes at -40 C need their own code's values to start from. Each
# search therefore solves the middle code once, starts the 27 C points from
# that solution without the core string and its tree (a code change strands
# their nodes away from the old path) and with the emitters set to where they
# would be at the coldest temperature, then solves the middle code at -40 C,
# and starts each temperature sweep from that point with its own code's tree.
NODESET_SKIP = re.compile(r"#|branch|^i\(|^(supply|vdd|en|range|trim\d)(_drive)?$")
INSTANCE = "xtop."
BANDGAP_V = 1.17

# Newton near this core converges slowly, so a point that meets the default
# tolerance can still be 0.1 mV off and the curves wobble. The search tightens
# it for every point that gives a figure. The start point, which only seeds
# the others, keeps the default, because gmin stepping from 0 V fails at the
# tight tolerance at ss_hot.
RELTOL = 1e-7
DRAW_CHECK_V = 1e-7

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


def control(lines, tight=True, extra=()):
    # KLU solves each point in less than half the time of the default solver,
    # but ngspice refuses it for noise, so the decks with a noise run keep the default.
    options = f"option klu reltol={RELTOL:g}" if tight else "option klu"
    return [".control", "set appendwrite", "set wr_singlescale", options, *extra, *lines, ".endc"]


# A seed only starts the points that give figures, so it may come from a
# transient operating point. The fallback ramps the supply over 10 us and runs
# 20 us, as the chip starts, and the seed is refused unless vbg regulates.
SEED_TRIES = ((), ("optran 0 0 0 50n 20u 10u",))
SEED_VBG_V = (1.0, 1.4)


def cold_point(vdd):
    where = f"cold point range 1 code {MID_CODE}"
    return [f"echo trim {where}", *setting(1, MID_CODE, vdd), f"option temp={TEMPS[0]:g}", "op",
            *stop_unless_done(where), f"print all > {COLD_POINT}"]


def start_point(vdd):
    where = f"start range 1 code {MID_CODE}"
    return [f"echo trim {where}", *setting(1, MID_CODE, vdd), "option temp=27", "op", *stop_unless_done(where),
            f"print all > {START_POINT}"]


def points(vdd):
    # Keep each code's whole solution, from which its sweep starts
    lines = []
    for code in CODES:
        lines += operating_point(1, int(code), vdd) + [f"print all > {TREE_FILE.format(int(code))}"]
    return lines + operating_point(0, MID_CODE, vdd)


def checked_sweep(range_high, code, vdd):
    # Repeat the code's 27 C point first, so that a sweep in its own run is
    # known to hold the same mismatch draw as the points
    where = f"check range {int(range_high)} code {code}"
    lines = [f"echo trim {where}", *setting(range_high, code, vdd), "destroy all", "option temp=27", "op",
             *stop_unless_done(where), f"let point = {100 * int(range_high) + code}",
             f"wrdata {CHECK_FILE.format(int(range_high), code)} point v(vout)"]
    return lines + temperature_sweep(range_high, code, vdd)


# Starting points

def read_solution(path):
    if not path.exists():
        raise SearchFailed(f"the run before wrote no {path.name}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SearchFailed(f"{path.name} holds an unreadable value: {line.strip()[:80]}") from None
    return found


def in_tree(name, top=INSTANCE):
    return name.startswith(f"{top}xres.") or name in (f"{top}inp", f"{top}inn")


def cold_emitters(found, source, top=INSTANCE):
    # Move each emitter along Vbe = Vg - (Vg - Vbe0) T / T0 to the coldest temperature
    for name in (f"{top}e1", f"{top}e8"):
        if name not in found:
            raise SearchFailed(f"{source} holds no {name}")
        found[name] = BANDGAP_V - (BANDGAP_V - found[name]) * (TEMPS[0] + KELVIN) / (27.0 + KELVIN)
    return found


def write_nodesets(path, found):
    path.write_text("".join(f".nodeset v({name})={value:.9g}\n" for name, value in found.items()))
    return len(found)


def start_nodesets(folder, top=INSTANCE, point=START_POINT):
    """Nodesets of every node off the string and tree, and the tree's node names."""
    found = {name: value for name, value in read_solution(folder / point).items() if not NODESET_SKIP.search(name)}
    if f"{top}vbg" not in found:
        raise SearchFailed(f"{point} holds no vbg, so the start point was not written")
    tree = [name for name in found if in_tree(name, top)]
    if not tree:
        raise SearchFailed(f"{point} holds no node of the core string")
    rest = cold_emitters({name: value for name, value in found.items() if not in_tree(name, top)}, point, top)
    return rest, tree


def cold_nodesets(folder, top=INSTANCE):
    """Nodesets of the middle code at the coldest temperature, off the string and tree, and of the tree apart."""
    found = {name: value for name, value in read_solution(folder / COLD_POINT).items() if not NODESET_SKIP.search(name)}
    rest = {name: value for name, value in found.items() if not in_tree(name, top)}
    missing = [name for name in (f"{top}vbg", f"{top}e1", f"{top}e8") if name not in rest]
    if missing:
        raise SearchFailed(f"{COLD_POINT} holds no {missing[0]}")
    return rest, {name: value for name, value in found.items() if in_tree(name, top)}


def sweep_nodesets(folder, rest, tree, code):
    found = read_solution(folder / TREE_FILE.format(code))
    missing = [name for name in tree if name not in found]
    if missing:
        raise SearchFailed(f"{TREE_FILE.format(code)} misses {len(missing)} tree nodes, first {missing[0]}")
    return {**rest, **{name: found[name] for name in tree}}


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


# Search

def log_failures(folder, log, transient=False):
    # The decks echo "trim ..." or "model ..." ahead of each analysis
    try:
        text = (folder / log).read_text(errors="replace")
    except FileNotFoundError:
        return ["no ngspice log"]
    failures, where = [], "before the first point"
    for line in text.splitlines():
        if line.startswith(("trim ", "model ")):
            where = line.split(" ", 1)[1]
        elif FAILURE.search(line) and not (transient and re.search(r"transient op started", line, re.I)):
            failures.append(f"{where}: {line.strip()[:160]}")
    return failures


def write_spiceinit(folder):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")


def run_deck(folder, deck, log, transient=False):
    """Run one deck in batch, and refuse a log that reports a failure."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(folder / log, "w") as output:
        done = subprocess.run([*LINE_BUFFERED, "ngspice", "-b", deck], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    failures = log_failures(folder, log, transient)
    if failures:
        raise SearchFailed(f"{deck}: ngspice reported {len(failures)} failures, first at {failures[0]}")
    if done.returncode != 0:
        raise SearchFailed(f"{deck}: ngspice exited with code {done.returncode}")


def gmin_points(folder, log):
    text = (folder / log).read_text(errors="replace")
    return len(re.findall(r"^Note: Starting dynamic gmin stepping", text, re.M))


def simulate(folder, header, cells, vdd, name, lines, nodesets=None, tight=True):
    deck = f"{name}.sp"
    (folder / deck).write_text("\n".join(netlist(header, cells, vdd, nodesets) + control(lines, tight) + [".end"]) + "\n")
    run_deck(folder, deck, f"{name}.log")
    return gmin_points(folder, f"{name}.log")


def seed(folder, header, cells, vdd, name, lines, point, nodesets=None):
    """Solve a seed, at the default tolerance and then by the supply ramp, and return its fallbacks."""
    errors = []
    for attempt, extra in enumerate(SEED_TRIES):
        (folder / point).unlink(missing_ok=True)
        deck, log = f"{name}{attempt}.sp", f"{name}{attempt}.log"
        (folder / deck).write_text("\n".join(netlist(header, cells, vdd, nodesets) + control(lines, False, extra) + [".end"]) + "\n")
        try:
            run_deck(folder, deck, log, transient=bool(extra))
            vbg = read_solution(folder / point).get(f"{INSTANCE}vbg", 0.0)
            if not SEED_VBG_V[0] <= vbg <= SEED_VBG_V[1]:
                raise SearchFailed(f"{point} has vbg = {vbg:.4f} V, so the core did not start")
            if attempt:
                print(f"{name}: {errors[-1]}; solved by the supply ramp")
            return gmin_points(folder, log) + attempt
        except SearchFailed as error:
            errors.append(str(error))
    raise SearchFailed(" and then ".join(errors))


def check_draw(folder, outputs, range_high, code):
    table = read_table(folder / CHECK_FILE.format(range_high, code), 3, increasing=False)
    if table.shape[0] != 1:
        raise SearchFailed(f"{CHECK_FILE.format(range_high, code)} holds {table.shape[0]} points, expected one")
    moved = abs(table[0, 2] - outputs[range_high][code])
    if moved > DRAW_CHECK_V:
        raise SearchFailed(f"range {range_high} code {code} moved {moved * 1e6:.3f} uV between runs, so the mismatch draw differs")


def run_ngspice(folder, header, cells, vdd):
    write_spiceinit(folder)
    stale = [START_POINT, NODESETS, COLD_POINT, OPERATING_POINTS, CHECKED, FINAL]
    for pattern in ("sweep_r*.txt", "op_27c_c*.txt", "check_r*.txt", "nodesets_*.inc"):
        stale += [path.name for path in folder.glob(pattern)]
    for name in stale:
        (folder / name).unlink(missing_ok=True)

    # Solve the middle code from cold, then the 27 C points from it. A mismatch
    # sample takes its seed from the same corner without mismatch, which is
    # nearer to a solution by Newton than the sample from cold.
    text = Path(header).read_text()
    nominal, drawn = re.subn(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)1\b", r"\g<1>0", text, flags=re.I | re.M)
    if drawn:
        (folder / "header_nominal.spice").write_text(nominal)
    fallbacks = seed(folder, folder / "header_nominal.spice" if drawn else header, cells, vdd, "start", start_point(vdd),
                     START_POINT)
    rest, tree = start_nodesets(folder)
    write_nodesets(folder / NODESETS, rest)
    print(f"start point solved, {len(rest)} nodesets and {len(tree)} tree nodes")
    fallbacks += simulate(folder, header, cells, vdd, "points", points(vdd), NODESETS)
    outputs, _ = read_operating_points(folder)

    # Solve the middle code at -40 C, with its emitters set cold, as the seed of every sweep
    write_nodesets(folder / "nodesets_cold.inc", sweep_nodesets(folder, rest, tree, MID_CODE))
    fallbacks += seed(folder, header, cells, vdd, "cold", cold_point(vdd), COLD_POINT, "nodesets_cold.inc")
    cold, cold_tree = cold_nodesets(folder)

    # Sweep each code in its own run, from the cold seed with its own code's tree
    def sweep(range_high, code):
        name = f"sweep_r{range_high}_c{code:02d}"
        nodesets = f"nodesets_r{range_high}_c{code:02d}.inc"
        start = {**cold, **cold_tree} if code == MID_CODE else sweep_nodesets(folder, cold, tree, code)
        write_nodesets(folder / nodesets, start)
        count = simulate(folder, header, cells, vdd, name, checked_sweep(range_high, code, vdd), nodesets)
        check_draw(folder, outputs, range_high, code)
        return count

    fallbacks += sweep(1, MID_CODE)

    # Choose the codes to check, and take the 0.9 V range at each of them
    *_, checked = predict(folder)
    (folder / CHECKED).write_text(" ".join(map(str, checked)) + "\n")
    others = [code for code in checked if code != MID_CODE]
    if others:
        fallbacks += simulate(folder, header, cells, vdd, "range0",
                              [line for code in others for line in operating_point(0, code, vdd)], NODESETS)
    outputs, _ = read_operating_points(folder)
    for code in others:
        fallbacks += sweep(1, code)
    choice, _ = settle(folder, outputs, checked)
    (folder / FINAL).write_text(f"{choice.code}\n")
    fallbacks += sweep(0, choice.code)

    # Keep only the solutions of the codes that were swept
    for code in CODES:
        if int(code) not in checked:
            (folder / TREE_FILE.format(int(code))).unlink(missing_ok=True)
    print(f"fallbacks: {fallbacks} points fell back to gmin stepping or the supply ramp, the seeds included")


def seeded_curves(folder, header, cells, vdd, codes, rest, tree, name=""):
    """The 1.2 V output over temperature at each code, solved from the start point's nodesets as the search solves it."""
    for code in codes:
        for stale in (TREE_FILE.format(code), sweep_file(1, code), CHECK_FILE.format(1, code)):
            (folder / stale).unlink(missing_ok=True)
    for stale in (OPERATING_POINTS, COLD_POINT):
        (folder / stale).unlink(missing_ok=True)
    write_nodesets(folder / NODESETS, rest)
    lines = []
    for code in sorted({MID_CODE, *codes}):
        lines += operating_point(1, code, vdd) + [f"print all > {TREE_FILE.format(code)}"]
    fallbacks = simulate(folder, header, cells, vdd, f"{name}points", lines, NODESETS)
    write_nodesets(folder / "nodesets_cold.inc", sweep_nodesets(folder, rest, tree, MID_CODE))
    fallbacks += seed(folder, header, cells, vdd, f"{name}cold", cold_point(vdd), COLD_POINT, "nodesets_cold.inc")
    cold, cold_tree = cold_nodesets(folder)
    for code in codes:
        start = {**cold, **cold_tree} if code == MID_CODE else sweep_nodesets(folder, cold, tree, code)
        nodesets = f"nodesets_r1_c{code:02d}.inc"
        write_nodesets(folder / nodesets, start)
        fallbacks += simulate(folder, header, cells, vdd, f"{name}sweep_c{code:02d}", temperature_sweep(1, code, vdd), nodesets)
    return {code: read_curve(folder, 1, code) for code in codes}, fallbacks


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

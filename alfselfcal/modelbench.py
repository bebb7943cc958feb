# ---------------------------------------------------------------------------------------
# modelbench.py  the model bench: block runs, fit, whole-circuit check
# ---------------------------------------------------------------------------------------
"""Fits the model at one corner from block simulations, and checks it against the whole
circuit's calibration on transistors in the same run.

    python -m alfselfcal.modelbench            the model bench: blocks, fit, whole circuit
    python -m alfselfcal.modelbench --blocks   the model's own figures from its block runs alone

The DAC's run comes first (the core's bias range follows from it); then the whole circuit,
the two detector runs and the core run side by side, at most three single-threaded ngspice at
once, so a corner takes about as long as the whole circuit's calibration alone. With --blocks
only the DAC, the core and the detector chain's trip run (no whole circuit, no step per dB;
a coarser trip search, 94 mdB against the model bench's 5.9 mdB), and the model's own figures
are printed: its calibrated code, the code whose model S21 is
closest to 13 dB, their distance, its calibrated S21 and its trip.

Run by signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR set), once
for each corner. Prints the figures as name = value, and the model bench writes fit.json;
exits non-zero when a simulation fails or an output can't be read.
"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit, measure, model, post
from .kit import fixture_param
from .measure import MeasureError, column, complex_column
from .rf import nf_db

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CORE_POINTS = 9
STEP_DB = 0.13               # det_step's tone step for one code
TRIP_STEPS = 10              # the trip's bisection: 5.9 mdB for the model bench's gap row
SHORT_TRIP_STEPS = 6         # 94 mdB for the short bench's code row (a code is 0.12-0.19 dB)
TARGET_DB = post.TARGET_DB   # the specification's gain, band centre


# ---- deck composition

def without_cells(lines, drop):
    """Lines with the subcircuits named in drop left out."""
    kept, skipping = [], False
    for line in lines:
        start = re.match(r"(?i)^\.subckt\s+(\S+)", line)
        if start and start[1].lower() in drop:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and re.match(r"(?i)^\.ends\b", line):
            skipping = False
    return kept


def inlined(path):
    """A deck file's lines with its project includes inlined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        include = re.match(r"(?i)^\.include\s+(\S+)", line)
        target = (Path(path).parent / include[1]).resolve() if include else None
        lines += inlined(target) if target and ROOT in target.parents else [line]
    return lines


def expand(path, drop):
    """A deck file with its project includes inlined and the listed cells' subcircuits left out."""
    return without_cells(inlined(path), drop)


def compose(deck, header, netlist, params=(), folder=None):
    """Title, the corner's header, the cells (as signoff gives them), the kit's standard
    cells, then the deck's body with the cells' own copies left out. With a run folder,
    $ROOT becomes a link in it to the project's root: ngspice lower-cases a deck when it
    parses it again (alterparam and reset), so an absolute path with capitals fails there."""
    cells = Path(netlist).read_text()
    names = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", cells)}
    kit_cells = {name for name in names if name.startswith("sg13g2_")}
    own = "\n".join(without_cells(cells.splitlines(), kit_cells))
    title, *body = expand(deck, names)
    # the given values follow the deck's own defaults, so that they win
    extra = [f".param {name}={value}" for name, value in params]
    at = next((k for k, line in enumerate(body) if line.lower().startswith(".control")), len(body))
    body[at:at] = extra
    text = "\n".join([title, Path(header).read_text().rstrip(), own, f".include {kit.STDCELLS}", *body])
    if folder is None:
        return text.replace("$ROOT", str(ROOT))
    link = Path(folder) / "root"
    link.parent.mkdir(parents=True, exist_ok=True)
    if not link.is_symlink():
        link.symlink_to(ROOT)
    return text.replace("$ROOT", "root")


def printed(log, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
    if not found:
        raise MeasureError(f"the run printed no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


# ---- block runs

def run_dac(header, netlist, folder):
    kit.run(compose(BENCHES / "model/dac.sp", header, netlist), folder)
    blocks = measure.read_wrdata(Path(folder) / "dac_codes.txt")
    if len(blocks) != model.CODES:
        raise MeasureError(f"dac_codes.txt holds {len(blocks)} codes, not {model.CODES}")
    return [float(column(block, "ibias")[0]) for block in blocks]


def run_core(header, netlist, folder, low, high):
    """low and high scale the DAC's reference at code 16 (26 units of 41)."""
    params = [("slo", f"{low:.4g}"), ("shi", f"{high:.4g}"), ("npoint", CORE_POINTS),
              ("vthr_off", fixture_param("vthr_off")), ("vdb", fixture_param("vdb"))]
    kit.run(compose(BENCHES / "model/core.sp", header, netlist, params), folder)
    ops = measure.read_wrdata(Path(folder) / "core_op.txt")
    sps = measure.read_wrdata(Path(folder) / "core_sp.txt")
    noises = measure.read_wrdata(Path(folder) / "core_noise.txt")
    if not len(ops) == len(sps) == len(noises) == CORE_POINTS:
        raise MeasureError(f"the core bench wrote {len(ops)}, {len(sps)} and {len(noises)} points, "
                           f"not {CORE_POINTS}")
    current = [float(column(block, "ib")[0]) for block in ops]
    s21 = [20 * math.log10(abs(complex_column(block, "S_2_1")[0])) for block in sps]
    noise = [float(nf_db(float(column(block, "inoise_spectrum")[0]))) for block in noises]
    return current, s21, noise


def run_trip(header, netlist, folder, steps=10):
    """Trip amplitude at the antenna (mV), by a latch-decided bisection of steps steps."""
    params = [("dthr", fixture_param("vthr_off")), ("nsteps", steps)]
    trip = kit.run(compose(BENCHES / "blocks/det_trip.sp", header, netlist, params),
                   Path(folder) / "trip", minutes=20)
    return printed(trip, "trip_ain_mv")


def run_step(header, netlist, folder):
    """det - ref moved per dB of tone (mV/dB)."""
    dthr = ("dthr", fixture_param("vthr_off"))
    step = kit.run(compose(BENCHES / "blocks/det_step.sp", header, netlist, [dthr, ("nstep", 1)]),
                   Path(folder) / "step")
    return abs(printed(step, "lsb_det_mv")) / STEP_DB


def run_circuit(header, netlist, folder, vdd):
    """The whole circuit's calibration and its 32-code sweep (benches/cal.sp). The code is read
    as the cal bench's post reads it, which fails unless done came and the code settled."""
    kit.run(compose(BENCHES / "cal.sp", header, netlist, folder=folder), folder, minutes=30)
    code = post.calibration(Path(folder), vdd)[0]
    sweep = measure.read_wrdata(Path(folder) / "cal_sp.txt")
    if len(sweep) != model.CODES:
        raise MeasureError(f"cal_sp.txt holds {len(sweep)} codes, not {model.CODES}")
    s21 = [20 * math.log10(abs(complex_column(block, "S_2_1")[0])) for block in sweep]
    return code, s21


# ---- the bench

def fit_blocks(header, netlist, folder, corner, vdd, circuit=False):
    """The model fitted from block runs: the DAC first, then the core and the detector chain's
    trip side by side; with circuit, the step per dB and the whole circuit's calibration too.
    At most three ngspice runs at once: the core's short run waits for the step's, and the
    whole circuit's run, the longest, is not lengthened by it.
    Returns (fit, (circuit code, circuit S21 by code) or None)."""
    dac = run_dac(header, netlist, folder / "dac")
    low, high = 0.85 * min(dac) / dac[16], 1.15 * max(dac) / dac[16]
    with ThreadPoolExecutor(max_workers=3) as pool:
        whole = pool.submit(run_circuit, header, netlist, folder / "circuit", vdd) if circuit else None
        trip = pool.submit(run_trip, header, netlist, folder / "det", TRIP_STEPS if circuit else SHORT_TRIP_STEPS)
        step = pool.submit(run_step, header, netlist, folder / "det") if circuit else None
        core = pool.submit(run_core, header, netlist, folder / "core", low, high)
        current, s21, noise = core.result()
        trip_ain = trip.result()
        per_db = step.result() if step else None
        found = whole.result() if whole else None
    fit = model.Fit(corner=corner, dac_current=dac, core_current=current, core_s21_db=s21,
                    core_nf_db=noise, trip_ain_mv=trip_ain, a_rf=fixture_param("a_rf"),
                    det_mv_per_db=per_db)
    return fit, found


def model_figures(fit):
    """The model's own figures, printed; returns the model's S21 by code."""
    code = fit.code()
    gains = np.array([fit.s21_db(c) for c in range(model.CODES)])
    best = int(np.argmin(np.abs(gains - TARGET_DB)))
    print(f"model S21 by code 0..31 (dB): " + " ".join(f"{g:.3f}" for g in gains))
    print(f"code = {code}")
    print(f"best_code = {best}")
    print(f"code_error_lsb = {abs(code - best)}")
    print(f"s21_cal_db = {fit.s21_db(code):.4f}")
    print(f"trip_db = {fit.trip_db:.4f}")
    return gains


def signoff_env():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
                os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise MeasureError(f"run this under signoff: {error}") from error


def main(argv):
    header, netlist, folder, corner, vdd = signoff_env()
    if argv[1:] == ["--blocks"]:
        fit, _ = fit_blocks(header, netlist, folder, corner, vdd)
        model_figures(fit)
        return 0
    if argv[1:]:
        raise MeasureError(f"usage: python -m alfselfcal.modelbench [--blocks], not {' '.join(argv[1:])}")

    fit, (code_circuit, s21_circuit) = fit_blocks(header, netlist, folder, corner, vdd, circuit=True)
    fit.save(folder / "fit.json")
    code_model = fit.code()
    print(f"bias current by code 0..31 (uA): " + " ".join(f"{i * 1e6:.2f}" for i in fit.dac_current))
    model_figures(fit)
    print(f"circuit S21 by code 0..31 (dB): " + " ".join(f"{g:.3f}" for g in s21_circuit))
    print(f"code_circuit = {code_circuit}")
    print(f"nf_cal_db = {fit.nf_db(code_model):.4f}")
    print(f"s21_circuit_db = {s21_circuit[code_circuit]:.4f}")
    gains = np.array([fit.s21_db(c) for c in range(model.CODES)])
    print(f"s21_code_error_max_db = {np.max(np.abs(gains - s21_circuit)):.4f}")
    print(f"s21_gap_db = {abs(fit.s21_db(code_model) - s21_circuit[code_circuit]):.4f}")
    print(f"detector_step_mv = {fit.detector_step_mv(code_model):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasureError, kit.SpiceError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

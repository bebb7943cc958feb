# ---------------------------------------------------------------------------------------
# modelbench.py  the model bench: block runs, fit, whole-circuit check
# ---------------------------------------------------------------------------------------
"""Fits the model at one corner from block simulations, and checks it against the whole
circuit's calibration on transistors in the same run.

The DAC's run comes first (the core's bias range follows from it); then the core, the two
detector runs and the whole circuit run side by side, each one single-threaded ngspice, so a
corner takes about as long as the whole circuit's calibration alone.

Run by signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR set), once
for each corner. Prints the figures as name = value and writes fit.json; exits non-zero
when a simulation fails or an output can't be read.
"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit, measure, model
from .measure import MeasureError, column, complex_column
from .rf import nf_db

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
T_RELEASE = 210e-9
CODE_LINES = ["v(xtop.b4)", "v(xtop.b3)", "v(xtop.b2)", "v(xtop.b1)", "v(xtop.b0)"]
CORE_POINTS = 9
STEP_DB = 0.13               # det_step's tone step for one code


# ---- deck composition

def fixture_param(name):
    """A .param value of the fixture, so that the blocks see the IP's own levels."""
    text = (BENCHES / "fixture.sp").read_text()
    found = re.search(rf"(?m)^\.param\b.*\b{name}=(\S+)", text)
    if not found:
        raise MeasureError(f"benches/fixture.sp has no .param {name}")
    return float(found[1])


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


def run_trip(header, netlist, folder):
    """Trip amplitude at the antenna (mV), by a latch-decided bisection."""
    dthr = ("dthr", fixture_param("vthr_off"))
    trip = kit.run(compose(BENCHES / "blocks/det_trip.sp", header, netlist, [dthr]),
                   Path(folder) / "trip", minutes=20)
    return printed(trip, "trip_ain_mv")


def run_step(header, netlist, folder):
    """det - ref moved per dB of tone (mV/dB)."""
    dthr = ("dthr", fixture_param("vthr_off"))
    step = kit.run(compose(BENCHES / "blocks/det_step.sp", header, netlist, [dthr, ("nstep", 1)]),
                   Path(folder) / "step")
    return abs(printed(step, "lsb_det_mv")) / STEP_DB


def run_circuit(header, netlist, folder, vdd):
    """The whole circuit's calibration and its 32-code sweep (benches/cal.sp)."""
    kit.run(compose(BENCHES / "cal.sp", header, netlist, folder=folder), folder, minutes=30)
    tran = measure.read_wrdata(Path(folder) / "cal_tran.txt")[0]
    code = measure.code_from_levels([column(tran, name)[-1] for name in CODE_LINES], vdd)
    sweep = measure.read_wrdata(Path(folder) / "cal_sp.txt")
    if len(sweep) != model.CODES:
        raise MeasureError(f"cal_sp.txt holds {len(sweep)} codes, not {model.CODES}")
    s21 = [20 * math.log10(abs(complex_column(block, "S_2_1")[0])) for block in sweep]
    return code, s21


# ---- the bench

def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, corner = Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"run this under signoff: {error}") from error

    dac = run_dac(header, netlist, folder / "dac")
    low, high = 0.85 * min(dac) / dac[16], 1.15 * max(dac) / dac[16]
    with ThreadPoolExecutor(max_workers=4) as pool:
        circuit = pool.submit(run_circuit, header, netlist, folder / "circuit", vdd)
        trip = pool.submit(run_trip, header, netlist, folder / "det")
        step = pool.submit(run_step, header, netlist, folder / "det")
        core = pool.submit(run_core, header, netlist, folder / "core", low, high)
        current, s21, noise = core.result()
        trip_ain, per_db = trip.result(), step.result()
        code_circuit, s21_circuit = circuit.result()
    fit = model.Fit(corner=corner, dac_current=dac, core_current=current, core_s21_db=s21,
                    core_nf_db=noise, trip_ain_mv=trip_ain, a_rf=fixture_param("a_rf"),
                    det_mv_per_db=per_db)
    fit.save(folder / "fit.json")

    code_model = fit.code()
    model_codes = np.array([fit.s21_db(c) for c in range(model.CODES)])
    print(f"bias current by code 0..31 (uA): " + " ".join(f"{i * 1e6:.2f}" for i in dac))
    print(f"model S21 by code 0..31 (dB): " + " ".join(f"{g:.3f}" for g in model_codes))
    print(f"circuit S21 by code 0..31 (dB): " + " ".join(f"{g:.3f}" for g in s21_circuit))
    print(f"code = {code_model}")
    print(f"code_circuit = {code_circuit}")
    print(f"trip_db = {fit.trip_db:.4f}")
    print(f"nf_cal_db = {fit.nf_db(code_model):.4f}")
    print(f"s21_cal_db = {fit.s21_db(code_model):.4f}")
    print(f"s21_circuit_db = {s21_circuit[code_circuit]:.4f}")
    print(f"s21_code_error_max_db = {np.max(np.abs(model_codes - s21_circuit)):.4f}")
    print(f"s21_gap_db = {abs(fit.s21_db(code_model) - s21_circuit[code_circuit]):.4f}")
    print(f"detector_step_mv = {fit.detector_step_mv(code_model):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, kit.SpiceError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

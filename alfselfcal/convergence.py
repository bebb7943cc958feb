# ---------------------------------------------------------------------------------------
# convergence.py  the calibration against the integration setting
# ---------------------------------------------------------------------------------------
"""The whole circuit's calibration at other integration settings (runs/convergence.md).

    python -m alfselfcal.convergence [--corner C ...] [--study] [--workers N] [--build DIR]
                                     [--record FILE] [--reuse]

Each corner's cal bench is composed once by `signoff sim` (its run deck, cells and ngspice
start-up file), then run again at each setting with only two things replaced: the deck's
.option line and the calibration transient's largest step. The 32-code sweep that follows
is small-signal and does not depend on them. Each run gives the final code, the sweep's
best code, and every decision's code under trial and margin (det - ref with the detector's
sign, averaged over five periods of the tone before the strobe, as alfselfcal.post reads
it). The sign-off's own setting is the one in signoff/alfselfcal.toml; the reference is
gear at a 2 ps largest step.
"""

import argparse
import concurrent.futures
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import kit, measure
from .measure import MeasureError, column, complex_column
from .post import CODE_LINES, DETECTOR_SIGN, TARGET_DB

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]

# name: (method, reltol, chgtol or None for ngspice's default, largest step)
SETTINGS = {
    "gear 10 ps, reltol 1e-3": ("gear", "1e-3", None, "10p"),
    "gear 5 ps, reltol 1e-3": ("gear", "1e-3", None, "5p"),
    "gear 3 ps, reltol 1e-3": ("gear", "1e-3", None, "3p"),
    "gear 2 ps, reltol 1e-3": ("gear", "1e-3", None, "2p"),
    "trap 10 ps, reltol 1e-3": ("trap", "1e-3", None, "10p"),
    "gear 10 ps, reltol 1e-5": ("gear", "1e-5", None, "10p"),
    "gear 5 ps, reltol 1e-5": ("gear", "1e-5", None, "5p"),
    "trap 10 ps, reltol 1e-5": ("trap", "1e-5", None, "10p"),
    "sign-off": None,
    "reference": ("gear", "1e-5", None, "2p"),
}
STUDY_CORNERS = ["typical", "slow_cold"]
TRAN = re.compile(r"(?m)^tran\s+\S+\s+(\S+)\s+0\s+\S+\s*$")


def sign_off_setting():
    options = dict(word.split("=", 1) for word in kit.sign_off_options().split())
    return options.get("method", "trapezoidal"), options["reltol"], options.get("chgtol"), "10p"


def option_line(setting, seed_line):
    method, reltol, chgtol, _ = setting
    seed = re.match(r"\.option\s+(seed=\S+)", seed_line)
    words = [seed[1]] if seed else []
    words += [f"method={method}", f"reltol={reltol}"] + ([f"chgtol={chgtol}"] if chgtol else [])
    return ".option " + " ".join(words)


# ---- composing and running

def compose(corner, build, vthr=None):
    """`signoff sim` composes (and runs) the cal bench at a corner, at the fixture's threshold or
    at vthr (--at vthr_off): (run deck text, its folder)."""
    out = build / "composed" / (corner if vthr is None else f"{corner}_{vthr * 1e3:.3f}mV")
    at = [] if vthr is None else ["--at", f"vthr_off={vthr}"]
    folders = sorted((out / "spec" / "cal").glob(f"{corner}*"))
    if not folders:
        subprocess.run(["signoff", "sim", "signoff/alfselfcal.toml", "cal", "--corner", corner,
                        "--samples", "0", "--out", str(out), *at], cwd=ROOT, check=True,
                       stdout=subprocess.DEVNULL)
        folders = sorted((out / "spec" / "cal").glob(f"{corner}*"))
    if len(folders) != 1 or not (folders[0] / "run.sp").is_file():
        raise MeasureError(f"{out}: no single composed cal run at {corner}")
    return (folders[0] / "run.sp").read_text(), folders[0]


def variant(deck, setting):
    lines = deck.splitlines()
    at = next((k for k, line in enumerate(lines) if line.lower().startswith(".option")), None)
    if at is None:
        raise MeasureError("the composed deck has no .option line")
    lines[at] = option_line(setting, lines[at])
    text = "\n".join(lines) + "\n"
    found = TRAN.search(text)
    if not found:
        raise MeasureError("the composed deck has no calibration transient 'tran STEP STOP 0 MAX'")
    step = setting[3]
    return text[:found.start()] + f"tran {step} {found[1]} 0 {step}" + text[found.end():]


def run(job):
    corner, name, deck, source, folder, reuse = job
    if folder == source:
        return corner, name, float("nan")
    folder.mkdir(parents=True, exist_ok=True)
    done = folder / "finished"
    if reuse and done.is_file() and (folder / "run.sp").is_file() and (folder / "run.sp").read_text() == deck:
        return corner, name, float(done.read_text())
    for item in source.iterdir():
        target = folder / item.name
        if item.name in ("run.sp", "run.log") or item.suffix == ".txt" or target.exists() or target.is_symlink():
            continue
        if item.is_symlink():
            target.symlink_to(os.readlink(item))
        elif item.is_file():
            shutil.copy(item, target)
    shutil.copy(source.parent.parent.parent / "spice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    start = time.time()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?i)timestep too small|simulation\(s\) aborted", log):
        raise MeasureError(f"{folder}: ngspice stopped ({'timestep too small' if 'too small' in log else result.returncode})")
    seconds = time.time() - start
    done.write_text(f"{seconds:.1f}\n")
    return corner, name, seconds


# ---- figures of a run

def figures(folder, vdd, t_rel):
    tran = measure.read_wrdata(folder / "cal_tran.txt")[0]
    sweep = measure.read_wrdata(folder / "cal_sp.txt")
    if len(sweep) != 32:
        raise MeasureError(f"{folder}: the sweep holds {len(sweep)} codes, not 32")
    s21 = np.array([20 * math.log10(abs(complex_column(block, "S_2_1")[0])) for block in sweep])
    t = column(tran, "time")
    margin = DETECTOR_SIGN * (column(tran, "v(xtop.det)") - column(tran, "v(xtop.ref)"))
    found = measure.decisions(t, column(tran, "v(xtop.lclk)"), margin, column(tran, "v(xtop.q)"),
                              vdd, after=t_rel)
    tried = [measure.code_from_levels([float(np.interp(edge - 1e-9, t, column(tran, line)))
                                       for line in CODE_LINES], vdd) for edge, _, _ in found]
    code = measure.code_from_levels([column(tran, line)[-1] for line in CODE_LINES], vdd)
    return dict(code=code, best=int(np.argmin(abs(s21 - TARGET_DB))), s21=float(s21[code]), sweep=s21,
                decisions=[(c, m * 1e3, b) for c, (_, m, b) in zip(tried, found)], points=len(t))


# ---- record

def record(results, args, command):
    t_rel = kit.fixture_param("t_rel")
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = ["# The calibration against the integration setting", "",
             f"Generated by alfselfcal.convergence on {today} (ngspice-45, one thread a run):", "",
             f"    {command}", "",
             "Each run is the cal bench composed by `signoff sim` at the corner (no mismatch), with only "
             "the deck's .option line and the calibration transient's largest step replaced. A decision "
             "reads code:margin, the code under trial and det - ref in mV with the detector's sign "
             "(positive: above the threshold, the bit is cleared), averaged over five periods of the tone "
             "before the strobe. The sign-off setting's run is the one that `signoff sim` made to compose the "
             "deck, so its wall time is not the ngspice run's alone.", "",
             "| corner | setting | code | sweep's best | S21 at the code (dB) | decisions | time points | wall (s) |",
             "|---|---|---|---|---|---|---|---|"]
    for (corner, name), (found, seconds) in results.items():
        decided = " ".join(f"{c}:{m:+.3f}" for c, m, _ in found["decisions"])
        wall = "(composing run)" if math.isnan(seconds) else f"{seconds:.0f}"
        lines.append(f"| {corner} | {name} | {found['code']} | {found['best']} | {found['s21']:.3f} | "
                     f"{decided} | {found['points']} | {wall} |")
    threshold = args.vthr if args.vthr is not None else kit.fixture_param("vthr_off")
    lines += ["", f"Reset is released at t_rel = {t_rel * 1e9:.0f} ns and the threshold vthr - vdb is "
              f"{threshold * 1e3:.3f} mV" + (" (the fixture's)." if args.vthr is None else " (--vthr, not the fixture's).")]
    Path(args.record).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="corners for the sign-off setting against the reference (default: all five)")
    parser.add_argument("--study", action="store_true",
                        help="also every setting of the study at typical and slow_cold")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--build", default="build/convergence")
    parser.add_argument("--record", default="build/convergence/record.md")
    parser.add_argument("--reuse", action="store_true", help="read finished runs of the same deck")
    parser.add_argument("--vthr", type=float, help="vthr - vdb (V) in place of the fixture's, for every run")
    args = parser.parse_args(argv)
    build = (ROOT / args.build).resolve()
    t_rel = kit.fixture_param("t_rel")

    wanted = [(corner, name) for corner in (args.corner or CORNERS) for name in ("sign-off", "reference")]
    if args.study:
        wanted += [(corner, name) for corner in STUDY_CORNERS for name in SETTINGS if (corner, name) not in wanted]
    corners = sorted({corner for corner, _ in wanted}, key=CORNERS.index)
    seconds = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        # the composing run is the sign-off setting's own run: it is read, not run again
        composed = dict(zip(corners, pool.map(lambda corner: compose(corner, build, args.vthr), corners)))
        jobs = []
        for corner, name in wanted:
            deck, source = composed[corner]
            if name == "sign-off":
                jobs.append((corner, name, deck, source, source, True))
                continue
            setting = SETTINGS[name]
            slug = re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")
            where = build / (corner if args.vthr is None else f"{corner}_{args.vthr * 1e3:.3f}mV") / slug
            jobs.append((corner, name, variant(deck, setting), source, where, args.reuse))
        for corner, name, wall in pool.map(run, jobs):
            seconds[corner, name] = wall
            print(f"{corner} {name}: {wall:.0f} s", flush=True)
    results = {}
    for corner, name, _, source, folder, _ in jobs:
        vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", (folder / "run.sp").read_text())[1])
        results[corner, name] = (figures(folder, vdd, t_rel), seconds[corner, name])
        found = results[corner, name][0]
        print(f"{corner} {name}: code {found['code']} (best {found['best']})", flush=True)
    command = "python -m alfselfcal.convergence " + " ".join(argv if argv is not None else sys.argv[1:])
    Path(args.record).parent.mkdir(parents=True, exist_ok=True)
    record(results, args, command)
    differ = [corner for corner in (args.corner or CORNERS)
              if results[corner, "sign-off"][0]["code"] != results[corner, "reference"][0]["code"]]
    if differ:
        print("the sign-off setting's code differs from the reference's at " + ", ".join(differ))
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, subprocess.CalledProcessError, OSError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        sys.exit(1)

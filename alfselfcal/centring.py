# ---------------------------------------------------------------------------------------
# centring.py  the detector threshold centred over the five corners
# ---------------------------------------------------------------------------------------
"""The threshold vthr - vdb centred over the five corners' calibrations (runs/threshold-centring.md).

    python -m alfselfcal.centring --vthr V1 --vthr V2 [--vthr V3 ...] --offsets DIR
                                  [--workers N] [--build DIR] [--record FILE]

The cal bench runs at every corner at each threshold given (`signoff sim ... --at
vthr_off=V`, no mismatch). From each run:

    trip code    f_trip = c_b + m_b / (m_b - m_a) (c_a - c_b), between the two codes tried
                 closest to the trip, c_a above it (margin m_a > 0) and c_b below (m_b <= 0)
    13 dB code   f_13, where the 32-code sweep's band-centre S21 crosses 13 dB
    offset       e = f_trip - f_13 - 1/2 (0: the floor code is the code nearest 13 dB)

Between the first two thresholds the detector's move per code is s = dV / df_trip (mV a
code) at each corner, and the chain's offset sigma is read from the offset bench's samples
at each corner (DIR/CORNER, `signoff sim ... offset --samples N --out DIR/CORNER`). A shift
D of the threshold (mV, downward raises the trip) moves each offset to e + D/s. The shift
chosen makes the largest of |e + D/s| + 3 sigma/s over the corners least, at the last
threshold given.
"""

import argparse
import concurrent.futures
import datetime
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import convergence, kit, model_records
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = convergence.CORNERS
SPREAD = 3.0                 # sigmas of the chain's offset counted in the tail


def run_cal(job):
    """The cal bench at a corner and threshold; its run folder (signoff names it CORNER_vthr_off_V)."""
    corner, vthr, out = job
    folders = sorted((out / "spec" / "cal").glob(f"{corner}_vthr_off_*"))
    if not folders or not (folders[0] / "cal_sp.txt").is_file():
        subprocess.run(["signoff", "sim", "signoff/alfselfcal.toml", "cal", "--corner", corner,
                        "--samples", "0", "--at", f"vthr_off={vthr}", "--out", str(out)],
                       cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
        folders = sorted((out / "spec" / "cal").glob(f"{corner}_vthr_off_*"))
    if len(folders) != 1:
        raise MeasureError(f"{out}: {len(folders)} cal run folders at {corner}, not one")
    return folders[0]


def trip_code(found, s21):
    """(f_trip, f_13) of one run's decisions and sweep."""
    tried = found["decisions"]
    above = [(c, m) for c, m, _ in tried if m > 0]
    below = [(c, m) for c, m, _ in tried if m <= 0]
    if not above or not below:
        raise MeasureError("every decision fell on one side of the threshold: no trip between codes")
    c_a, m_a = min(above)
    c_b, m_b = max(below)
    f_trip = c_b + m_b / (m_b - m_a) * (c_a - c_b)
    f_13 = float(np.interp(convergence.TARGET_DB, s21, np.arange(len(s21))))
    return f_trip, f_13


def best_shift(offsets, steps, sigmas):
    """The shift D (mV) that makes max |e + D/s| + 3 sigma/s least, and that tail (codes)."""
    grid = np.arange(-3.0, 3.0001, 0.005)
    tails = [max(abs(offsets[c] + d / steps[c]) + SPREAD * sigmas[c] / steps[c] for c in offsets) for d in grid]
    k = int(np.argmin(tails))
    return float(grid[k]), float(tails[k])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--vthr", action="append", type=float, required=True, help="vthr - vdb, V")
    parser.add_argument("--offsets", required=True, help="offset bench samples, one folder a corner")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--build", default="build/centring")
    parser.add_argument("--record", default="build/centring/record.md")
    args = parser.parse_args(argv)
    if len(args.vthr) < 2:
        parser.error("give two thresholds or more: the move per code comes from the first two")
    build = (ROOT / args.build).resolve()

    jobs = [(corner, vthr, build / f"{vthr * 1e3:.3f}mV" / corner) for vthr in args.vthr for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        folders = dict(zip([(c, v) for c, v, _ in jobs], pool.map(run_cal, jobs)))

    runs = {}
    for (corner, vthr), folder in folders.items():
        vdd = float((folder / "run.sp").read_text().split("\n.param vdd=", 1)[1].split()[0])
        found = convergence.figures(folder, vdd, kit.fixture_param("t_rel"))
        runs[corner, vthr] = (found, *trip_code(found, found["sweep"]))

    first, second, last = args.vthr[0], args.vthr[1], args.vthr[-1]
    steps = {c: (first - second) * 1e3 / (runs[c, second][1] - runs[c, first][1]) for c in CORNERS}
    sigmas = {c: model_records.offset_sigma(Path(args.offsets) / c, c)[0] for c in CORNERS}
    offsets = {c: runs[c, last][1] - runs[c, last][2] - 0.5 for c in CORNERS}
    shift, tail = best_shift(offsets, steps, sigmas)


    lines = ["# The threshold centred over the five corners", "",
             "Generated by alfselfcal.centring on "
             f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M UTC} (ngspice-45; cal bench, no mismatch):", "",
             "    python -m alfselfcal.centring " + " ".join(argv if argv is not None else sys.argv[1:]), "",
             "| vthr - vdb (mV) | corner | code | sweep's best | trip code | 13 dB code | offset (codes) | decisions (code:mV) |",
             "|---|---|---|---|---|---|---|---|"]
    for (corner, vthr), (found, f_trip, f_13) in runs.items():
        decided = " ".join(f"{c}:{m:+.2f}" for c, m, _ in found["decisions"])
        lines.append(f"| {vthr * 1e3:.3f} | {corner} | {found['code']} | {found['best']} | {f_trip:.2f} | "
                     f"{f_13:.2f} | {f_trip - f_13 - 0.5:+.2f} | {decided} |")
    counts = {c: model_records.offset_sigma(Path(args.offsets) / c, c)[1] for c in CORNERS}
    lines += ["", f"The detector's move per code, from {first * 1e3:.3f} and {second * 1e3:.3f} mV, and the "
              "chain's offset sigma:", "",
              "| corner | move per code (mV) | offset sigma (mV, samples) | 3 sigma (codes) |", "|---|---|---|---|"]
    for c in CORNERS:
        lines.append(f"| {c} | {steps[c]:.3f} | {sigmas[c]:.3f} ({counts[c]}) | {SPREAD * sigmas[c] / steps[c]:.2f} |")
    lines += ["", "Each threshold's largest tail (|offset| + 3 sigma, codes) and the code errors (code less the "
              "sweep's best) at " + ", ".join(CORNERS) + ":", "",
              "| vthr - vdb (mV) | largest tail (codes, corner) | code errors |", "|---|---|---|"]
    for vthr in args.vthr:
        tails = {c: abs(runs[c, vthr][1] - runs[c, vthr][2] - 0.5) + SPREAD * sigmas[c] / steps[c] for c in CORNERS}
        worst = max(tails, key=tails.get)
        errors = ", ".join(f"{runs[c, vthr][0]['code'] - runs[c, vthr][0]['best']:+d}" for c in CORNERS)
        lines.append(f"| {vthr * 1e3:.3f} | {tails[worst]:.2f} ({worst}) | {errors} |")
    lines += ["", f"By the same law, the least largest tail, {tail:.2f} codes, comes with the threshold at "
              f"{(last - shift * 1e-3) * 1e3:.3f} mV ({-shift:+.3f} mV from {last * 1e3:.3f} mV)."]
    Path(args.record).parent.mkdir(parents=True, exist_ok=True)
    Path(args.record).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, subprocess.CalledProcessError, OSError) as error:
        print(f"centring: {error}", file=sys.stderr)
        sys.exit(1)

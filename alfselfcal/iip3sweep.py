# ---------------------------------------------------------------------------------------
# iip3sweep.py  two-tone level sweep and the one-tone floor
# ---------------------------------------------------------------------------------------
"""Two-tone level sweep at a forced code, with a one-tone run for the numerical floor.

    python -m alfselfcal.iip3sweep [--corner typical] [--code 12] [--levels -35 -30 -25 -20]
                                   [--floor-level -25] [--tmax 10p] [--workers 2]
"""

import argparse
import math
import multiprocessing
import sys
from pathlib import Path

import numpy as np

from . import blockrun, kit, measure

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/runs/iip3_level.sp"
F1, F2 = 2.13e9, 2.15e9
WINDOW = (200e-9, 300e-9)


def open_circuit(pin_dbm):
    """Open-circuit amplitude of a 50 ohm source that makes pin_dbm available."""
    return math.sqrt(8 * 50 * 10 ** (pin_dbm / 10) * 1e-3)


def run(job):
    corner, code, pin_dbm, two, tmax, folder = job
    deck = blockrun.compose(BENCH, corner, params=[f"a_two={open_circuit(pin_dbm):.6g}", f"two={two}",
                                                  f"force_a={code}", f"force_b={code}"])
    deck = deck.replace("tran 10p 300n 0 10p", f"tran 10p 300n 0 {tmax}")
    kit.run(deck, folder, minutes=60)
    block = measure.read_wrdata(Path(folder) / "iip3_tran.txt")[0]
    t, v = measure.column(block, "time"), measure.column(block, "v(rfout)")
    low, high = 2 * F1 - F2, 2 * F2 - F1
    return pin_dbm, two, measure.tone_amplitudes(t, v, *WINDOW, [F1, F2, low, high], points=16384)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alfselfcal.iip3sweep", description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="typical", choices=sorted(kit.CORNERS))
    parser.add_argument("--code", type=int, default=12)
    parser.add_argument("--levels", type=float, nargs="+", default=[-35, -30, -25, -20])
    parser.add_argument("--floor-level", type=float, default=-25)
    parser.add_argument("--tmax", default="10p")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    base = ROOT / "build/iip3sweep" / f"{args.corner}_c{args.code}_{args.tmax}"
    jobs = [(args.corner, args.code, level, 1, args.tmax, base / f"two_{level:g}") for level in args.levels]
    jobs.append((args.corner, args.code, args.floor_level, 0, args.tmax, base / f"one_{args.floor_level:g}"))
    with multiprocessing.get_context("fork").Pool(args.workers) as pool:
        results = pool.map(run, jobs)
    print(f"corner {args.corner}, code {args.code} (forced), max step {args.tmax}, window 200-300 ns, schematic")
    print("| Pin a tone (dBm) | fundamental out (dBm) | IM3 low (dBm) | IM3 high (dBm) | IIP3 low (dBm) | IIP3 high (dBm) |")
    print("|---|---|---|---|---|---|")
    levels, im3 = [], []
    for pin, two, (a1, a2, a_low, a_high) in results:
        if not two:
            continue
        p1, p2, pl, ph = (measure.dbm(a) for a in (a1, a2, a_low, a_high))
        print(f"| {pin:g} | {p1:.2f} | {pl:.2f} | {ph:.2f} | {pin + (p1 - pl) / 2:.2f} | {pin + (p2 - ph) / 2:.2f} |")
        levels.append(pin)
        im3.append((pl, ph))
    im3 = np.array(im3)
    for side, column in (("low", 0), ("high", 1)):
        slope = np.polyfit(levels, im3[:, column], 1)[0]
        print(f"slope_{side} = {slope:.3f}")
    floor = next(result for result in results if result[1] == 0)
    two_tone = next(result for result in results if result[1] == 1 and result[0] == args.floor_level)
    for side, index in (("low", 2), ("high", 3)):
        margin = measure.dbm(two_tone[2][index]) - measure.dbm(floor[2][index])
        print(f"floor_margin_{side}_db = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

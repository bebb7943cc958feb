# ---------------------------------------------------------------------------------------
# extraction_rc.py  the core's c and rc extractions side by side
# ---------------------------------------------------------------------------------------
"""The whole circuit's sparam and noise figures on the core's two netlists, side by side.

    python -m alfselfcal.extraction_rc C_RUNS RC_RUNS [--corners typical,fast_hot]

C_RUNS and RC_RUNS are `signoff sim ... sparam noise --out` folders, one with the merged
capacitance-only core and one with its resistance extraction. Prints a markdown table and
whether NF and both S21 band edges of the c runs lie within 0.1 dB of the rc runs. Any run
without its figures fails.
"""

import argparse
import re
import sys
from pathlib import Path

AGREEMENT_DB = 0.1        # c may stand in for rc where NF and S21 differ by no more
FIGURES = [("sparam", "code", "code", "{:.0f}"),
           ("sparam", "s21_min_db", "S21 lowest in band (dB)", "{:.3f}"),
           ("sparam", "s21_max_db", "S21 highest in band (dB)", "{:.3f}"),
           ("sparam", "s11_max_db", "S11 worst in band (dB)", "{:.3f}"),
           ("sparam", "k_min", "Rollett K, least", "{:.3f}"),
           ("sparam", "delta_max", "abs(Delta), greatest", "{:.4f}"),
           ("noise", "code", "code (noise)", "{:.0f}"),
           ("noise", "nf_db", "NF at 2.14 GHz (dB)", "{:.3f}")]
BOUND = {"s21_min_db", "s21_max_db", "nf_db"}


def figures(runs, bench, corner):
    """name -> value that a run's post script printed (post.log in its run folder)."""
    log = Path(runs) / "spec" / bench / corner / "post.log"
    if not log.is_file():
        raise SystemExit(f"{log}: no such file (the run did not finish)")
    found = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log.read_text()))
    return {name: float(value) for name, value in found.items()}


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m alfselfcal.extraction_rc")
    parser.add_argument("c_runs")
    parser.add_argument("rc_runs")
    parser.add_argument("--corners", default="typical,fast_hot")
    args = parser.parse_args(argv[1:])
    print("| corner | figure | c (merged) | rc | rc - c |")
    print("|---|---|---|---|---|")
    worst = 0.0
    for corner in args.corners.split(","):
        c_runs = {bench: figures(args.c_runs, bench, corner) for bench in ("sparam", "noise")}
        rc_runs = {bench: figures(args.rc_runs, bench, corner) for bench in ("sparam", "noise")}
        for bench, name, title, form in FIGURES:
            if name not in c_runs[bench] or name not in rc_runs[bench]:
                raise SystemExit(f"{bench} at {corner}: no {name} in one of the runs")
            c_value, rc_value = c_runs[bench][name], rc_runs[bench][name]
            if name in BOUND:
                worst = max(worst, abs(rc_value - c_value))
            print(f"| {corner} | {title} | {form.format(c_value)} | {form.format(rc_value)} "
                  f"| {form.format(rc_value - c_value)} |")
    verdict = "within" if worst <= AGREEMENT_DB else "outside"
    print(f"\nlargest NF or S21 difference: {worst:.3f} dB, {verdict} {AGREEMENT_DB} dB")


if __name__ == "__main__":
    main(sys.argv)

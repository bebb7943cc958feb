# ---------------------------------------------------------------------------------------
# views.py  S-parameters of the whole IP in both views of the core's multi-finger devices
# ---------------------------------------------------------------------------------------
"""The sparam bench at the five corners in both views of M1 and M2 (runs/match-views.md).

    python -m alfselfcal.views [--workers N] [--build DIR] [--record FILE]

The extracted core is simulated twice (design review E7): as the sign-off has it, each device's
equal fingers as m copies of one finger (build/extracted/lna_core.merged.spice), and as the
schematic writes a multi-finger device, the same fingers as one device of ng fingers
(build/extracted/lna_core.device.spice, layout/merge.py --view device), whose outer-fringe
capacitance the kit's model divides by ng; `-D lna_core_netlist=...` selects the netlist.
Each run calibrates first, then takes S-parameters at the calibrated code, code 0 and code 31.
The match holds when S11 over the band is -8 dB or lower in both views at every corner.
"""

import argparse
import datetime
import subprocess
import sys
from pathlib import Path

from . import convergence, model_records

ROOT = Path(__file__).resolve().parent.parent
CORNERS = convergence.CORNERS
VIEWS = {"merged": "fingers as m copies (sign-off)", "device": "one device of ng fingers (schematic)"}
NETLIST = "build/extracted/lna_core.{view}.spice"
FIGURES = ("code", "s11_max_db", "s21_min_db", "s21_max_db", "k_min", "delta_max", "k_min_20ghz")
S11_LIMIT = -8.0


def run_view(view, build, workers):
    """The sparam bench at the five corners in one view; its --out folder."""
    out = build / view
    command = ["signoff", "sim", "signoff/alfselfcal.toml", "sparam", "--corner", ",".join(CORNERS),
               "--samples", "0", "-D", f"lna_core_netlist={NETLIST.format(view=view)}", "-j", str(workers), "--out", str(out)]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=False, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return out


def read_post(out, corner):
    """The figures that the sparam post printed at a corner; raises on any one missing."""
    log = out / "spec" / "sparam" / corner / "post.log"
    if not log.is_file():
        raise SystemExit(f"{log}: no post log (the run at {corner} did not finish)")
    found = {}
    for line in log.read_text().splitlines():
        name, sep, value = line.partition(" = ")
        if sep and name in FIGURES:
            found[name] = float(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SystemExit(f"{log}: no {', '.join(missing)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alfselfcal.views", description=__doc__.splitlines()[0])
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--build", default="build/views")
    parser.add_argument("--record")
    args = parser.parse_args(argv)
    build = ROOT / args.build
    started = datetime.datetime.now(datetime.timezone.utc)
    figures = {}
    for view in VIEWS:
        out = run_view(view, build, args.workers)
        figures[view] = {corner: read_post(out, corner) for corner in CORNERS}
    worst = {view: max(figures[view][c]["s11_max_db"] for c in CORNERS) for view in VIEWS}
    holds = all(value <= S11_LIMIT for value in worst.values())
    lines = [
        "# S-parameters in both views of the core's multi-finger devices (design review E7)", "",
        "The sparam bench of the sign-off at the five corners, once with the extracted core as the "
        "sign-off simulates it (each device's equal fingers as m copies of one finger) and once with "
        "the same fingers of M1 and M2 written as one device of ng fingers, as the schematic writes "
        "them; the kit's model divides its outer-fringe capacitance by ng, so the second view carries "
        "less gate capacitance. Each run calibrates, then takes S-parameters at the calibrated code "
        "(the figures below), code 0 and code 31 (K and |Delta|).", "",
        f"Made by `python -m alfselfcal.views --workers {args.workers}` (`make match-views`), "
        f"{started:%Y-%m-%d %H:%M} UTC, with {model_records.ngspice_version()}; the runs are "
        + ", ".join(f"`signoff sim signoff/alfselfcal.toml sparam --corner {','.join(CORNERS)} --samples 0 "
                    f"-D lna_core_netlist={NETLIST.format(view=view)} --out {args.build}/{view}`" for view in VIEWS)
        + "; figures from each corner's post log.", "",
        "| corner | view | code | S11 worst (dB) | S21 band (dB) | K 0.1-10 GHz | K 10-20 GHz | abs(Delta) max |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for view in VIEWS:
            f = figures[view][corner]
            lines.append(f"| {corner} | {view} | {f['code']:.0f} | {f['s11_max_db']:.2f} | "
                         f"{f['s21_min_db']:.2f} to {f['s21_max_db']:.2f} | {f['k_min']:.3f} | "
                         f"{f['k_min_20ghz']:.3f} | {f['delta_max']:.3f} |")
    lines += ["", "Views: " + "; ".join(f"{view}: {text}" for view, text in VIEWS.items()) + ".", "",
              f"Worst S11 over the five corners: {worst['merged']:.2f} dB in the sign-off's view and "
              f"{worst['device']:.2f} dB in the device view, against {S11_LIMIT:g} dB: the match "
              + ("holds in both views." if holds else "does not hold in both views."), ""]
    text = "\n".join(lines)
    print(text)
    if args.record:
        Path(ROOT / args.record).write_text(text)
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())

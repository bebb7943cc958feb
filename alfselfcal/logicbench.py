# ---------------------------------------------------------------------------------------
# logicbench.py  the SAR logic's self-checking bench and reset test
# ---------------------------------------------------------------------------------------
"""The logic bench: the SAR FSM in Icarus against the model's gain at five corners.

    python -m alfselfcal.logicbench [--model MODULE]

Run by signoff as the command bench logic_bench, in the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER and SIGNOFF_NETLIST set (the netlist holds bias_dac). Prints
'failures = N' and 'reset_unknowns = N'. A failed build, simulation or parse exits non-zero.
"""

import argparse
import importlib
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import kit

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
CODES = 32
RTL = ["rtl/sar_fsm.sv", "rtl/sar_cosim.sv"]
BENCH = "tests/logic/tb_logic_bench.sv"
RESET = "tests/logic/tb_sar_reset.sv"
EDGE_DB = 1.0            # edge tables: the trip this far beyond every code's S21
MINUTES = 5

NUMBER = r"([-+]?\d+)"


class BenchError(RuntimeError):
    """A build, a simulation or its output that can't be judged."""


# ---- gain tables ------------------------------------------------------------------------

def floor_code(s21, trip):
    """The highest code whose S21 is not above the trip; 0 when every code is above it."""
    below = [code for code, value in enumerate(s21) if value <= trip]
    return max(below) if below else 0


def gain_tables(model):
    """(name, trip_db, [S21 dB at codes 0..31]) for the five corners and the two edge tables."""
    tables = []
    for corner in CORNERS:
        fit = model.load_fit(corner)
        s21 = [float(fit.s21_db(code)) for code in range(CODES)]
        trip = float(fit.trip_db)
        if not all(math.isfinite(value) for value in s21 + [trip]):
            raise BenchError(f"the model's fit at {corner} is not finite")
        tables.append((corner, trip, s21))

    # trip below every code (final 0) and above every code (final 31)
    s21 = tables[0][2]
    tables.append(("trip_below", min(s21) - EDGE_DB, s21))
    tables.append(("trip_above", max(s21) + EDGE_DB, s21))
    return tables


def write_tables(folder, tables):
    for index, (name, trip, s21) in enumerate(tables):
        lines = [name, repr(trip)] + [repr(value) for value in s21]
        Path(folder, f"table{index}.txt").write_text("\n".join(lines) + "\n")


# ---- Icarus -----------------------------------------------------------------------------

def icarus(top, sources, folder, plusargs=()):
    """Build and run one testbench; its standard output, or BenchError."""
    binary = Path(folder, f"{top}.vvp")
    log = Path(folder, f"{top}.log")
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", top, *sources],
                               capture_output=True, text=True, timeout=MINUTES * 60)
        if built.returncode != 0:
            raise BenchError(f"iverilog failed on {top}:\n{built.stdout}{built.stderr}")
        done = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True,
                              timeout=MINUTES * 60)
    except FileNotFoundError as error:
        raise BenchError(f"{error.filename} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{top} ran past {MINUTES} minutes") from error
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp failed on {top} (exit {done.returncode}), see {log}")
    return done.stdout


def count(text, name):
    """The one 'name = N' line of a testbench's output."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines of '{name}' in the output, not one")
    found = re.fullmatch(rf"\s*{name}\s*=\s*{NUMBER}\s*", lines[0])
    if not found:
        raise BenchError(f"garbled line: {lines[0]!r}")
    return int(found[1])


def parse_bench(text, tables):
    """Failed checks of tb_logic_bench, after its own reading of the tables is confirmed."""
    if re.search(r"(?m)^\s*ERROR", text):
        raise BenchError("the bench stopped with an error")
    if count(text, "tables") != len(tables) or count(text, "checks") <= 0:
        raise BenchError("the bench did not run every table")
    landed = {found[1]: (int(found[2]), int(found[3])) for found in
              re.finditer(r"(?m)^table (\S+) expected (\d+) landed (\d+)\s*$", text)}
    for name, trip, s21 in tables:
        if name not in landed:
            raise BenchError(f"the bench reported nothing for table {name}")
        if landed[name][0] != floor_code(s21, trip):
            raise BenchError(f"the bench read table {name} wrong: floor code {landed[name][0]}, "
                             f"not {floor_code(s21, trip)}")
    return count(text, "failures")


def parse_reset(text):
    """Output bits left unknown under reset in tb_sar_reset."""
    if count(text, "reset_checks") <= 0:
        raise BenchError("the reset test checked nothing")
    return count(text, "reset_unknowns")


# ---- the DAC that the SAR drives --------------------------------------------------------

DAC_DECK = """* bias_dac at the 32 codes for the logic bench
.include {header}
.include {netlist}
Vdd   vdd 0 {{vdd}}
Biref vdd iref I = 10u*(temper+273.15)/300.15
.param code=0
Vb4   b4 0 {{vdd*(floor(code/16)-2*floor(code/32))}}
Vb3   b3 0 {{vdd*(floor(code/8)-2*floor(code/16))}}
Vb2   b2 0 {{vdd*(floor(code/4)-2*floor(code/8))}}
Vb1   b1 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
Vb0   b0 0 {{vdd*(floor(code/1)-2*floor(code/2))}}
Xdac  iref b4 b3 b2 b1 b0 vb vbn vbp vdd 0 bias_dac
* the core's current: four of M1's fingers on vb, drain at vdd - 0.6 V
XM1   d1 vb 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
Vsns  dm d1 0
Vd1   vdd dm 0.6
.control
let c = 0
while c < 32
  alterparam code = $&c
  reset
  op
  let id = i(vsns)
  echo "idac_$&c = $&id"
  let c = c + 1
end
.endc
.end
"""


def dac_currents(folder, header, netlist):
    """The core's bias current at codes 0..31 from the DAC's netlist, by ngspice."""
    log = kit.run(DAC_DECK.format(header=header, netlist=netlist), Path(folder, "dac"), minutes=MINUTES)
    found = {int(code): float(value) for code, value in
             re.findall(r"(?m)^idac_(\d+)\s*=\s*([-+]?\d\S*)\s*$", log)}
    if sorted(found) != list(range(CODES)):
        raise BenchError(f"the DAC run printed {len(found)} of {CODES} currents")
    return [found[code] for code in range(CODES)]


def falling_steps(currents):
    """Code steps where the current does not rise: each would turn a SAR decision round."""
    return [code for code in range(1, len(currents)) if not currents[code] > currents[code - 1]]


# ---- run --------------------------------------------------------------------------------

def run(folder, header, netlist, model):
    folder = Path(folder)
    tables = gain_tables(model)
    write_tables(folder, tables)
    bench = icarus("tb_logic_bench", [*RTL, BENCH], folder, [f"+tables={folder}", f"+count={len(tables)}"])
    reset = icarus("tb_sar_reset", [RTL[0], RESET], folder)
    failures = parse_bench(bench, tables)
    unknowns = parse_reset(reset)
    for line in bench.splitlines() + reset.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line, file=sys.stderr)

    steps = falling_steps(dac_currents(folder, header, netlist))
    for code in steps:
        print(f"FAIL: the DAC's current does not rise from code {code - 1} to {code}", file=sys.stderr)
    return failures + len(steps), unknowns


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this under signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--model", default="alfselfcal.model",
                        help="the module whose load_fit(corner) gives s21_db(code) and trip_db")
    args = parser.parse_args(argv)
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        model = importlib.import_module(args.model)
        failures, unknowns = run(folder, header, netlist, model)
    except (BenchError, kit.SpiceError, ImportError, OSError) as error:
        print(f"logicbench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

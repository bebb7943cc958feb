"""Runs ngspice on the kit at a corner: one process, one thread, one run folder each.

The sizer and the block benches outside sign-off use this; sign-off runs its own benches
through `signoff`. Any ngspice error, a crash or a missing output raises SpiceError:
a run that can't be read is never a pass or a zero.
"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "alfselfcal.toml"
FIXTURE = Path(__file__).resolve().parent.parent / "benches" / "fixture.sp"
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def sign_off_options():
    """The sign-off's integration setting ([spice] options), which every block run shares."""
    return tomllib.loads(CONFIG.read_text())["spice"]["options"]


def spice_number(word):
    """A number as SPICE writes it (20n, 1.2, 3e-9); ValueError if it is none."""
    number = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", word.strip().lower())
    if not number:
        raise ValueError(f"{word!r} is not a number")
    return float(number[1]) * _SCALE.get(number[2], 1.0)


def fixture_param(name):
    """A .param value of benches/fixture.sp (SPICE suffixes read), so that block runs and post
    scripts take the IP's own levels and times from the one place that sets them."""
    found = re.search(rf"(?m)^\.param\b.*\b{name}=(\S+)", FIXTURE.read_text())
    if not found:
        raise ValueError(f"benches/fixture.sp has no .param {name}")
    try:
        return spice_number(found[1])
    except ValueError as error:
        raise ValueError(f"benches/fixture.sp: {name}={found[1]} is not a number") from error


# The five corners of the specification's sign-off table (process, vdd, temp, passives).
CORNERS = {
    "typical": ("tt", 1.2, 27, "typ"),
    "slow_cold": ("ss", 1.08, -40, "wcs"),
    "slow_hot": ("ss", 1.08, 125, "wcs"),
    "fast_cold": ("ff", 1.32, -40, "bcs"),
    "fast_hot": ("ff", 1.32, 125, "bcs"),
}

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open|^Undefined parameter", re.M)


class SpiceError(RuntimeError):
    """ngspice failed, or its output could not be read."""


def header(corner="typical", mismatch=False, seed=1):
    """Model lines for a corner, as the kit's corner libraries name them."""
    process, vdd, temp, passive = CORNERS[corner]
    end = "_mismatch" if mismatch else ""
    dio = process if process in ("ss", "ff") else "tt"
    libs = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}", "RES": f"res_{passive}{end}",
            "CAP": f"cap_{passive}{end}", "HBT": f"hbt_{passive}{end}", "DIO": f"dio_{dio}"}
    lines = [f".lib {MODELS}/corner{name}.lib {section}" for name, section in libs.items()]
    lines += [f".include {MODELS}/sg13g2_bondpad.lib",
              f".option seed={seed} {sign_off_options()}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """ngspice's start-up file for the kit's compiled models, one thread."""
    osdi = sorted((PDK / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, minutes=10):
    """Run one deck in its own folder. Returns the log text; raises SpiceError on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / "deck.sp"
    deck.write_text(deck_text if deck_text.rstrip().endswith(".end") else deck_text + "\n.end\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice timed out after {minutes} min in {folder}") from error
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    found = _ERROR.search(log)
    if done.returncode != 0 or found:
        raise SpiceError(f"ngspice failed in {folder}: {found[0] if found else f'exit {done.returncode}'}")
    return log


def values(log):
    """{name: value} of the 'name = number' lines that meas and print write. A failed measure raises."""
    failed = re.findall(r"(?im)^\s*(\w+)\s*=\s*failed", log) + re.findall(r"(?im)meas\w*\s+\w+\s+(\w+).*failed!", log)
    if failed:
        raise SpiceError(f"measure {failed[0]} failed")
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", log):
        found[name.lower()] = float(number)
    return found

# ---------------------------------------------------------------------------------------
# datasheet.py  doc/datasheet.md and its plots from sign-off runs
# ---------------------------------------------------------------------------------------
"""Writes the datasheet and its plots from the latest sign-off run and the recorded runs.

    python -m alfselfcal.datasheet [--signoff build/signoff] [--noise-sweep DIR]
                                   [--doc doc] [--runs runs]

Every figure comes from a file that it reads: the sign-off run's spec/values.csv and
spec/table.md, its bench folders, the configuration, the fixture and runs/. A file that it
needs and can't find or read stops it with a non-zero exit, and nothing is written.
"""

import argparse
import csv
import json
import math
import re
import shutil
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import kit, measure, rf

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/alfselfcal.toml"
DRAWN_CONFIGS = ["lna_core", "bias_dac"]
CODE_LINES = ["v(xtop.b4)", "v(xtop.b3)", "v(xtop.b2)", "v(xtop.b1)", "v(xtop.b0)"]

# Pins of the top: direction and function. The order and names are checked against the
# .subckt line of ip/alfselfcal.sp, so a port added there stops the generator.
PINS = [
    ("rfin",     "RF input",      "LNA input, bond pad with 2 kV ESD diodes, 50 ohm source"),
    ("rfout",    "RF output",     "LNA output, bond pad with 2 kV ESD diodes, 50 ohm load"),
    ("clk",      "digital in",    "calibration clock"),
    ("rst_n",    "digital in",    "active-low reset, whose release starts the calibration"),
    ("force_en", "digital in",    "manual code mode (the logic's force mode)"),
    ("f4",       "digital in",    "manual code, bit 4 (MSB)"),
    ("f3",       "digital in",    "manual code, bit 3"),
    ("f2",       "digital in",    "manual code, bit 2"),
    ("f1",       "digital in",    "manual code, bit 1"),
    ("f0",       "digital in",    "manual code, bit 0"),
    ("done",     "digital out",   "high once the calibration is done and the latch's strobe has stopped"),
    ("iref",     "analog in",     "PTAT bias current into the pin"),
    ("vdb",      "analog in",     "detector gate bias level"),
    ("vthr",     "analog in",     "detector threshold level (vthr - vdb sets the gain target)"),
    ("vdd",      "supply",        "supply"),
    ("vss",      "ground",        "ground reference"),
]

# The analog blocks, checked against the configuration's cell list
BLOCKS = {
    "lna_core": "inductively degenerated cascode on sg13_lv NMOS, L-section input match, "
                "tank of coil, rppd and MIM, capacitive output tap",
    "bias_dac": "NMOS mirror from iref with a 5-bit binary-weighted current DAC into the "
                "replica diode that biases the core",
    "peak_det": "PMOS source-follower peak detector on rfout beside a ratioed replica follower",
    "preamp":   "resistor-loaded differential preamplifier with large input devices",
    "sa_latch": "StrongARM latch with a set-reset stage holding q",
}


class SheetError(ValueError):
    """A file that the datasheet needs is missing or can't be read."""


# ---------------------------------------------------------------------------------------
# inputs
# ---------------------------------------------------------------------------------------

@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def need(path):
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    return path


def read_values(path):
    """Rows of a signoff values.csv (row, where, value, unit, netlist)."""
    path = need(path)
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise SheetError(f"{path}: header {header}, not row,where,value,unit,netlist")
        values = []
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != 5:
                raise SheetError(f"{path}:{number}: {len(fields)} fields, not 5")
            try:
                value = float(fields[2])
            except ValueError as error:
                raise SheetError(f"{path}:{number}: value '{fields[2]}' is not a number") from error
            if not math.isfinite(value) or not fields[0] or not fields[1]:
                raise SheetError(f"{path}:{number}: an empty field or a value that is not finite")
            values.append(Value(fields[0], fields[1], value, fields[3], fields[4]))
    if not values:
        raise SheetError(f"{path}: no rows")
    return values


def split_row(line):
    """Cells of a markdown table line; an escaped pipe stays in its cell."""
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        raise SheetError(f"not a table line: {line[:60]}")
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def read_markdown_table(text, first_header, source):
    """{header: [cells]} of the first markdown table whose first header is first_header."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        if line.startswith("|") and split_row(line)[0].lower() == first_header.lower():
            header = split_row(line)
            rows = []
            for body in lines[start + 2:]:
                if not body.startswith("|"):
                    break
                cells = split_row(body)
                if len(cells) != len(header):
                    raise SheetError(f"{source}: a row of {len(cells)} cells under {len(header)} headers")
                rows.append(dict(zip(header, cells)))
            if not rows:
                raise SheetError(f"{source}: the table '{first_header}' has no rows")
            return rows
    raise SheetError(f"{source}: no table whose first column is '{first_header}'")


def read_status(path):
    """{about: (limit, status)} from a signoff spec/table.md."""
    path = need(path)
    rows = read_markdown_table(path.read_text(), "Row", path)
    for needed in ("Limit", "Status"):
        if needed not in rows[0]:
            raise SheetError(f"{path}: no column {needed}")
    return {row["Row"]: (row["Limit"], row["Status"]) for row in rows}


def load_toml(path, seen=None):
    """A signoff configuration with its includes: (spec rows with their file, corners, the rest)."""
    path = need(ROOT / path if not Path(path).is_absolute() else path)
    seen = seen or []
    if path in seen:
        raise SheetError(f"{path}: included twice")
    seen.append(path)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SheetError(f"{path}: {error}") from error
    rows = [dict(row, source=path.name) for row in data.get("spec", [])]
    corners = list(data.get("corner", []))
    included = data.get("include", [])
    for child in [included] if isinstance(included, str) else included:
        child_rows, child_corners, _ = load_toml(child, seen)
        rows = child_rows + rows
        corners = child_corners + corners
    return rows, corners, data


def post_log(run):
    """(calibrated code, sweep's best code or None, S21 by code or None) of a bench run's post.log."""
    text = need(Path(run) / "post.log").read_text()
    codes = re.findall(r"(?m)^code = (\d+)$", text)
    if len(codes) != 1:
        raise SheetError(f"{run}/post.log: {len(codes)} lines 'code = N', not 1")
    best = re.findall(r"(?m)^sweep_best_code = (\d+)$", text)
    sweep = re.findall(r"(?m)^S21 at 2\.14 GHz by code 0\.\.31 \(dB\): (.*)$", text)
    s21 = None
    if sweep:
        try:
            s21 = np.array([float(word) for word in sweep[-1].split()])
        except ValueError as error:
            raise SheetError(f"{run}/post.log: a garbled S21 sweep") from error
        if len(s21) != 32 or not np.all(np.isfinite(s21)):
            raise SheetError(f"{run}/post.log: the S21 sweep holds {len(s21)} values, not 32")
    return int(codes[0]), int(best[0]) if best else None, s21


def plain_status(status):
    """signoff's status without its netlist words: signoff says "on the schematic" when any cell of
    a bench is a schematic, so the datasheet names each run's extracted cells beside its table."""
    return re.sub(r" on the (schematic|layout|extracted layout)\b", "", status)


def netlist_of(run, cells):
    """How a bench run simulated the IP's cells, from its cells.spice."""
    text = need(Path(run) / "cells.spice").read_text()
    extracted = [cell for cell in cells if re.search(rf"(?m)^\* {cell}, extracted by the project$", text)]
    schematic = [cell for cell in cells if cell not in extracted and re.search(rf"(?m)^\* {cell}$", text)]
    if not extracted and not schematic:
        raise SheetError(f"{run}/cells.spice names none of the cells {', '.join(cells)}")
    words = []
    if extracted:
        words.append("extracted " + ", ".join(extracted))
    if schematic:
        words.append("schematic " + ", ".join(schematic))
    return " with ".join(words)


HELD_CODE = ("The code is held from done until rst_n is asserted again, so S21 then follows temperature and "
             "supply. A code calibrated hot and held at -40 C leaves band S21 below 11.5 dB. Assert rst_n "
             "again to recalibrate.")


def fixture_figures():
    """The operating point that benches/fixture.sp sets: tone, clock, reset and bias."""
    text = need(ROOT / "benches" / "fixture.sp").read_text()

    def found(pattern, what):
        match = re.search(pattern, text, re.M)
        if not match:
            raise SheetError(f"benches/fixture.sp: no {what}")
        return match

    amplitude = spice_number(found(r"^\.param\b.*\ba_rf=(\S+)", "a_rf")[1])
    tone = float(found(r"a_rf \* sin\(2\*pi\*([0-9.eE+-]+)\*time\)", "tone frequency")[1])
    pulse = found(r"^Vclk\s+\S+\s+\S+\s+pulse\(([^)]*)\)", "clock pulse")[1].split()
    release = spice_number(found(r"^\.param\b.*\bt_rel=(\S+)", "t_rel")[1])
    iref = found(r"^Biref\b.*I\s*=\s*(\S+)\*\(temper\+273\.15\)/([0-9.]+)", "iref law")
    package_r = spice_number(found(r"^Rpkg\s+\S+\s+\S+\s+(\S+)", "package resistance")[1])
    package_l = spice_number(found(r"^Lpkg\s+\S+\s+\S+\s+(\S+)", "package inductance")[1])
    levels = found(r"^\.param vdb=(\S+) vthr_off=(\S+)$", "detector levels vdb and vthr_off")
    found(r"^\.param vthr=\{vdb\+vthr_off\}$", "vthr as vdb + vthr_off")
    feeds = [spice_number(found(rf"^{name}\s+\S+\s+{node}\s+(\S+)$", f"{node}'s feed resistor")[1])
             for name, node in (("Rdb", "vdb"), ("Rthr", "vthr"))]
    if feeds[0] != feeds[1]:
        raise SheetError(f"benches/fixture.sp: vdb and vthr are fed through {feeds[0]} and {feeds[1]} ohm")
    ground = found(r"^\.param lgnd=(\S+) rgnd=(\S+)$", "ground return lgnd and rgnd")
    return {
        "tone_hz": tone,
        "tone_dbm": 10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3),
        "clock_hz": 1 / spice_number(pulse[6]),
        "release_s": release,
        "iref_a": spice_number(iref[1]),
        "iref_kelvin": float(iref[2]),
        "package_ohm": package_r,
        "package_h": package_l,
        "vdb_v": spice_number(levels[1]),
        "vthr_off_v": spice_number(levels[2]),
        "detector_feed_ohm": feeds[0],
        "ground_h": spice_number(ground[1]),
        "ground_ohm": spice_number(ground[2]),
    }


def spice_number(word):
    try:
        return kit.spice_number(word)
    except ValueError as error:
        raise SheetError(f"'{word}' is not a SPICE number") from error


def readme_diagram():
    """The block diagram of the README, the fenced block under its block-diagram heading."""
    text = need(ROOT / "README.md").read_text()
    match = re.search(r"(?ms)^## \d+\. Block diagram\s*\n+```\n(.*?)\n```", text)
    if not match:
        raise SheetError("README.md: no fenced block diagram under its 'Block diagram' heading")
    return match[1]


def banner(path):
    """The description of a file's ruled banner (its second line)."""
    lines = need(path).read_text().splitlines()
    if len(lines) < 3 or not re.match(r"^[*#] -{20,}$", lines[0]):
        raise SheetError(f"{path}: no ruled banner")
    words = lines[1][1:].split(None, 1)
    if len(words) != 2:
        raise SheetError(f"{path}: no description in its banner")
    return words[1].strip()


def top_ports():
    text = need(ROOT / "ip" / "alfselfcal.sp").read_text()
    match = re.search(r"(?mi)^\.subckt\s+alfselfcal\s+(.*)$", text)
    if not match:
        raise SheetError("ip/alfselfcal.sp: no .subckt alfselfcal")
    return match[1].split()


def pending_rows(path):
    """[(group, key, reason)] of signoff/pending, grouped by its ruled headings."""
    rows, group = [], ""
    for line in need(path).read_text().splitlines():
        heading = re.match(r"^# -+ (.*?) -+$", line)
        if heading:
            group = heading[1]
            continue
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) != 2:
            raise SheetError(f"{path}: the row '{line[:40]}' has no reason")
        rows.append((group, words[0], words[1].strip()))
    return rows


def mismatch_record(path):
    """(seeded samples, the run without mismatch) of runs/mismatch-slow.md's samples table."""
    path = need(path)
    rows = read_markdown_table(path.read_text(), "sample", path)
    samples, nominal = [], None
    for row in rows:
        try:
            entry = {"code": int(row["final code"]), "best": int(row["best code"]),
                     "error": float(row["code error (LSB)"]), "s21": float(row["S21 at final code (dB)"])}
        except (KeyError, ValueError) as error:
            raise SheetError(f"{path}: a garbled samples row ({error})") from error
        if row["sample"].isdigit():
            samples.append(entry)
        else:
            nominal = entry
    if not samples:
        raise SheetError(f"{path}: no seeded samples")
    return samples, nominal


# ---------------------------------------------------------------------------------------
# formatting
# ---------------------------------------------------------------------------------------

def shown(path):
    """A path as the datasheet prints it: from the project's root where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if ROOT in path.parents else str(path)


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def corner_of(where, corners):
    """The corner of a values.csv 'where' (CORNER, 'CORNER sample N', 'CORNER, sigma of N samples')."""
    for corner in sorted(corners, key=len, reverse=True):
        if where == corner or where.startswith(corner + " ") or where.startswith(corner + ","):
            return corner
    raise SheetError(f"'{where}' names no corner of the configuration")


def run_folder(spec_dir, bench, where, corners):
    """A values.csv 'where' as signoff names its run folder (a row's conditions and sample in it)."""
    corner = corner_of(where, corners)
    if "sigma of" in where:
        return Path(spec_dir) / bench / f"{corner}_sample_1"
    return Path(spec_dir) / bench / re.sub(r"[^\w.+-]", "_", where)


# ---------------------------------------------------------------------------------------
# plots
# ---------------------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": "alfselfcal/datasheet.py"})


def sparam_curves(spec_dir, corners):
    """{corner: (code, wide freq, wide S, band freq, band S11, band S21)} of the sparam bench."""
    curves = {}
    for corner in corners:
        run = Path(spec_dir) / "sparam" / corner
        code, _, _ = post_log(run)
        rb = measure.read_wrdata(need(run / "sp_rb.txt"))[0]
        vdd = float(measure.column(rb, "v(vdd)")[0])
        read = measure.code_from_levels([measure.column(rb, line)[0] for line in CODE_LINES], vdd)
        if read != code:
            raise SheetError(f"{run}: the first small-signal pass ran at code {read}, not the calibrated {code}")
        wide = measure.read_wrdata(need(run / "sp_s.txt"))[0]
        band = measure.read_wrdata(need(run / "sp_band.txt"))[0]
        curves[corner] = (code, measure.column(wide, "frequency"),
                          {name: measure.complex_column(wide, name) for name in ("S_1_1", "S_2_1")},
                          measure.column(band, "frequency"),
                          measure.complex_column(band, "S_1_1"), measure.complex_column(band, "S_2_1"))
    return curves


def plot_sparams(curves, path):
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(7.5, 5.2))
    for corner, (code, freq, wide, bfreq, s11, s21) in curves.items():
        label = f"{corner} (code {code})"
        axes[0, 0].semilogx(freq / 1e9, rf.db20(wide["S_2_1"]), label=label)
        axes[0, 1].semilogx(freq / 1e9, rf.db20(wide["S_1_1"]), label=label)
        axes[1, 0].plot(bfreq / 1e9, rf.db20(s21), marker=".", label=label)
        axes[1, 1].plot(bfreq / 1e9, rf.db20(s11), marker=".", label=label)
    titles = [["S21, 0.1-10 GHz", "S11, 0.1-10 GHz"], ["S21 in band", "S11 in band"]]
    for row in range(2):
        for col in range(2):
            axes[row, col].set_title(titles[row][col])
            axes[row, col].set_xlabel("frequency (GHz)")
            axes[row, col].set_ylabel("dB")
    axes[0, 0].legend(fontsize=6)
    save(figure, path)
    plt.close(figure)


def noise_curves(folder, corners, file_name):
    """{corner: (freq, NF dB)} from each corner's wrdata of inoise_spectrum."""
    curves = {}
    for corner in corners:
        block = measure.read_wrdata(need(Path(folder) / corner / file_name))[0]
        freq = measure.column(block, "frequency")
        curves[corner] = (freq, rf.nf_db(measure.column(block, "inoise_spectrum")))
    return curves


def plot_noise(sweeps, points, path, band):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.5, 3.6))
    for corner, (freq, nf) in sweeps.items():
        line, = axis.plot(freq / 1e9, nf, label=corner)
        pfreq, pnf = points[corner]
        axis.plot(pfreq / 1e9, pnf, "o", color=line.get_color())
    axis.axvspan(band[0] / 1e9, band[1] / 1e9, color="0.85", zorder=0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.set_title("Noise figure at the calibrated code (.noise, latch clock stopped)")
    axis.legend(fontsize=7)
    save(figure, path)
    plt.close(figure)


def plot_codes(sweeps, path, target_db, limits):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.5, 3.8))
    for corner, (code, best, s21) in sweeps.items():
        line, = axis.plot(range(32), s21, marker=".", markersize=3, label=corner)
        axis.plot(code, s21[code], "o", markersize=8, mfc="none", color=line.get_color())
        axis.plot(best, s21[best], "x", markersize=7, color=line.get_color())
    axis.axhline(target_db, color="k", linewidth=0.8, linestyle="--")
    for limit in limits:
        axis.axhline(limit, color="r", linewidth=0.8, linestyle=":")
    axis.set_xlabel("DAC code")
    axis.set_ylabel("S21 at 2.14 GHz (dB)")
    axis.set_title("S21 against code; o: code chosen by the circuit, x: sweep's best code")
    axis.legend(fontsize=7)
    save(figure, path)
    plt.close(figure)


# ---------------------------------------------------------------------------------------
# the datasheet
# ---------------------------------------------------------------------------------------

class Sheet:
    def __init__(self, signoff_dir, noise_sweep, doc_dir, runs_dir):
        self.signoff_dir = Path(signoff_dir)
        self.spec_dir = self.signoff_dir / "alfselfcal" / "spec"
        self.noise_sweep = Path(noise_sweep) if noise_sweep else self.spec_dir / "noise"
        self.doc_dir = Path(doc_dir)
        self.staging = None
        self.runs_dir = Path(runs_dir)
        self.rows, corner_rows, self.config = load_toml(CONFIG)
        self.corners = [corner["name"] for corner in corner_rows]
        self.corner_rows = corner_rows
        if not self.corners:
            raise SheetError(f"{CONFIG}: no corners")
        self.cells = list(self.config.get("library", {}).get("cells", []))
        self.values = read_values(self.spec_dir / "values.csv")
        self.status = read_status(self.spec_dir / "table.md")
        self.report = need(self.signoff_dir / "alfselfcal" / "report.json")
        self.netlist_keys = {}
        known = {row["name"] for row in self.rows}
        for value in self.values:
            if value.row not in known:
                raise SheetError(f"values.csv: row '{value.row}' is not in {CONFIG}")
            corner_of(value.where, self.corners)

    # ---- helpers
    def run_name(self):
        """The short name that captions give the sign-off run."""
        stamp = datetime.fromtimestamp(self.report.stat().st_mtime, timezone.utc)
        return f"the sign-off run of {stamp:%Y-%m-%d %H:%M} UTC"

    def verdict(self):
        try:
            verdict = json.loads(self.report.read_text())["verdict"]
        except (ValueError, KeyError, TypeError) as error:
            raise SheetError(f"{self.report}: no verdict") from error
        return str(verdict)

    def row_values(self, name):
        return [value for value in self.values if value.row == name]

    def netlist_key(self, row, values):
        """A short key for the netlists that a row's values were simulated on."""
        bench = row["figure"].split(".")[0]
        labels = set()
        for value in values:
            if value.netlist in ("configured", "layout"):
                labels.add("drawn layout (GDS), own measure" if value.netlist == "configured" else "extracted layout")
            elif bench in ("model", "model_blocks"):
                labels.add("model, fitted to block runs")
            else:
                labels.add(netlist_of(run_folder(self.spec_dir, bench, value.where, self.corners), self.cells))
        keys = []
        for label in sorted(labels):
            if label not in self.netlist_keys:
                self.netlist_keys[label] = chr(ord("A") + len(self.netlist_keys))
            keys.append(self.netlist_keys[label])
        return ", ".join(keys)

    def status_of(self, row):
        found = self.status.get(row.get("about", ""))
        if found is None:
            raise SheetError(f"table.md has no row '{row.get('about', row['name'])}'")
        return found

    def corner_table(self, rows):
        """Rows by corner. A mismatch row shows its worst sample at each corner, a statistic its
        figure; a corner that a row leaves out reads n/a."""
        out = []
        for row in rows:
            values = self.row_values(row["name"])
            limit, status = self.status_of(row)
            by_corner = {}
            for value in values:
                by_corner.setdefault(corner_of(value.where, self.corners), []).append(value)
            unit = row.get("unit", "")
            cells = [row["name"], row.get("about", ""), limit if limit == "no limit" else f"{limit} {unit}".strip()]
            for corner in self.corners:
                found = [value.value for value in by_corner.get(corner, [])]
                if ("corners" in row and corner not in row["corners"]) or \
                        ("samples" in row and "corners" not in row and values and not found):
                    cells.append("n/a")
                elif not found:
                    cells.append("")
                elif len(found) == 1:
                    cells.append(number(found[0]))
                else:
                    worst = max(found) if "max" in row else min(found)
                    cells.append(f"{number(worst)} (worst of {len(found)})")
            cells += [self.netlist_key(row, values) if values else "", plain_status(status)]
            out.append(cells)
        keys = sorted({key.strip() for cells in out for key in cells[-2].split(",") if key.strip()})
        if len(keys) == 1:
            # one netlist for every row: said once beside the table, not on each row
            label = {key: label for label, key in self.netlist_keys.items()}[keys[0]]
            return (f"Every row below was simulated on one netlist: {label}.\n\n"
                    + table(["row", "what", "limit"] + self.corners + ["status"], [c[:-2] + c[-1:] for c in out]))
        legend = {key: label for label, key in self.netlist_keys.items()}
        return ("Netlists of this table's rows: " + "; ".join(f"{key}, {legend[key]}" for key in keys) + ".\n\n"
                + table(["row", "what", "limit"] + self.corners + ["netlist", "status"], out))

    # ---- sections
    def design(self):
        band = sparam_curves(self.spec_dir, self.corners[:1])[self.corners[0]][3]
        figures = fixture_figures()
        blocks = []
        if sorted(self.cells) != sorted(BLOCKS):
            raise SheetError(f"{CONFIG}'s cells {self.cells} differ from the datasheet's block list")
        run = self.spec_dir / "sparam" / self.corners[0]
        for cell in self.cells:
            blocks.append([cell, BLOCKS[cell], netlist_of(run, [cell]).split()[0]])
        lines = [
            "## 1. Design",
            "",
            f"alfselfcal is a low-noise amplifier for {band.min() / 1e9:.2f} to {band.max() / 1e9:.2f} GHz on "
            "IHP SG13G2 that trims its own gain at power-up. An inductively degenerated cascode on "
            "sg13_lv NMOS takes its bias from a 5-bit current DAC. A source-follower peak detector reads "
            "the output while a tone is applied, and a preamplifier and a StrongARM latch tell a "
            "successive-approximation state machine whether the gain is above its target. The code is "
            f"set, `done` rises and the latch's clock stops on the seventh rising edge of clk after reset is "
            f"released, at most {7e9 / figures['clock_hz']:.0f} ns later. " + HELD_CODE,
            "",
            "```",
            readme_diagram(),
            "```",
            "",
            f"The analog blocks are listed below with the netlist on which {self.run_name()} simulated them.",
            "",
            table(["block", "description", "simulated as"], blocks),
        ]
        return "\n".join(lines)

    def pins(self):
        ports = top_ports()
        if ports != [pin[0] for pin in PINS]:
            raise SheetError(f"ip/alfselfcal.sp's ports {ports} differ from the datasheet's pin list")
        return "\n".join(["## 2. Pins", "",
                          "The top subcircuit `alfselfcal` has the following ports, in its order.", "",
                          table(["pin", "type", "function"], PINS)])

    def powerup(self):
        """(supply ramp, reset hold) in s of the power-up rows, whose hold the datasheet states."""
        found = {(row.get("at", {}).get("t_up"), row.get("at", {}).get("t_rel"))
                 for row in self.rows if row["name"].startswith("powerup_")}
        if len(found) != 1 or not all(isinstance(value, float) and value > 0 for value in next(iter(found))):
            raise SheetError(f"{CONFIG}: the powerup rows give no one supply ramp and reset hold (at t_up, t_rel)")
        return next(iter(found))

    def conditions(self):
        figures = fixture_figures()
        ramp, hold = self.powerup()
        vdds = [corner["vdd"] for corner in self.corner_rows]
        temps = [corner["temp"] for corner in self.corner_rows]
        corners = [[c["name"], c["process"], number(c["vdd"]), number(c["temp"]),
                    c.get("res", "typical"), c.get("cap", "typical"), c.get("hbt", "typical")]
                   for c in self.corner_rows]
        conditions = [
            ["supply vdd", f"{number(min(vdds))} to {number(max(vdds))} V"],
            ["temperature", f"{number(min(temps))} to {number(max(temps))} C"],
            ["calibration tone at rfin", f"{figures['tone_dbm']:.1f} dBm available from 50 ohm at "
                                         f"{figures['tone_hz'] / 1e9:.2f} GHz"],
            ["calibration clock", f"{figures['clock_hz'] / 1e6:.0f} MHz"],
            ["reset release against clk", "2.5 ns before a rising edge in every sign-off bench; at other phases "
                                          "done comes up to one clock period later"],
            ["reset held after vdd reaches its final value, tone applied",
             f"{hold * 1e9:.0f} ns (the sign-off ramps vdd from 0 V in {ramp * 1e9:.0f} ns)"],
            ["reset held to recalibrate, vdd and bias settled, tone applied", f"{figures['release_s'] * 1e9:.0f} ns"],
            ["iref", f"{figures['iref_a'] * 1e6:.0f} uA x T / {figures['iref_kelvin']} K (PTAT)"],
            ["vdb", f"{number(figures['vdb_v'])} V, through {number(figures['detector_feed_ohm'] / 1e3)} kohm"],
            ["vthr", f"vdb {'-' if figures['vthr_off_v'] < 0 else '+'} {abs(figures['vthr_off_v']) * 1e3:g} mV "
                     f"at every corner, through {number(figures['detector_feed_ohm'] / 1e3)} kohm"],
            ["supply feed in the testbench", f"{number(figures['package_h'] * 1e9)} nH and "
                                             f"{number(figures['package_ohm'])} ohm of package"],
            ["ground return to the board", f"{number(figures['ground_h'] * 1e9)} nH and "
                                           f"{number(figures['ground_ohm'])} ohm in every sign-off bench; K stays "
                                           "above 1 only with a return this short"],
        ]
        return "\n".join([
            "## 3. Operating conditions", "",
            "The IP is specified under the conditions below. Every calibrating bench applies them through "
            "one testbench fixture.", "",
            table(["condition", "value"], conditions), "",
            "The sign-off runs every row at the five corners listed below. Slow corners take the kit's "
            "worst-case passives and fast corners its best-case ones.", "",
            table(["corner", "MOS", "vdd (V)", "temperature (C)", "resistors", "MIM", "HBT"], corners),
        ])

    def characteristics(self):
        locked = [row for row in self.rows if row["source"] != Path(CONFIG).name]
        project = [row for row in self.rows if row["source"] == Path(CONFIG).name]
        binding = [row for row in locked if not row.get("stretch")]
        measured = [row for row in binding if self.row_values(row["name"])]
        unmeasured = [row for row in binding if not self.row_values(row["name"])]
        stretch = [row for row in locked if row.get("stretch")]
        own = project
        out = [
            "## 4. Electrical characteristics", "",
            "NF is a .noise figure at the calibrated code, taken after calibration with the latch's clock "
            "stopped. ngspice has no periodic noise analysis, so the noise of the clocked comparator "
            "during calibration is not included. S-parameters and NF refer to 50 ohm at both ports.", "",
            f"The binding rows of the specification are listed below at every corner, from {self.run_name()}. "
            "Each bench runs its own calibration transient and measures at the code that the circuit chose.", "",
            self.corner_table(measured), "",
            "The stretch rows are listed below. They are printed and gate nothing.", "",
            self.corner_table(stretch), "",
            "The project's own rows, which guard the calibration and the comparator, are listed below.", "",
            self.corner_table(own), "",
        ]
        if unmeasured:
            out += ["The rows below were not measured in this run. Section 9 gives the reasons.", "",
                    table(["row", "what", "status"],
                          [[row["name"], row.get("about", ""), self.status_of(row)[1]] for row in unmeasured]), ""]
        drawn = []
        for name in DRAWN_CONFIGS:
            spec = self.signoff_dir / name / "spec"
            if not spec.is_dir():
                continue
            rows, _, _ = load_toml(f"signoff/{name}.toml")
            values = read_values(spec / "values.csv")
            status = read_status(spec / "table.md")
            for row in rows:
                found = {value.where: value for value in values if value.row == row["name"]}
                limit, verdict = status.get(row.get("about", ""), ("", "not in table.md"))
                drawn.append([f"{name}: {row['name']}", row.get("about", ""), f"{limit} {row.get('unit', '')}".strip()]
                             + [number(found[c].value) if c in found else "" for c in self.corners]
                             + [plain_status(verdict)])
        if drawn:
            out += ["The drawn cells' own sign-off runs (kind analog, DRC, LVS and extraction) hold the rows "
                    f"below, from {shown(self.signoff_dir)}. Each runs on its cell's own extraction alone: "
                    "lna_core's with wire resistance, bias_dac's capacitance only, each unit its own instance.", "",
                    table(["row", "what", "limit"] + self.corners + ["status"], drawn), ""]
        out += ["The netlists of the tables above read as follows. Each comes from the cells.spice of the "
                "bench runs that gave the row's figures. The status column is the sign-off's word, less its "
                "\"on the schematic\", which signoff says of a bench when any one of its cells is a schematic: "
                "the netlists below say which cells each run took extracted.", "",
                table(["key", "netlist"], [[key, label] for label, key in self.netlist_keys.items()])]
        return "\n".join(out)

    def plots(self):
        curves = sparam_curves(self.spec_dir, self.corners)
        plot_sparams(curves, self.staging / "datasheet_sparam.png")
        sweeps = noise_curves(self.noise_sweep, self.corners, "nf_sweep.txt")
        points = noise_curves(self.spec_dir / "noise", self.corners, "nf_noise.txt")
        band = curves[self.corners[0]][3]
        plot_noise(sweeps, points, self.staging / "datasheet_nf.png", (band.min(), band.max()))
        codes = {}
        for corner in self.corners:
            code, best, s21 = post_log(self.spec_dir / "cal" / corner)
            if best is None or s21 is None:
                raise SheetError(f"{self.spec_dir}/cal/{corner}/post.log: no sweep_best_code or S21 sweep")
            codes[corner] = (code, best, s21)
        from .post import TARGET_DB
        function = [row for row in self.rows if row["name"] == "function"]
        if len(function) != 1 or "min" not in function[0] or "max" not in function[0]:
            raise SheetError(f"{CONFIG}: no row 'function' with a min and a max")
        plot_codes(codes, self.staging / "datasheet_code.png", TARGET_DB,
                   (function[0]["min"], function[0]["max"]))
        cal_rows = [[corner, code, best, abs(code - best), f"{s21[code]:.2f}", f"{s21[best]:.2f}"]
                    for corner, (code, best, s21) in codes.items()]
        noise_source = (f"the noise bench of {self.run_name()}" if self.noise_sweep == self.spec_dir / "noise"
                        else f"a run outside the sign-off, in {shown(self.noise_sweep)}, of the noise bench with "
                             "a 1 to 4 GHz .noise sweep added after the 2.14 GHz point")
        return "\n".join([
            "## 5. Curves", "",
            "S21 and S11 at the calibrated code at every corner are plotted below. The wide sweep shows "
            "the match and gain outside the band, and the band sweep the figures that the rows judge.", "",
            "![S21 and S11 at the calibrated code](datasheet_sparam.png)", "",
            f"*S-parameters at each corner's calibrated code, from the sparam bench of {self.run_name()} "
            "(sp_s.txt, sp_band.txt).*", "",
            "The noise figure over frequency at the calibrated code is plotted below. The dots are the "
            "2.14 GHz figures that the row nf judges, and the grey area is the band.", "",
            "![Noise figure over frequency](datasheet_nf.png)", "",
            f"*NF at each corner's calibrated code. The lines come from nf_sweep.txt of {noise_source}, the "
            f"dots from nf_noise.txt of the noise bench of {self.run_name()}.*", "",
            "## 6. Calibration", "",
            HELD_CODE, "",
            "Band-centre S21 against the DAC code at every corner is plotted below, with the code that the "
            "circuit chose and the code that the exhaustive sweep finds closest to the target.", "",
            "![S21 against code](datasheet_code.png)", "",
            f"*S21 at 2.14 GHz at the 32 codes, from the cal bench of {self.run_name()} (post.log). "
            "The dashed line is the target, the dotted lines the limits of the row function.*", "",
            "The codes of the same runs are listed below.", "",
            table(["corner", "chosen code", "sweep's best code", "error (LSB)", "S21 at chosen code (dB)",
                   "S21 at best code (dB)"], cal_rows),
        ])

    def mismatch(self):
        out = ["### 6.1 Calibration under mismatch", "",
               "The calibration over fixed-seed mismatch samples is summarised below. The code error is the "
               "distance from the sweep's best code of the same sample."]
        rows = []
        mismatch_rows = [row for row in self.rows if "samples" in row and row["figure"] == "cal.code_error_lsb"]
        for row in mismatch_rows:
            by_corner = {}
            for value in self.row_values(row["name"]):
                if " sample " in value.where:
                    by_corner.setdefault(corner_of(value.where, self.corners), []).append(value)
            for corner, values in by_corner.items():
                entries = [post_log(run_folder(self.spec_dir, "cal", value.where, self.corners)) for value in values]
                errors = np.array([value.value for value in values])
                s21 = [s[code] for code, _, s in entries if s is not None]
                rows.append([f"{row['name']}, {self.run_name()}", corner, len(values),
                             f"{min(e[0] for e in entries)} to {max(e[0] for e in entries)}",
                             f"{errors.mean():.2f}", f"{errors.std(ddof=1):.2f}" if len(errors) > 1 else "",
                             number(errors.max()),
                             f"{min(s21):.2f} to {max(s21):.2f}" if s21 else ""])
        record = self.runs_dir / "mismatch-slow.md"
        samples, _ = mismatch_record(record)
        errors = np.array([sample["error"] for sample in samples])
        s21 = [sample["s21"] for sample in samples]
        rows.append([f"recorded run {shown(record)}",
                     "slow_cold", len(samples),
                     f"{min(s['code'] for s in samples)} to {max(s['code'] for s in samples)}",
                     f"{errors.mean():.2f}", f"{errors.std(ddof=1):.2f}", number(errors.max()),
                     f"{min(s21):.2f} to {max(s21):.2f}"])
        out += ["", table(["source", "corner", "samples", "chosen codes", "mean error (LSB)",
                           "sigma (LSB)", "worst error (LSB)", "calibrated S21 (dB)"], rows), ""]
        model_rows = []
        for corner in self.corners:
            log = self.spec_dir / "model" / corner / "command.log"
            if not (self.spec_dir / "model").is_dir():
                break
            printed = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", need(log).read_text()))
            try:
                model_rows.append([corner, printed["code"], printed["code_circuit"],
                                   f"{float(printed['s21_cal_db']):.2f}", f"{float(printed['s21_circuit_db']):.2f}",
                                   f"{float(printed['s21_gap_db']):.2f}", f"{float(printed['nf_cal_db']):.2f}"])
            except (KeyError, ValueError) as error:
                raise SheetError(f"{log}: no figure {error}") from error
        if model_rows:
            out += [f"The model bench of {self.run_name()} sets the model's calibration against the whole "
                    "circuit's at every corner, as listed below.", "",
                    table(["corner", "model code", "circuit code", "model S21 (dB)", "circuit S21 (dB)",
                           "gap (dB)", "model NF (dB)"], model_rows), ""]
        fits = [self.runs_dir / "model" / f"fit_{corner}.json" for corner in self.corners]
        fits = [path for path in fits if path.is_file()]
        if fits:
            from . import model
            fit_rows = []
            for path in fits:
                fit = model.load(path)
                code = fit.code()
                fit_rows.append([fit.corner, code, f"{fit.s21_db(code):.2f}", f"{fit.nf_db(code):.2f}",
                                 f"{fit.trip_db:.2f}"])
            out += [f"The model's recorded fits ({shown(self.runs_dir / 'model')}/fit_CORNER.json, `make model`) give "
                    "the calibrated figures below without mismatch.", "",
                    table(["corner", "model code", "model S21 (dB)", "model NF (dB)", "trip (dB)"], fit_rows), ""]
        else:
            out += [f"No recorded fit of the model is in {shown(self.runs_dir / 'model')}/ yet.", ""]
        out += self.model_draws()
        return "\n".join(out)

    def model_draws(self):
        """The model's mismatch draws, when runs/ holds their record (alfselfcal.model_records)."""
        record = self.runs_dir / "model-mismatch.md"
        if not record.is_file():
            return [f"No record of the model's mismatch draws is in {shown(self.runs_dir)}/ yet, so none is shown."]
        text = record.read_text()
        count = re.search(r"drawn (\d+) times", text)
        if not count:
            raise SheetError(f"{record}: no count of draws")
        rows = [row for row in read_markdown_table(text, "terms", record) if row["terms"] == "all terms"]
        if not rows:
            raise SheetError(f"{record}: no rows of all terms")
        columns = ["corner", "error mean (LSB)", "error max (LSB)", "within 6 LSB (%)", "S21 mean (dB)",
                   "S21 sigma (dB)", "S21 min (dB)", "S21 max (dB)"]
        try:
            body = [[row[column] for column in columns] for row in rows]
        except KeyError as error:
            raise SheetError(f"{record}: no column {error}") from error
        picture = self.doc_dir / "model_code_error.png"
        need(picture)
        return [f"The model was drawn {count[1]} times at each corner with every mismatch term at once (the DAC's "
                "groups, the comparator chain's offset and a gain shift common to every code). The draws give "
                "the code error and calibrated S21 listed below.", "",
                table(columns, body), "",
                f"![model code error](model_code_error.png)", "",
                f"*Code error of the model's draws with all terms, from the record {shown(record)} "
                "(alfselfcal.model_records).*"]

    def layout(self):
        pictures = sorted(self.doc_dir.glob("layout_*.png"))
        if not pictures:
            raise SheetError(f"{self.doc_dir}: no layout_*.png")
        drawn = [cell["name"] for cell in self.config.get("cell", []) if "layout" in cell]
        undrawn = [cell for cell in self.cells if cell not in drawn]
        out = ["## 7. Layout", "",
               f"The drawn cells ({', '.join(drawn)}) are shown below."
               + (f" The blocks {', '.join(undrawn)} and the logic are not drawn yet." if undrawn else "")]
        for picture in pictures:
            script = picture.with_suffix(".py")
            cell = picture.stem.removeprefix("layout_")
            out += ["", f"![{cell} layout]({picture.name})", "",
                    f"*{cell}, drawn by layout/{cell}.py, plotted by {script.name} ({banner(script)}).*"]
        return "\n".join(out)

    def touchstone(self):
        return "\n".join([
            "## 8. Touchstone files", "",
            "`make bench CORNER=...` writes build/bench/CORNER/alfselfcal_CORNER.s2p, the two-port at the "
            "calibrated code over 0.1 to 10 GHz, and alfselfcal_CORNER_band.s2p over the band, both "
            "referred to 50 ohm with port 1 at rfin. They are simulation outputs and are not kept in the "
            "repository.",
        ])

    def open_items(self):
        rows = pending_rows(ROOT / "signoff" / "pending")
        return "\n".join([
            "## 9. Open items", "",
            "The items below are not met or not built yet, as the project's pending list states them.", "",
            table(["group", "item", "reason"], [[group, key, reason] for group, key, reason in rows]),
        ])

    def write(self, path):
        """The plots go to a staging folder first, so that a failure leaves doc/ as it was."""
        with tempfile.TemporaryDirectory() as staging:
            self.staging = Path(staging)
            sections = [self.design(), self.pins(), self.conditions(), self.characteristics(), self.plots(),
                        self.mismatch(), self.layout(), self.touchstone(), self.open_items()]
            self.doc_dir.mkdir(parents=True, exist_ok=True)
            for picture in sorted(self.staging.glob("*.png")):
                shutil.copyfile(picture, self.doc_dir / picture.name)
        head = "\n".join([
            "# alfselfcal: 2.1 GHz low-noise amplifier with gain self-calibration", "",
            "<!-- generated by alfselfcal/datasheet.py (make datasheet); edits are overwritten -->", "",
            "This datasheet is generated by `make datasheet` (alfselfcal/datasheet.py). Its figures come from "
            f"{self.run_name()} (`signoff run {CONFIG}`, in {shown(self.signoff_dir / 'alfselfcal')}, "
            f"verdict {self.verdict()}) and from the recorded runs in {shown(self.runs_dir)}."])
        text = "\n\n".join([head] + sections) + "\n"
        Path(path).write_text(text)
        return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alfselfcal.datasheet")
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--noise-sweep", help="folder of CORNER/nf_sweep.txt (default: the sign-off run's noise bench)")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    parser.add_argument("--runs", default=str(ROOT / "runs"))
    parser.add_argument("--out", help="the datasheet (default: DOC/datasheet.md)")
    args = parser.parse_args(argv)
    try:
        sheet = Sheet(args.signoff, args.noise_sweep, args.doc, args.runs)
        path = sheet.write(args.out or Path(args.doc) / "datasheet.md")
    except (ValueError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

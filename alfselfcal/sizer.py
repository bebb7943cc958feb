# ---------------------------------------------------------------------------------------
# sizer.py  evolutionary sizer of lna_core, then Levenberg-Marquardt
# ---------------------------------------------------------------------------------------
"""Sizer of lna_core.

    python -m alfselfcal.sizer [--seed 1] [--population 50] [--generations 40] [--workers 4]

The method follows Y. Li, "A simulation-based evolutionary approach to LNA circuit design
optimization", Applied Mathematics and Computation 209 (2009), Section 2.
"""

import argparse
import datetime
import functools
import multiprocessing
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np
from scipy.optimize import least_squares

from alfselfcal import kit, rf

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "ip/lna_core.sp"
COIL = ROOT / "ip/coil.sp"
DECK = ROOT / "alfselfcal/decks/core_size.sp"
DECAP = ROOT / "ip/decap.sp"
DETECTOR = ROOT / "ip/peak_det.sp"
RUNS = ROOT / "build/size"
RECORD = ROOT / "runs/size.md"


@dataclass(frozen=True)
class Gene:
    """One parameter in discrete steps: value = low + index*step, index 0..count-1."""
    name: str
    low: float
    high: float
    step: float
    unit: str = ""

    @property
    def count(self):
        return int(round((self.high - self.low) / self.step)) + 1

    def value(self, index):
        return self.low + int(index) * self.step

    def index(self, value):
        return int(np.clip(round((value - self.low) / self.step), 0, self.count - 1))


# The core's genes. nf1 also sets the core current: I_core = nf1/4 * Idac (bias law: the
# replica diode is four of M1's fingers), 50 uA a finger at code 10 and 27 C.
GENES = [
    Gene("nf1", 60, 140, 4, "fingers"),
    Gene("nf2", 10, 120, 2, "fingers"),
    Gene("lg", 1e-9, 30e-9, 0.25e-9, "H"),
    Gene("ls", 0.1e-9, 3e-9, 0.05e-9, "H"),
    Gene("ld", 0.5e-9, 12e-9, 0.1e-9, "H"),
    Gene("csh", 0.05e-12, 2e-12, 0.05e-12, "F"),
    Gene("ct", 0.1e-12, 5e-12, 0.05e-12, "F"),
    Gene("rt", 50, 2000, 10, "ohm"),
    Gene("ctap", 0.1e-12, 6e-12, 0.05e-12, "F"),
    Gene("cex", 0.05e-12, 1.5e-12, 0.05e-12, "F"),
]

# Corners other than typical at which each evaluation takes S21 at codes 3, 10 and 22 and S11 at
# code 10. The best code must lie within 3 to 22 at every corner (the architecture's gain range),
# with a margin for what extraction and the detector move.
SPREAD_CORNERS = ("slow_cold", "slow_hot", "fast_cold", "fast_hot")
RANGE_CODES = (3, 22)
RANGE_MARGIN_DB = 0.15

TARGETS = [
    ("range_low", lambda f: max(0.0, f["s21_c3_max"] - (13.0 - RANGE_MARGIN_DB)) / 0.2),
    ("range_high", lambda f: max(0.0, (13.0 + RANGE_MARGIN_DB) - f["s21_c22_min"]) / 0.2),
    ("flat", lambda f: max(0.0, f["ripple"] - 0.4) / 0.2),
    ("s11", lambda f: max(0.0, f["s11_max"] + 12.0) / 2.0),
    ("s11_corners", lambda f: max(0.0, f["s11_max_corners"] + 10.0) / 1.0),
    ("nf", lambda f: max(0.0, f["nf"] - 2.8) / 0.3),
    # K at codes 0 and 31 at every corner (and 10 at typical): 1.2 below 5 GHz, where it is the
    # circuit's own; above 5 GHz K tends to 1 from above as the ground return's shared 0.2 nH and
    # the pads' capacitance, a nearly lossless reciprocal path, take over towards 20 GHz (design
    # review E3: 1.10 at 10 GHz and 1.01 at 20 GHz at typical), so the margin there is small
    ("k", lambda f: max(0.0, 1.2 - f["k_min"]) / 0.2),
    ("k_high", lambda f: max(0.0, 1.003 - f["k_high"]) / 0.005),
    # both views of M1 and M2 (design review E7) hold S11 1 dB inside the -8 dB row at every corner
    ("s11_views", lambda f: max(0.0, f["s11_views_max"] + 9.0) / 1.0),
    ("delta", lambda f: max(0.0, f["delta_max"] - 0.9) / 0.05),
    ("gm_id", lambda f: max(0.0, f["gm_id"] - GM_ID_MAX) / 1.0),
    ("current", lambda f: max(0.0, f["i_core"] - 6e-3) / 0.5e-3),
    ("tank_q", lambda f: max(0.0, f["tank_q"] - 4.0) / 0.5),
    # M1's Vds - Vdsat >= 100 mV at typical code 10 and at slow_cold code 31 (Budgets: DC levels)
    ("vds_margin", lambda f: max(0.0, 0.1 - min(f["vds_margin"], f["vds_margin_sc31"])) / 0.05),
]
GM_ID_MAX = 15.0   # linearity proxy: the sizer sees no transient
FAILED_MISS = 20.0  # each target's miss for a deck that failed (counted and printed)


# ----------------------------------------------------------------------------- decks

BLOCK = re.compile(r"(\* SIZER VALUES BEGIN.*?\n)(.*?)(\* SIZER VALUES END)", re.S)


# The drawn core as its extraction reads, in the sizer's copy of the core only (the schematic stays
# as LVS compares it): M1 and M2 in two views (design review E7). fingers: one-finger devices with
# m copies, the junctions of a shared row and no pre-layout fringe estimate, as the sign-off's
# merged extraction writes them; device: the same fingers as one device of ng fingers, as the
# schematic writes it, whose outer-fringe capacitance the kit's model divides by ng (79 fF less
# gate capacitance on an 84-finger M1).
DRAWN_DEVICES = {
    "fingers": {
        "XM1": "XM1 d1 lg2 ls vss sg13_lv_nmos w=2u l=0.13u ng=1 m={nf1} as=0.38p ad=0.38p ps=2.38u pd=2.38u pre_layout=0",
        "XM2": "XM2 ld g2 d1 vss sg13_lv_nmos w=5u l=0.13u ng=1 m={nf2} as=0.95p ad=0.95p ps=5.38u pd=5.38u pre_layout=0",
    },
    "device": {
        "XM1": "XM1 d1 lg2 ls vss sg13_lv_nmos w={nf1*2u} l=0.13u ng={nf1} as={nf1*0.38p} ad={nf1*0.38p} "
               "ps={nf1*2.38u} pd={nf1*2.38u} pre_layout=0",
        "XM2": "XM2 ld g2 d1 vss sg13_lv_nmos w={nf2*5u} l=0.13u ng={nf2} as={nf2*0.95p} ad={nf2*0.95p} "
               "ps={nf2*5.38u} pd={nf2*5.38u} pre_layout=0",
    },
}
# The wiring of the drawn core: capacitors of the merged extraction between the core's named nets
# (ports, d1 and g2), summed by node pair, those of 3 fF and more (design review E8: the extraction
# of the layout as drawn, M2's 120 fingers; the first table came from a 72-finger M2)
WIRING = ROOT / "build/extracted/lna_core.merged.spice"
WIRING_NETS = {"rfin", "lg1", "lg2", "ls", "ld", "rfout", "vb", "vdd", "vss", "d1", "g2"}
WIRING_MIN = 3e-15


@functools.lru_cache(maxsize=None)
def layout_wiring(path=WIRING):
    """((net, net, farads), ...) of the extracted core's wiring capacitance between named nets."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no extracted core (run `make extracted` first): the sizer sizes the drawn core")
    pairs = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 4 or not words[0].lower().startswith("c"):
            continue
        a, b = sorted(words[1:3])
        if a in WIRING_NETS and b in WIRING_NETS and a != b:
            pairs[(a, b)] = pairs.get((a, b), 0.0) + float(words[3])
    wiring = tuple(sorted(((a, b, c) for (a, b), c in pairs.items() if c >= WIRING_MIN), key=lambda x: -x[2]))
    if not wiring:
        raise SystemExit(f"{path}: no wiring capacitance between the core's named nets")
    return wiring


def core_text(values, note=None, wiring=None, view="fingers"):
    """ip/lna_core.sp with its generated block set to values (the coil values as globals);
    with wiring ([(net, net, farads)]), the drawn core's devices in the view and its wiring
    capacitance inside the subcircuit."""
    text = CORE.read_text()
    found = BLOCK.search(text)
    if not found:
        raise RuntimeError(f"{CORE}: no SIZER VALUES block")
    coils = ".param lna_lg={lg:.4g} lna_ls={ls:.4g} lna_ld={ld:.4g}\n".format(**values)
    inner = (".param nf1={nf1:d} nf2={nf2:d} csh={csh:.4g} ct={ct:.4g} rt={rt:.4g} ctap={ctap:.4g} "
             "cex={cex:.4g}\n").format(**dict(values, nf1=int(values["nf1"]), nf2=int(values["nf2"])))
    block = (f"* {note}\n" if note else "") + coils + ".subckt lna_core rfin lg1 lg2 ls ld rfout vb vdd vss\n" + inner
    text = text[:found.start(2)] + block + text[found.end(2):]
    if wiring is not None:
        for name, line in DRAWN_DEVICES[view].items():
            text, count = re.subn(rf"(?m)^{name} .*$", line, text)
            if count != 1:
                raise RuntimeError(f"{CORE}: expected one {name} line")
        lines = "".join(f"XWire{i} {a} {b} cparasitic c={c:g}\n" for i, (a, b, c) in enumerate(wiring))
        if text.count(".ends lna_core") != 1:
            raise RuntimeError(f"{CORE}: expected one '.ends lna_core'")
        text = text.replace(".ends lna_core", lines + ".ends lna_core")
    return text


def ptat(corner):
    """The bias law's unit current at a corner: 10 uA * T / 300.15 K."""
    return 10e-6 * (kit.CORNERS[corner][2] + 273.15) / 300.15


OP_LINES = """op
let id1 = @n.xcore.xm1.nsg13_lv_nmos[ids]
let gm1 = @n.xcore.xm1.nsg13_lv_nmos[gm]
let vds1 = @n.xcore.xm1.nsg13_lv_nmos[vds]
let vdsat1 = @n.xcore.xm1.nsg13_lv_nmos[vdss]
let gmid1 = gm1/id1
let vmarg1 = vds1 - vdsat1
print id1 gm1 gmid1 vds1 vdsat1 vmarg1"""


def analyses(corner, codes):
    """The deck's control lines: the whole set at typical, S at code 10 (and M1's margin at code 31
    at slow_cold) elsewhere."""
    unit = ptat(corner)
    lines = [f"alter Idac dc = {unit * 20:.6g}", OP_LINES]
    if corner == "typical":
        lines += ["noise v(rfout) V1 lin 1 2.14e9 2.14e9", "setplot noise1", "print inoise_spectrum",
                  "alter V1 acmag=0", "alter Iq acmag=1", "ac dec 60 3e8 1e10", "let zld = mag(v(ld))",
                  "wrdata zld.txt zld", "alter Iq acmag=0", "alter V1 acmag=1"]
        for code in codes:
            lines += [f"alter Idac dc = {unit * (10 + code):.6g}", "sp lin 3 2.11e9 2.17e9",
                      f"wrdata band_c{code} S_1_1 S_2_1 S_1_2 S_2_2"]
            if code in (0, 10, 31):
                lines += ["sp dec 5 1e8 1e10", f"wrdata wide_c{code} S_1_1 S_2_1 S_1_2 S_2_2",
                          "sp lin 6 1e10 2e10", f"wrdata high_c{code} S_1_1 S_2_1 S_1_2 S_2_2"]
    else:
        for code in codes:
            lines += [f"alter Idac dc = {unit * (10 + code):.6g}", "sp lin 3 2.11e9 2.17e9",
                      f"wrdata band_c{code} S_1_1 S_2_1 S_1_2 S_2_2"]
        for code in (0, 31):
            lines += [f"alter Idac dc = {unit * (10 + code):.6g}", "sp dec 5 1e8 1e10",
                      f"wrdata wide_c{code} S_1_1 S_2_1 S_1_2 S_2_2", "sp lin 6 1e10 2e10",
                      f"wrdata high_c{code} S_1_1 S_2_1 S_1_2 S_2_2"]
        if corner == "slow_cold":
            lines += [f"alter Idac dc = {unit * 41:.6g}", OP_LINES.replace("vmarg1", "vmarg31")]
    return "\n".join(lines)


def device_analyses(corner):
    """The device view's control lines: S over the band at code 10."""
    return "\n".join([f"alter Idac dc = {ptat(corner) * 20:.6g}", "sp lin 3 2.11e9 2.17e9",
                      "wrdata band_dev_c10 S_1_1 S_2_1 S_1_2 S_2_2"])


def deck_text(values, codes=(10, 0, 31), corner="typical", cpad=80e-15, wiring=None, view="fingers"):
    deck = DECK.read_text().replace("Bdac vdd vb I = 10u*(temper+273.15)/300.15*(10+code)", "Idac vdd vb dc 0")
    deck = deck.replace("Bvbp vbp vss I = 10u*(temper+273.15)/300.15", f"Ivbp vbp vss dc {ptat(corner):.6g}")
    if "Idac vdd vb dc 0" not in deck or "Ivbp" not in deck:
        raise RuntimeError("core_size.sp no longer has the bias lines that deck_text expects")
    return Template(deck).substitute(
        header=kit.header(corner), coil=COIL, decap=DECAP, detector=DETECTOR,
        core=core_text(values, wiring=wiring if wiring is not None else layout_wiring(), view=view),
        lg=f"{values['lg']:.5g}", ls=f"{values['ls']:.5g}", ld=f"{values['ld']:.5g}", cpad=f"{cpad:.4g}",
        analyses=analyses(corner, codes) if view == "fingers" else device_analyses(corner))


K_SPLIT = 5e9   # K below it is the circuit's own; above it the ground return's passive path takes over


def stability(folder, code, corner):
    """[(range, K min, code, frequency, corner)] of the wide and high sweeps at a code: 'low' below
    K_SPLIT, 'high' above it."""
    freq = np.empty(0)
    k = np.empty(0)
    for name in (f"wide_c{code}", f"high_c{code}"):
        f, s = rf.read_sparams(Path(folder) / name)
        freq, k = np.concatenate([freq, f]), np.concatenate([k, rf.rollett(f, s)[0]])
    found = []
    for label, mask in (("low", freq < K_SPLIT), ("high", freq >= K_SPLIT)):
        if not mask.any():
            raise ValueError(f"{name}: no point in the {label} range of K")
        i = int(np.argmin(np.where(mask, k, np.inf)))
        found.append((label, float(k[i]), code, float(freq[i]), corner))
    return found


def keep_lowest(figures, found, k_min, k_high):
    label, value, code, freq, corner = found
    if label == "low" and value < k_min:
        k_min, figures["k_min_at"] = value, (code, freq, corner)
    if label == "high" and value < k_high:
        k_high, figures["k_high_at"] = value, (code, freq, corner)
    return k_min, k_high


def band_view(folder):
    freq, s = rf.read_sparams(Path(folder) / "band_dev_c10")
    if len(freq) != 3:
        raise ValueError(f"band_dev_c10: {len(freq)} points, expected 3")
    return s


def band(folder, code):
    freq, s = rf.read_sparams(Path(folder) / f"band_c{code}")
    if len(freq) != 3:
        raise ValueError(f"band_c{code}: {len(freq)} points, expected 3")
    return s


def simulate(values, folder, codes=(10, 0, 31, 3, 22), corners=SPREAD_CORNERS, wiring=None):
    """Run the core deck at typical, then at each of corners, each in both views of M1 and M2, in
    folder; returns the figures and raises on any failure."""
    folder = Path(folder)
    wiring = wiring if wiring is not None else layout_wiring()
    for old in folder.glob("**/*_c*"):
        if old.is_file():
            old.unlink()
    log = kit.run(deck_text(values, codes, wiring=wiring), folder, minutes=3)
    op = kit.values(log)
    for name in ("id1", "gm1", "gmid1", "vds1", "vdsat1", "vmarg1"):
        if name not in op or not np.isfinite(op[name]):
            raise kit.SpiceError(f"{name} missing from the operating point")
    figures = {"i_core": op["id1"], "gm_id": op["gmid1"], "vds_margin": op["vmarg1"], "vds1": op["vds1"],
               "vdsat1": op["vdsat1"], "nf": float(rf.nf_db(rf.read_inoise(log)))}
    names, table = rf.read_wrdata(folder / "zld.txt")
    figures["tank_q"] = float(rf.tank_q(table[:, 0], table[:, 1]))
    figures["tank_f0"] = float(table[np.argmax(table[:, 1]), 0])
    k_min, delta_max, k_high = np.inf, 0.0, np.inf
    for code in codes:
        s = band(folder, code)
        s21 = rf.db20(s[:, 1, 0])
        figures[f"s21_c{code}"] = float(s21[1])
        if code == 10:
            figures["ripple"] = float(s21.max() - s21.min())
            figures["s11_max"] = float(rf.db20(s[:, 0, 0]).max())
            figures["s21_band"] = [float(x) for x in s21]
        if code in (10, 0, 31):
            freq, s = rf.read_sparams(folder / f"wide_c{code}")
            delta = rf.rollett(freq, s)[1]
            if delta.max() > delta_max:
                delta_max, figures["delta_max_at"] = float(delta.max()), (code, float(freq[np.argmax(delta)]))
            for found in stability(folder, code, "typical"):
                k_min, k_high = keep_lowest(figures, found, k_min, k_high)
    corner_s21 = {"typical": [figures[f"s21_c{code}"] for code in (3, 10, 22)]}
    corner_s11 = {"typical": figures["s11_max"]}
    device_s11 = {}
    for corner in ("typical", *corners):
        kit.run(deck_text(values, corner=corner, wiring=wiring, view="device"), folder / "device" / corner, minutes=3)
        device_s11[corner] = float(rf.db20(band_view(folder / "device" / corner)[:, 0, 0]).max())
    for corner in corners:
        log = kit.run(deck_text(values, (10, 3, 22), corner, wiring=wiring), folder / corner, minutes=3)
        corner_s21[corner] = [float(rf.db20(band(folder / corner, code)[1, 1, 0])) for code in (3, 10, 22)]
        corner_s11[corner] = float(rf.db20(band(folder / corner, 10)[:, 0, 0]).max())
        for code in (0, 31):
            for found in stability(folder / corner, code, corner):
                k_min, k_high = keep_lowest(figures, found, k_min, k_high)
        if corner == "slow_cold":
            op = kit.values(log)
            if "vmarg31" not in op or not np.isfinite(op["vmarg31"]):
                raise kit.SpiceError("M1's margin at code 31 missing from the slow_cold run")
            figures["vds_margin_sc31"], figures["vds1_sc31"], figures["vdsat1_sc31"] = op["vmarg31"], op["vds1"], op["vdsat1"]
    figures["k_min"], figures["delta_max"], figures["k_high"] = k_min, delta_max, k_high
    if "vds_margin_sc31" not in figures:
        raise ValueError("slow_cold is not among the corners: M1's margin at code 31 was not taken")
    figures["s21_by_corner"], figures["s11_max_by_corner"] = corner_s21, corner_s11
    figures["s21_c3_max"] = max(s21[0] for s21 in corner_s21.values())
    figures["s21_c22_min"] = min(s21[2] for s21 in corner_s21.values())
    figures["s21_c10_min"] = min(s21[1] for s21 in corner_s21.values())
    figures["s21_c10_max"] = max(s21[1] for s21 in corner_s21.values())
    figures["s11_max_corners"] = max(corner_s11.values())
    figures["s11_device_by_corner"] = device_s11
    figures["s11_views_max"] = max(max(corner_s11.values()), max(device_s11.values()))
    return figures


def misses(figures):
    return np.array([miss(figures) for _, miss in TARGETS])


# ----------------------------------------------------------------------------- workers

_FOLDER = None


def _init_worker(counter):
    global _FOLDER
    with counter.get_lock():
        counter.value += 1
        _FOLDER = RUNS / f"w{counter.value}"


def _evaluate(values):
    """(figures or None, error text) for one set of values, in this worker's folder."""
    try:
        return simulate(values, _FOLDER), ""
    except (kit.SpiceError, ValueError) as error:
        return None, str(error)


class CoreCost:
    """The sizer's cost on the pool of ngspice workers, with a cache by grid point."""

    def __init__(self, workers):
        self.pool = multiprocessing.get_context("fork").Pool(workers, _init_worker, (multiprocessing.Value("i", 0),))
        self.cache = {}
        self.runs = 0
        self.failures = []
        self.seconds = 0.0

    def values(self, indices):
        return {gene.name: gene.value(i) for gene, i in zip(GENES, indices)}

    def _run(self, value_sets):
        start = time.time()
        done = self.pool.map(_evaluate, value_sets)
        self.seconds += time.time() - start
        self.runs += len(value_sets)
        rows = []
        for values, (figures, error) in zip(value_sets, done):
            if figures is None:
                self.failures.append((values, error))
                rows.append(np.full(len(TARGETS), FAILED_MISS))
            else:
                rows.append(misses(figures))
        return rows

    def grid(self, population):
        """Misses of each grid chromosome, shape (P, targets)."""
        keys = [tuple(int(i) for i in chromosome) for chromosome in population]
        todo = sorted({key for key in keys if key not in self.cache})
        for key, row in zip(todo, self._run([self.values(key) for key in todo])):
            self.cache[key] = row
        return np.array([self.cache[key] for key in keys])

    def continuous(self, points):
        """Misses at continuous gene positions (index units; finger counts rounded), shape (P, targets)."""
        sets = []
        for point in points:
            values = {}
            for gene, x in zip(GENES, point):
                x = float(np.clip(x, 0, gene.count - 1))
                values[gene.name] = gene.value(round(x)) if gene.name.startswith("nf") else gene.low + x * gene.step
            sets.append(values)
        return np.array(self._run(sets))

    def close(self):
        self.pool.close()
        self.pool.join()


# ----------------------------------------------------------------------------- the search

def evolve(genes, grid_misses, continuous_misses, seed=1, population=50, generations=40, patience=4,
           growth=1.5, weight_cap=10.0, log=print, start=None):
    """Genetic search on the grid, then Levenberg-Marquardt when the best fitness saturates.

    grid_misses(list of index vectors) -> array (P, T) of misses >= 0 (0 = target met);
    continuous_misses(list of continuous index vectors) -> array (P, T), for the LM steps.
    start, if given, is an index vector that takes the first place of the random first
    population. Returns (best index vector, its misses, history: one dict a generation). The weights only
    steer the search: the result is the best grid point met on the way, judged by the number of
    targets missed, then by the plain (unweighted) sum of misses.
    """
    rng = np.random.default_rng(seed)
    counts = np.array([gene.count for gene in genes])
    n_genes = len(genes)
    pop = np.column_stack([rng.integers(0, count, population) for count in counts])
    if start is not None:   # a known design as the first chromosome (--start)
        pop[0] = np.asarray(start, dtype=pop.dtype)
    pop_misses = grid_misses(pop)
    kept = {}

    def keep(chromosomes, rows):
        for chromosome, row in zip(chromosomes, rows):
            key = (int(np.count_nonzero(row > 0)), float(row.sum()))
            if not kept or key < kept["key"]:
                kept.update(key=key, chromosome=np.array(chromosome).copy(), misses=np.array(row).copy())

    keep(pop, pop_misses)
    weights = np.ones(pop_misses.shape[1])
    history = []
    best_seen, stalled, lm_runs = np.inf, 0, 0
    for generation in range(generations + 1):
        fitness = pop_misses @ weights
        best = int(np.argmin(fitness))
        entry = {"generation": generation, "fitness": float(fitness[best]), "misses": float(pop_misses[best].sum()),
                 "missed": int(np.count_nonzero(pop_misses[best] > 0)), "lm": False}
        score = pop_misses.sum(axis=1).min()  # saturation is judged unweighted: weights move
        if score < best_seen - 1e-9:
            best_seen, stalled = score, 0
        else:
            stalled += 1
        if fitness[best] == 0:
            history.append(entry)
            log(_history_line(entry))
            break
        if stalled >= patience and continuous_misses is not None:
            # Levenberg-Marquardt from the best chromosome on the continuous gene values
            root_w = np.sqrt(weights)
            scale = np.maximum(counts - 1, 1)  # a gene of one value stays put

            def residual(u):
                return continuous_misses([u * scale])[0] * root_w

            def jacobian(u):
                step = np.maximum(0.5 / scale, 0.01)
                points = [u * scale]
                for g in range(n_genes):
                    moved = u.copy()
                    moved[g] += step[g]
                    points.append(moved * scale)
                rows = continuous_misses(points) * root_w
                return ((rows[1:] - rows[0]) / step[:, None]).T

            u0 = pop[best] / scale
            solution = least_squares(residual, u0, jac=jacobian, method="lm", max_nfev=30)
            rounded = np.clip(np.round(solution.x * scale), 0, counts - 1).astype(int)
            lm_misses = grid_misses([rounded])[0]
            keep([rounded], [lm_misses])
            lm_runs += 1
            entry["lm"] = True
            entry["lm_fitness"] = float(lm_misses @ weights)
            worst = int(np.argmax(fitness))
            pop[worst], pop_misses[worst] = rounded, lm_misses
            fitness = pop_misses @ weights
            best = int(np.argmin(fitness))
            best_seen, stalled = min(best_seen, pop_misses.sum(axis=1).min()), 0
        history.append(entry)
        log(_history_line(entry))
        if generation == generations:
            break
        # weights grow on the targets that the best chromosome still misses, and fall back when met
        missed = pop_misses[best] > 0
        weights = np.where(missed, np.minimum(weights * growth, weight_cap), 1.0)
        fitness = pop_misses @ weights
        best = int(np.argmin(fitness))
        # next generation: the best kept, the rest from tournaments of two, uniform crossover, mutation
        children = [pop[best].copy()]
        while len(children) < population:
            a, b = (min(rng.integers(0, population, 2), key=lambda i: fitness[i]) for _ in range(2))
            take = rng.random(n_genes) < 0.5
            child = np.where(take, pop[a], pop[b])
            mutate = rng.random(n_genes) < 1.0 / n_genes
            child[mutate] = [rng.integers(0, counts[g]) for g in np.nonzero(mutate)[0]]
            children.append(child)
        pop = np.array(children)
        pop_misses = grid_misses(pop)
        keep(pop, pop_misses)
    return kept["chromosome"], kept["misses"], history


def _history_line(entry):
    line = f"generation {entry['generation']:3d}  fitness {entry['fitness']:10.4f}  misses {entry['misses']:9.4f}  " \
           f"targets missed {entry['missed']}"
    if entry["lm"]:
        line += f"  (LM, rounded onto the grid: {entry['lm_fitness']:.4f})"
    return line


# ----------------------------------------------------------------------------- output

def _fmt(gene, value):
    if gene.unit == "H":
        return f"{value * 1e9:.3f} nH"
    if gene.unit == "F":
        return f"{value * 1e12:.3f} pF"
    if gene.unit == "ohm":
        return f"{value:.0f} ohm"
    return f"{int(value)} {gene.unit}"


def current_values():
    """The gene values now written in ip/lna_core.sp's generated block, in the genes' order."""
    found = BLOCK.search(CORE.read_text())
    if not found:
        raise RuntimeError(f"{CORE}: no SIZER VALUES block")
    names = {"lg": "lna_lg", "ls": "lna_ls", "ld": "lna_ld"}
    values = {}
    for gene in GENES:
        match = re.search(rf"\b{names.get(gene.name, gene.name)}=([-+0-9.eE]+)", found.group(2))
        if not match:
            raise RuntimeError(f"{CORE}: no {gene.name} in the generated block")
        values[gene.name] = float(match.group(1))
    return values


def write_core(values, note):
    CORE.write_text(core_text(values, note))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alfselfcal.sizer", description=__doc__.splitlines()[0])
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--population", type=int, default=50)
    parser.add_argument("--generations", type=int, default=40)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--no-write", action="store_true", help="leave ip/lna_core.sp and runs/size.md alone")
    parser.add_argument("--start", action="store_true",
                        help="put the values now in ip/lna_core.sp into the first population")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= 4:
        parser.error("1 to 4 workers")
    command = " ".join(["python -m alfselfcal.sizer", *(argv if argv is not None else sys.argv[1:])])
    started = datetime.datetime.now(datetime.timezone.utc)
    start = time.time()
    wiring = layout_wiring()
    cost = CoreCost(args.workers)
    lines = []

    def log(line):
        print(line, flush=True)
        lines.append(line)

    try:
        first = [gene.index(value) for gene, value in zip(GENES, current_values().values())] if args.start else None
        best, best_misses, history = evolve(GENES, cost.grid, cost.continuous, seed=args.seed,
                                            population=args.population, generations=args.generations, log=log,
                                            start=first)
        values = cost.values(best)
        final = simulate(values, RUNS / "final", codes=(10, 0, 31, 3, 22, 9, 11))
    finally:
        cost.close()
    elapsed = time.time() - start
    slope = (final["s21_c11"] - final["s21_c9"]) / 2
    missed = [name for (name, _), miss in zip(TARGETS, best_misses) if miss > 0]
    figures = [
        ("S21 at 2.14 GHz, codes 0 / 10 / 31", f"{final['s21_c0']:.2f} / {final['s21_c10']:.2f} / {final['s21_c31']:.2f} dB"),
        ("S21 over 2.11 / 2.14 / 2.17 GHz, code 10", " / ".join(f"{x:.2f}" for x in final["s21_band"]) + " dB"),
        ("dS21/dcode near code 10 ((S21(11) - S21(9))/2)", f"{slope:.3f} dB"),
        ("S11 max over the band, code 10", f"{final['s11_max']:.2f} dB"),
        *[(f"S21 at 2.14 GHz, codes 3 / 10 / 22, {corner}", " / ".join(f"{v:.2f}" for v in s21) + " dB")
          for corner, s21 in final["s21_by_corner"].items()],
        ("spread of S21 at code 10 over the corners", f"{final['s21_c10_max'] - final['s21_c10_min']:.2f} dB"),
        ("S11 max over the band, code 10, by corner", ", ".join(f"{c} {v:.2f}" for c, v in final["s11_max_by_corner"].items()) + " dB"),
        ("NF at 2.14 GHz, code 10 (source at 290 K)", f"{final['nf']:.2f} dB"),
        ("S11 max over the band, code 10, by corner, device view of M1 and M2", ", ".join(f"{c} {v:.2f}" for c, v in final["s11_device_by_corner"].items()) + " dB"),
        ("K min, 0.1-5 GHz, codes 0/31 at every corner and 10 at typical", f"{final['k_min']:.3f} (code {final['k_min_at'][0]}, {final['k_min_at'][1] / 1e9:.2f} GHz, {final['k_min_at'][2]})"),
        ("K min, 5-20 GHz, the same codes and corners", f"{final['k_high']:.3f} (code {final['k_high_at'][0]}, {final['k_high_at'][1] / 1e9:.2f} GHz, {final['k_high_at'][2]})"),
        ("max of abs(Delta), 0.1-10 GHz, codes 0/10/31", f"{final['delta_max']:.3f} (code {final['delta_max_at'][0]}, {final['delta_max_at'][1] / 1e9:.2f} GHz)"),
        ("core current (M1 drain), code 10", f"{final['i_core'] * 1e3:.2f} mA"),
        ("M1 gm/Id, code 10", f"{final['gm_id']:.2f} /V"),
        ("M1 Vds - Vdsat, code 10", f"{final['vds_margin'] * 1e3:.0f} mV (Vds {final['vds1']:.3f} V, Vdsat {final['vdsat1']:.3f} V)"),
        ("M1 Vds - Vdsat, slow_cold (1.08 V, -40 C), code 31", f"{final['vds_margin_sc31'] * 1e3:.0f} mV "
         f"(Vds {final['vds1_sc31']:.3f} V, Vdsat {final['vdsat1_sc31']:.3f} V)"),
        ("loaded tank Q (|Z| at ld, f0/BW)", f"{final['tank_q']:.2f} at {final['tank_f0'] / 1e9:.2f} GHz"),
        ("targets missed", ", ".join(missed) if missed else "none"),
        ("evaluations (ngspice runs), failed", f"{cost.runs}, {len(cost.failures)}"),
        ("time per evaluation (wall, per worker)", f"{cost.seconds * args.workers / max(cost.runs, 1):.2f} s"),
        ("whole run", f"{elapsed:.0f} s on {args.workers} workers"),
    ]
    log("")
    log("chosen values:")
    for gene in GENES:
        log(f"  {gene.name:5s} {_fmt(gene, values[gene.name])}")
    log("figures (typical, 1.2 V, 27 C, unless a corner is named; drawn devices and wiring with pad, ESD, detector, supply and ground return):")
    for name, text in figures:
        log(f"  {name}: {text}")
    for values_failed, error in cost.failures[:5]:
        log(f"  failed deck: {error}")
    if args.no_write:
        return 0
    note = (f"generated by `{command}` (seed {args.seed}, {started:%Y-%m-%d %H:%M} UTC); record in runs/size.md")
    write_core(values, note)
    RECORD.parent.mkdir(exist_ok=True)
    record = [
        "# Sizer run: lna_core", "",
        f"Command: `{command}`  ", f"Seed: {args.seed}; population {args.population}; at most {args.generations} "
        f"generations; {args.workers} workers  ", f"Date: {started:%Y-%m-%d %H:%M} UTC  ",
        "Deck: alfselfcal/decks/core_size.sp: the core's schematic with M1 and M2 and the wiring capacitance as "
        f"extracted ({len(wiring)} node pairs of 3 fF or more from {WIRING.relative_to(ROOT)}), with pads (80 fF), "
        "2 kV ESD diodes, the detector (ip/peak_det.sp) at rfout, the supply through 1 nH and 0.1 ohm into the "
        "IP's decoupling (ip/decap.sp) and the IP's ground through 0.05 ohm and 0.2 nH of package return; each "
        "corner also in the device view of M1 and M2 (one device of ng fingers, as the schematic writes them); "
        "all figures at typical (tt, 1.2 V, 27 C) except those that name their corner.", "",
        "## Wiring of the drawn core", "", "| nets | capacitance |", "|---|---|",
        *[f"| {a} - {b} | {c * 1e15:.1f} fF |" for a, b, c in wiring], "",
        "## Fitness history", "", "```", *[_history_line(entry) for entry in history], "```", "",
        "## Chosen values (written into ip/lna_core.sp)", "",
        "| gene | value | grid |", "|---|---|---|",
        *[f"| {g.name} | {_fmt(g, values[g.name])} | {_fmt(g, g.low)} to {_fmt(g, g.high)}, step {g.step:g} |"
          for g in GENES], "",
        "## Figures of the chosen core", "", "| figure | value |", "|---|---|",
        *[f"| {name} | {text} |" for name, text in figures], "",
    ]
    RECORD.write_text("\n".join(record))
    return 0


if __name__ == "__main__":
    sys.exit(main())

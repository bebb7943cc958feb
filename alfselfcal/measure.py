# ---------------------------------------------------------------------------------------
# measure.py  measurements of the benches' written data
# ---------------------------------------------------------------------------------------
"""Measurements that the benches' post scripts make from ngspice's written data.

Each function raises MeasureError on a missing, garbled or undecidable input: a figure
that can't be measured is never returned as a pass, a zero or a default.
"""

import math
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


class MeasureError(ValueError):
    """The input can't give this figure."""


def read_wrdata(path):
    """Blocks of an ngspice wrdata file (wr_vecnames, wr_singlescale; appendwrite adds blocks).

    Returns a list of {column name: numpy array}. A complex vector's second column is
    named NAME.imag. Raises on a missing file, an empty one, or a line that isn't numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    blocks, names = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", words[0]):
            seen, names = {}, []
            for word in words:
                names.append(word if word not in seen else f"{word}.imag")
                seen[word] = True
            blocks.append({name: [] for name in names})
            continue
        if names is None:
            raise MeasureError(f"{path}:{number}: numbers before any header")
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns under a header of {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from error
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, row):
            blocks[-1][name].append(value)
    if not blocks or not any(len(column) for block in blocks for column in block.values()):
        raise MeasureError(f"{path}: no data")
    return [{name: np.array(values) for name, values in block.items()} for block in blocks]


def column(block, name):
    """A column by name, case-insensitive; raises if the block lacks it."""
    for key, values in block.items():
        if key.lower() == name.lower():
            if not len(values):
                raise MeasureError(f"column {name} is empty")
            return values
    raise MeasureError(f"no column {name} (only: {', '.join(block)})")


def complex_column(block, name):
    return column(block, name) + 1j * column(block, f"{name}.imag")


def code_from_levels(levels, vdd):
    """The code that five logic levels b4..b0 (volts, MSB first) stand for.

    A level between 20% and 80% of vdd is neither 0 nor 1, and raises.
    """
    levels = list(levels)
    if len(levels) != 5 or not vdd > 0:
        raise MeasureError(f"need five levels and a positive vdd, got {levels!r} at {vdd!r}")
    code = 0
    for level in levels:
        if not math.isfinite(level):
            raise MeasureError(f"a code level is not finite: {levels}")
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"a code level of {level:.3f} V is neither 0 nor 1 at vdd {vdd} V")
        code = 2 * code + (level >= 0.8 * vdd)
    return code


def first_rise(t, v, level, after=0.0):
    """Time of the first upward crossing of level after a time (linear interpolation)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if len(t) < 2 or len(t) != len(v):
        raise MeasureError("a waveform needs matching time and value arrays of two points or more")
    above = v >= level
    for k in range(1, len(t)):
        if t[k] > after and above[k] and not above[k - 1]:
            return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])
    raise MeasureError(f"the waveform never rises through {level:g} after {after:g} s")


def falling_edges(t, v, level):
    """Times of every downward crossing of level."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    k = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


RIPPLE_HZ = 2.14e9   # the calibration tone: the hold nodes ripple at it


def decisions(t, strobe, margin_v, decision, vdd, after, settle=15e-9, window=5 / RIPPLE_HZ):
    """[(strobe time, margin, bit)] for every falling edge of the strobe after a time.

    The margin (det - ref with the detector's sign, positive above the threshold) is averaged
    over whole periods of the tone before the edge; the held bit is read settle seconds after
    it, since the latch may take up to 15 ns at slow_hot. No decision at all, or an undecided
    bit, raises.
    """
    t = np.asarray(t, float)
    edges = [edge for edge in falling_edges(t, strobe, vdd / 2) if edge > after]
    edges = [edge for edge in edges if edge + settle <= t[-1]]
    if not edges:
        raise MeasureError("the latch was never strobed after release")
    found = []
    for edge in edges:
        margin = average(t, margin_v, max(edge - window, t[0]), edge)
        bit = float(np.interp(edge + settle, t, decision))
        if 0.2 * vdd < bit < 0.8 * vdd:
            raise MeasureError(f"the decision at {edge * 1e9:.1f} ns is {bit:.3f} V, neither 0 nor 1")
        found.append((float(edge), margin, bit > vdd / 2))
    return found


def decision_errors(t, strobe, margin_v, decision, vdd, after, settle=15e-9, limit=0.5e-3,
                    window=5 / RIPPLE_HZ):
    """Decisions whose bit disagrees with the sign of the margin beyond 0.5 mV (review R11, P4).

    Returns (errors, decisions, smallest |margin|), from decisions().
    """
    found = decisions(t, strobe, margin_v, decision, vdd, after, settle, window)
    return wrong_decisions(found, limit), len(found), min(abs(margin) for _, margin, _ in found)


def wrong_decisions(found, limit=0.5e-3):
    """How many of decisions()' results disagree with their margin's sign beyond limit."""
    return sum(1 for _, margin, bit in found if abs(margin) > limit and bit != (margin > 0))


def average(t, v, start, stop):
    """Time average of a waveform over [start, stop] (trapezoids on the simulator's steps)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g}-{stop:g} s lies outside the run {t[0]:g}-{t[-1]:g} s")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    values = np.interp(grid, t, v)
    return float(np.trapezoid(values, grid) / (stop - start))


def tone_amplitudes(t, v, start, stop, freqs, points=8192):
    """Amplitudes (volts peak) of tones in a window that holds a whole number of their periods.

    The waveform is resampled onto a uniform grid by a cubic spline through the simulator's
    own steps, then projected on each tone's frequency (a rectangular-window DFT bin when the
    window is coherent). Linear resampling of 10 ps steps put a 2 dB error on an IM3 80 dB
    below its tones.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g}-{stop:g} s lies outside the run {t[0]:g}-{t[-1]:g} s")
    span = stop - start
    for f in freqs:
        cycles = f * span
        if abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1):
            raise MeasureError(f"the window of {span * 1e9:g} ns holds {cycles:.4f} periods of {f / 1e9:g} GHz, not a whole number")
    grid = start + span * np.arange(points) / points
    if points < 4 * max(freqs) * span:
        raise MeasureError(f"{points} points can't resolve {max(freqs) / 1e9:g} GHz over {span * 1e9:g} ns")
    keep = np.concatenate([[True], np.diff(t) > 0])
    sampled = CubicSpline(t[keep], v[keep])(grid)
    return [2 * abs(np.mean(sampled * np.exp(-2j * np.pi * f * (grid - start)))) for f in freqs]


def dbm(amplitude, r=50.0):
    """Power in dBm of a sine of this peak amplitude across r."""
    if not amplitude > 0:
        raise MeasureError(f"a tone of amplitude {amplitude!r} has no power in dB")
    return 10 * math.log10(amplitude**2 / (2 * r) / 1e-3)


def iip3_two_tone(t, v, f1, f2, pin_dbm, start, stop):
    """IIP3 in dBm from the output of a two-tone test, each tone pin_dbm available at the input.

    IM3 products at 2f1-f2 and 2f2-f1. On each side IIP3 = Pin + (P_fund - P_im3)/2, with the
    fundamental on that side; the lower (worse) side is returned with both sides.
    """
    if not f2 > f1 > 0:
        raise MeasureError("tones need 0 < f1 < f2")
    low, high = 2 * f1 - f2, 2 * f2 - f1
    a1, a2, a_low, a_high = tone_amplitudes(t, v, start, stop, [f1, f2, low, high])
    side_low = pin_dbm + (dbm(a1) - dbm(a_low)) / 2
    side_high = pin_dbm + (dbm(a2) - dbm(a_high)) / 2
    return min(side_low, side_high), side_low, side_high

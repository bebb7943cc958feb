# ---------------------------------------------------------------------------------------
# post.py  post scripts of the sign-off benches
# ---------------------------------------------------------------------------------------
"""Post scripts of the sign-off benches: read what a deck wrote in its run folder, print figures.

    python -m alfselfcal.post cal|sparam|noise|iip3

Run by signoff after each run of the deck, in the project's root, with SIGNOFF_DIR (the
run folder) and SIGNOFF_VDD set. Prints 'name = number' lines; any missing or garbled
input, or a code read back that differs from the one set (review R1), exits non-zero.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, rf
from .kit import fixture_param, spice_number
from .measure import MeasureError, column, complex_column

TARGET_DB = 13.0          # the specification's gain, band centre
CODE_SETTLE = 2e-9        # the code is read at least this long after done (lines through buffers)
POWER_WINDOW = (10e-9, 50e-9)   # supply power is read over done + 10 ns to done + 50 ns
# The detector's sign: det FALLS as the RF amplitude rises (PMOS followers, ip/peak_det.sp),
# so ref - det > 0 means "above the threshold", which the latch reports as q = 1.
DETECTOR_SIGN = -1
CODE_LINES = ["v(xtop.b4)", "v(xtop.b3)", "v(xtop.b2)", "v(xtop.b1)", "v(xtop.b0)"]
PIN_TONE_DBM = -40.0      # benches/iip3.sp: each of the two tones, available power
F1, F2 = 2.13e9, 2.15e9


def say(name, value, fmt=".4f"):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:{fmt}}")


def folder():
    where = os.environ.get("SIGNOFF_DIR")
    if not where:
        raise MeasureError("SIGNOFF_DIR is not set: run this under signoff")
    return Path(where)


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError("SIGNOFF_VDD is not set to a number") from error


def release():
    """The release of rst_n (s): the supply's ramp t_up and the reset hold t_rel after it, each the
    fixture's or the run's own (a row's `at`, or `signoff sim --at t_rel=...`)."""
    try:
        return sum(spice_number(os.environ[key]) if os.environ.get(key) else fixture_param(name)
                   for name, key in (("t_up", "SIGNOFF_T_UP"), ("t_rel", "SIGNOFF_T_REL")))
    except ValueError as error:
        raise MeasureError(f"no release time: {error}") from error


def calibration(run, vdd):
    """Figures of the calibration transient: (code, done time from release, its block, release).

    The code is read at the transient's end, which must come at least CODE_SETTLE after done."""
    released = release()
    tran = measure.read_wrdata(run / "cal_tran.txt")[0]
    t = column(tran, "time")
    code = measure.code_from_levels([column(tran, name)[-1] for name in CODE_LINES], vdd)
    done = measure.first_rise(t, column(tran, "v(done)"), vdd / 2, after=released)
    if t[-1] < done + CODE_SETTLE:
        raise MeasureError(f"the calibration transient ends {(t[-1] - done) * 1e9:.2f} ns after done, "
                           f"before the code lines have settled ({CODE_SETTLE * 1e9:g} ns)")
    return code, done - released, tran, released


def read_back(run, name, wanted, vdd):
    """Check every operating point's code at the DAC inputs against the codes that were set."""
    blocks = measure.read_wrdata(run / name)
    if len(blocks) != len(wanted):
        raise MeasureError(f"{name}: {len(blocks)} operating points for {len(wanted)} codes set")
    for block, code in zip(blocks, wanted):
        found = measure.code_from_levels([column(block, line)[0] for line in CODE_LINES], vdd)
        print(f"code set {code}, read back {found}")
        if found != code:
            raise MeasureError(f"the code read back at the DAC inputs is {found}, not the {code} that was set (review R1)")


def cal():
    run, vdd = folder(), supply()
    code, done, tran, released = calibration(run, vdd)
    read_back(run, "cal_rb.txt", range(32), vdd)
    sweep = measure.read_wrdata(run / "cal_sp.txt")
    if len(sweep) != 32:
        raise MeasureError(f"cal_sp.txt holds {len(sweep)} codes, not 32")
    s21 = np.array([20 * math.log10(abs(complex_column(block, "S_2_1")[0])) for block in sweep])
    best = int(np.argmin(abs(s21 - TARGET_DB)))
    t = column(tran, "time")
    margin = DETECTOR_SIGN * (column(tran, "v(xtop.det)") - column(tran, "v(xtop.ref)"))
    strobe, bit = column(tran, "v(xtop.lclk)"), column(tran, "v(xtop.q)")
    taken = measure.decisions(t, strobe, margin, bit, vdd, after=released)
    errors = measure.wrong_decisions(taken)
    if len(taken) != 5:
        raise MeasureError(f"the latch decided {len(taken)} times after release, not 5")
    print("decisions after release (ns: margin mV, bit): "
          + ", ".join(f"{(edge - released) * 1e9:.1f}: {value * 1e3:+.4f} {int(bit)}" for edge, value, bit in taken))
    # the window must lie inside the run: a transient cut short fails here
    power = -measure.average(t, column(tran, "i(vsup)"), released + done + POWER_WINDOW[0],
                             released + done + POWER_WINDOW[1]) * vdd * 1e3
    step = s21[code + 1] - s21[code] if code < 31 else s21[code] - s21[code - 1]
    print(f"code = {code}")
    print(f"sweep_best_code = {best}")
    print("S21 at 2.14 GHz by code 0..31 (dB): " + " ".join(f"{value:.3f}" for value in s21))
    say("done_ns", done * 1e9, ".2f")
    say("code_error_lsb", abs(code - best), ".0f")
    say("s21_cal_db", s21[code])
    say("power_mw", power)
    say("gain_step_db", step)
    say("decision_errors", errors, ".0f")


def small_signal_codes(run, vdd):
    """The calibration, then the codes that the small-signal passes were set to: calibrated, 0, 31."""
    code, done, _, _ = calibration(run, vdd)
    print(f"code = {code}")
    return code


def two_port(block):
    """Frequencies and the 2 x 2 S-matrices of a wrdata block of S_1_1 S_2_1 S_1_2 S_2_2."""
    freq = column(block, "frequency")
    s = np.zeros((len(freq), 2, 2), complex)
    for i in range(2):
        for j in range(2):
            s[:, i, j] = complex_column(block, f"S_{i + 1}_{j + 1}")
    return freq, s


def stability(run, name, span, sweeps):
    """Least K and greatest |Delta| over a file of one sweep a code, each sweep checked to span
    span (Hz)."""
    blocks = measure.read_wrdata(run / name)
    if len(blocks) != sweeps:
        raise MeasureError(f"{name} holds {len(blocks)} sweeps, not {sweeps}")
    k_min, delta_max = math.inf, -math.inf
    for block in blocks:
        freq, s = two_port(block)
        if freq[0] > span[0] * (1 + 1e-9) or freq[-1] < span[1] * (1 - 1e-9):
            raise MeasureError(f"{name} spans {freq[0]:.4g}-{freq[-1]:.4g} Hz, not {span[0] / 1e9:g}-{span[1] / 1e9:g} GHz")
        k, delta = rf.rollett(freq, s)
        k_min, delta_max = min(k_min, float(np.min(k))), max(delta_max, float(np.max(delta)))
    return k_min, delta_max


SPEC_RANGE = (0.1e9, 10e9)    # the binding K and |Delta| rows' range
HIGH_RANGE = (10e9, 20e9)    # the project's K row with the ground return (design review E3)


def sparam():
    run, vdd = folder(), supply()
    code = small_signal_codes(run, vdd)
    wanted = [code, 0, 31]
    read_back(run, "sp_rb.txt", wanted, vdd)
    k_min, delta_max = stability(run, "sp_s.txt", SPEC_RANGE, len(wanted))
    k_min_high, _ = stability(run, "sp_hi.txt", HIGH_RANGE, len(wanted))
    calibrated = measure.read_wrdata(run / "sp_band.txt")[0]
    freq = column(calibrated, "frequency")
    band = (freq >= 2.11e9 - 1) & (freq <= 2.17e9 + 1)
    if band.sum() < 3:
        raise MeasureError("the sweep holds fewer than three points in 2.11-2.17 GHz")
    s21 = 20 * np.log10(abs(complex_column(calibrated, "S_2_1")[band]))
    s11 = 20 * np.log10(abs(complex_column(calibrated, "S_1_1")[band]))
    say("s21_min_db", float(s21.min()))
    say("s21_max_db", float(s21.max()))
    say("s11_max_db", float(s11.max()))
    say("k_min", k_min)
    say("delta_max", delta_max)
    say("k_min_20ghz", k_min_high)


def noise():
    run, vdd = folder(), supply()
    code = small_signal_codes(run, vdd)
    read_back(run, "nf_rb.txt", [code], vdd)
    block = measure.read_wrdata(run / "nf_noise.txt")[0]
    inoise = column(block, "inoise_spectrum")
    say("nf_db", float(rf.nf_db(float(inoise[0]))))


def iip3():
    run, vdd = folder(), supply()
    code, done, _, _ = calibration(run, vdd)   # raises unless the code was read after done
    print(f"code = {code}")
    block = measure.read_wrdata(run / "iip3_tran.txt")[0]
    held = {measure.code_from_levels([column(block, line)[k] for line in CODE_LINES], vdd)
            for k in (0, len(column(block, "time")) - 1)}
    if held != {code}:
        raise MeasureError(f"the two-tone run held code {sorted(held)}, not the calibrated {code} (review R1)")
    worst, low, high = measure.iip3_two_tone(column(block, "time"), column(block, "v(rfout)"), F1, F2,
                                             PIN_TONE_DBM, *IIP3_WINDOW)
    print(f"IIP3 by side (dBm): {low:.3f} below, {high:.3f} above")
    say("iip3_dbm", worst, ".3f")


IIP3_WINDOW = (50e-9, 150e-9)   # 100 ns of the two-tone run: whole periods of 2.11, 2.13, 2.15 and 2.17 GHz


def main(argv):
    jobs = {"cal": cal, "sparam": sparam, "noise": noise, "iip3": iip3}
    if len(argv) != 2 or argv[1] not in jobs:
        print(f"usage: python -m alfselfcal.post {'|'.join(jobs)}", file=sys.stderr)
        return 2
    try:
        jobs[argv[1]]()
    except ValueError as error:   # MeasureError, and rf's checks of its inputs
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# ---------------------------------------------------------------------------------------
# model_records.py  long records of the calibration model
# ---------------------------------------------------------------------------------------
"""Records too long for CI, made with the model of alfselfcal.model at each corner's fit.

    python -m alfselfcal.model_records mismatch  [--draws 2000] [--seeds 15] [--offsets DIR]
                                                 [--offset-samples 30] [--corners C,C]
                                                 [--check CORNER=DIR ...] [--check-only CORNER=DIR ...]
                                                 [--no-plot]
    python -m alfselfcal.model_records tone-decks
    python -m alfselfcal.model_records tone       [--check DIR]
    python -m alfselfcal.model_records linearity
    (each also takes --build DIR, --workers N, --record FILE and --reuse)

The laws added to the model's own:

    DAC draw     I(c) = I0(c) + sum_k g_k(c) e_k, g = (1, b0 .. b4), e ~ N(0, C_dac)
    SAR          c* from five trials MSB first, a bit cleared when the detector sees
                 G(I(c)) + dG + D(f, I(c)) > G_trip - dP + v_os / k_det
    tone         D(f, I) = G(f, I) - G(f0, I), the core's S21 off band centre
    linearity    IIP3 = p0 + p1 ln(I / 1 mA) [+ p2 (T - 27 C) / 100 K], dBm, fitted to
                 two-tone runs, and P1dB = p0 + p1 ln(I / 1 mA) + p2 (T - 27 C) / 100 K,
                 dBm, fitted to one-tone level searches; each also with
                 + p3 (VDD - 1.2 V) / 0.1 V, fitted with runs off the sign-off corners

C_dac is the covariance of the six group errors e over seeded mismatch runs of the DAC,
v_os the chain's offset (sigma from the offset bench at the corner), dG a gain shift common
to every code (the core's own mismatch), dP and f the calibration tone's power error and
frequency. The calibrated S21 is G(I(c*)) + dG at band centre. The mismatch record's --check
samples (the cal bench's, on transistors) give dG and are set against the draws at their
corner; --check-only samples are set against the draws and take no part in any term.
"""

import argparse
import concurrent.futures
import datetime
import math
import multiprocessing
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import interp1d

from . import blockrun, iip3sweep, kit, measure, model, modelbench
from .measure import MeasureError, column, complex_column

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
RUNS = ROOT / "runs"
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
TARGET_DB = 13.0
LIMIT_LSB = 6
OFFSET_LIMIT_MV = 0.7
F_CENTRE = 2.14e9
BITS = 5


# ---- the SAR and the draws

def load_fits(corners=CORNERS):
    """Each corner's recorded fit; a missing one raises (no record is made without it)."""
    return {corner: model.load_fit(corner) for corner in corners}


def group_matrix():
    """32 x 6: which groups (base, then b0 .. b4) steer into the replica at each code."""
    codes = np.arange(model.CODES)
    return np.column_stack([np.ones(model.CODES)] + [(codes >> k) & 1 for k in range(BITS)]).astype(float)


def sar_code(gains_db, trip_db):
    """The code that five successive trials leave, MSB first.

    A trial bit is cleared when the gain that the detector sees lies above the trip (the
    comparator says "above"). For a rising gain curve this is the model's floor code.
    """
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if not gains_db[trial] > trip_db:
            code = trial
    return code


def best_code(gains_db):
    """The code whose band-centre S21 lies closest to 13 dB (the sweep's choice)."""
    return int(np.argmin(np.abs(np.asarray(gains_db) - TARGET_DB)))


def draw(fit, draws, seed, dac_cov=None, offset_sigma_mv=0.0, gain_sigma_db=0.0):
    """Codes of a set of mismatch draws at one corner.

    Returns arrays (c_star, c_best, s21_cal_db, floor_differs): floor_differs counts draws
    whose SAR code differs from the model's floor code.
    """
    rng = np.random.default_rng(seed)
    groups = group_matrix()
    nominal = np.asarray(fit.dac_current)
    cov = np.zeros((groups.shape[1],) * 2) if dac_cov is None else np.asarray(dac_cov)
    errors = rng.multivariate_normal(np.zeros(len(cov)), cov, size=draws, method="eigh")
    offsets = rng.normal(0.0, 1.0, draws) * offset_sigma_mv
    shifts = rng.normal(0.0, 1.0, draws) * gain_sigma_db
    c_star, c_best, s21_cal, differs = [], [], [], 0
    for error, offset, shift in zip(errors, offsets, shifts):
        currents = nominal + groups @ error
        if np.any(currents <= 0):
            raise ValueError("a DAC draw has a code with no current: the covariance is wrong")
        gains = np.array([fit.gain_db(i) for i in currents]) + shift
        trip = fit.trip_db + offset / fit.det_mv_per_db
        code = sar_code(gains, trip)
        differs += code != fit.code(offset - shift * fit.det_mv_per_db, list(currents))
        c_star.append(code)
        c_best.append(best_code(gains))
        s21_cal.append(gains[code])
    return np.array(c_star), np.array(c_best), np.array(s21_cal), differs


# ---- DAC mismatch runs

REUSE = False    # --reuse: read a finished run of the same deck instead of simulating it again


def simulate(deck, folder, outputs, minutes=10):
    """kit.run, or with --reuse the folder's finished run when its deck is this one."""
    folder = Path(folder)
    outputs = [outputs] if isinstance(outputs, str) else list(outputs)
    done = all((folder / name).is_file() for name in outputs + ["deck.sp", "run.log"])
    if REUSE and done:
        ran = (folder / "deck.sp").read_text().rstrip().removesuffix(".end").rstrip()
        if ran == deck.rstrip().removesuffix(".end").rstrip() and not kit._ERROR.search((folder / "run.log").read_text()):
            return
    # the decks append their blocks: a stale file from an earlier run would be read as this run's
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    kit.run(deck, folder, minutes)


def run_dac(corner, folder, seed=None):
    """The DAC deck (benches/model/dac.sp) at a corner, with the kit's mismatch when seeded.

    Returns (probe current, vb) at the 32 codes.
    """
    deck = blockrun.compose(BENCHES / "model/dac.sp", corner, mismatch=seed is not None, seed=seed or 1)
    simulate(deck, folder, "dac_codes.txt")
    blocks = measure.read_wrdata(Path(folder) / "dac_codes.txt")
    if len(blocks) != model.CODES:
        raise MeasureError(f"{folder}: dac_codes.txt holds {len(blocks)} codes, not {model.CODES}")
    current = np.array([float(column(block, "ibias")[0]) for block in blocks])
    vb = np.array([float(column(block, "vbias")[0]) for block in blocks])
    return current, vb


def replica_current(vb, nominal_vb, nominal_current):
    """Current that a replica free of mismatch carries at vb, by the nominal run's own law.

    The probe in dac.sp has its own mismatch, which M1 (84 fingers) does not share: the core
    sees vb, so vb is carried back to current through the nominal run (log current against
    vb, extrapolated linearly beyond its ends).
    """
    order = np.argsort(nominal_vb)
    law = interp1d(np.asarray(nominal_vb)[order], np.log(np.asarray(nominal_current)[order]),
                   fill_value="extrapolate", assume_sorted=True)
    return np.exp(law(np.asarray(vb)))


def group_errors(current, nominal):
    """Least-squares group errors e (A) of one run against the nominal, and the rms residual."""
    groups = group_matrix()
    error, *_ = np.linalg.lstsq(groups, np.asarray(current) - np.asarray(nominal), rcond=None)
    residual = np.asarray(current) - np.asarray(nominal) - groups @ error
    return error, float(np.sqrt(np.mean(residual ** 2)))


def dac_mismatch(corners, seeds, folder, workers=1):
    """Group errors over seeded runs at each corner: {corner: (nominal current, errors [seeds x 6],
    residuals)}. The runs go to FOLDER/CORNER/nominal and FOLDER/CORNER/seed_N."""
    jobs = [(corner, Path(folder) / corner / "nominal", None) for corner in corners]
    jobs += [(corner, Path(folder) / corner / f"seed_{seed}", seed) for corner in corners for seed in seeds]
    with multiprocessing.get_context("fork").Pool(workers) as pool:
        done = dict(zip([(corner, seed) for corner, _, seed in jobs], pool.starmap(run_dac, jobs)))
    found = {}
    for corner in corners:
        nominal_current, nominal_vb = done[corner, None]
        errors, residuals = [], []
        for seed in seeds:
            current = replica_current(done[corner, seed][1], nominal_vb, nominal_current)
            error, residual = group_errors(current, nominal_current)
            errors.append(error)
            residuals.append(residual)
        found[corner] = (nominal_current, np.array(errors), np.array(residuals))
    return found


# ---- figures that sign-off runs printed

def offset_sigma(folder, corner, expected=None):
    """(sigma of offset_mv in mV, samples) over the mismatch samples of `signoff sim ... offset` at a
    corner; with expected, a run of any other count of samples fails."""
    values = sample_figures(Path(folder) / "spec" / "offset", corner, "run.log", "offset_mv")
    if len(values) < 5:
        raise MeasureError(f"{folder}: {len(values)} offset samples at {corner}, too few for a sigma")
    if expected is not None and sorted(values) != list(range(1, expected + 1)):
        raise MeasureError(f"{folder}: offset samples {min(values)} to {max(values)} ({len(values)}) at {corner}, "
                           f"not 1 to {expected}")
    return float(np.std(list(values.values()), ddof=1)), len(values)


def sample_figures(spec, corner, log, name):
    """{sample: value} of a figure printed in each mismatch sample's log (CORNER_sample_N)."""
    found = {}
    for run in sorted(Path(spec).glob(f"{corner}_sample_*")):
        text = (run / log).read_text() if (run / log).is_file() else ""
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if not values:
            raise MeasureError(f"{run}: no {name} in {log} (a sample that can't be read fails)")
        found[int(run.name.rsplit("_", 1)[1])] = float(values[-1])
    return found


def cal_samples(folder, corner):
    """{sample: (final code, best code, S21 by code)} from `signoff sim ... cal --samples N`."""
    samples = {}
    spec = Path(folder) / "spec" / "cal"
    for run in sorted(spec.glob(f"{corner}_sample_*")) + [spec / corner]:
        if not run.is_dir():
            raise MeasureError(f"{run}: missing")
        text = (run / "post.log").read_text() if (run / "post.log").is_file() else ""
        code = re.findall(r"(?m)^code = (\d+)$", text)
        best = re.findall(r"(?m)^sweep_best_code = (\d+)$", text)
        sweep = re.findall(r"(?m)^S21 at 2.14 GHz by code 0..31 \(dB\): (.*)$", text)
        if not (code and best and sweep):
            raise MeasureError(f"{run}: post.log lacks the code, the best code or the sweep")
        s21 = np.array([float(value) for value in sweep[-1].split()])
        if len(s21) != model.CODES:
            raise MeasureError(f"{run}: the sweep holds {len(s21)} codes")
        key = 0 if run.name == corner else int(run.name.rsplit("_", 1)[1])
        samples[key] = (int(code[-1]), int(best[-1]), s21)
    return samples


def worst_samples(found):
    """(largest code error over the seeded samples, the samples that reach it) of cal_samples' result.

    The run without mismatch (key 0) is not a sample and is left out.
    """
    errors = {key: abs(code - best) for key, (code, best, _) in found.items() if key}
    if not errors:
        raise MeasureError("no seeded cal samples to set against the draws")
    worst = max(errors.values())
    return worst, sorted(key for key, error in errors.items() if error == worst)


def error_counts(sample_errors, model_errors):
    """[(code error, samples with it, share of the draws with it in %)] from 0 to the largest of either."""
    samples = np.asarray(sample_errors, int)
    draws = np.asarray(model_errors, int)
    top = int(max(samples.max(), draws.max()))
    counts = np.bincount(samples, minlength=top + 1)
    shares = 100 * np.bincount(draws, minlength=top + 1) / len(draws)
    return [(k, int(counts[k]), float(shares[k])) for k in range(top + 1)]


def largest_shift(shift_sigma):
    """(the largest common gain shift beyond the DAC, in dB, and its corner) of {corner: (total,
    from_dac, beyond, samples)}; (0.0, None) when no corner has samples."""
    if not shift_sigma:
        return 0.0, None
    corner = max(shift_sigma, key=lambda c: shift_sigma[c][2])
    return shift_sigma[corner][2], corner


def corner_folders(items, option):
    """{corner: folder} of CORNER=DIR items, in the corners' order. A garbled item, an unknown corner or
    a corner named twice fails."""
    found = {}
    for item in items:
        corner, equals, folder = item.partition("=")
        if not equals or not folder or corner not in CORNERS:
            raise ValueError(f"{option} {item!r}: not CORNER=DIR with CORNER one of {', '.join(CORNERS)}")
        if corner in found:
            raise ValueError(f"{option} names {corner} twice")
        found[corner] = folder
    return {corner: found[corner] for corner in CORNERS if corner in found}


def corner_list(text):
    """The corners of a comma-separated list, in the corners' order; an unknown or repeated one fails."""
    names = [name.strip() for name in text.split(",")]
    if not names or any(name not in CORNERS for name in names) or len(set(names)) != len(names):
        raise ValueError(f"--corners {text!r}: not a list of distinct corners among {', '.join(CORNERS)}")
    return [corner for corner in CORNERS if corner in names]


def implied_offset_mv(fit, s21, code):
    """The interval of v_os (mV) that puts the SAR on this code on a sample's own S21 curve."""
    low = -math.inf if code == 0 else (s21[code] - fit.trip_db) * fit.det_mv_per_db
    high = math.inf if code == model.CODES - 1 else (s21[code + 1] - fit.trip_db) * fit.det_mv_per_db
    return low, high


# ---- tone errors

def band_law(corner, fit, folder, cells=None):
    """The core's S21 over 2.08-2.20 GHz at nine bias points (benches/model/core_band.sp).

    cells is a netlist that signoff composed (a run's cells.spice, with the extracted core and
    DAC), composed as the model bench composes its decks; without it the schematic is run.
    Returns (currents, frequencies, S21 dB [points x frequencies]).
    """
    dac = fit.dac_current
    low, high = 0.85 * min(dac) / dac[16], 1.15 * max(dac) / dac[16]
    params = [("slo", f"{low:.4g}"), ("shi", f"{high:.4g}"), ("npoint", 9)]
    params += [(name, modelbench.fixture_param(name)) for name in ("vthr_off", "vdb")]
    deck = BENCHES / "model/core_band.sp"
    if cells:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(kit.header(corner))
        text = modelbench.compose(deck, folder / "header.spice", cells, params)
    else:
        text = blockrun.compose(deck, corner, params=[f"{name}={value}" for name, value in params])
    simulate(text, folder, ["band_op.txt", "band_sp.txt"])
    ops = measure.read_wrdata(Path(folder) / "band_op.txt")
    sps = measure.read_wrdata(Path(folder) / "band_sp.txt")
    if len(ops) != 9 or len(sps) != 9:
        raise MeasureError(f"{folder}: {len(ops)} operating points and {len(sps)} sweeps, not 9")
    current = np.array([float(column(block, "ib")[0]) for block in ops])
    freq = column(sps[0], "frequency")
    s21 = np.array([20 * np.log10(np.abs(complex_column(block, "S_2_1"))) for block in sps])
    return current, np.asarray(freq), s21


class Band:
    """D(f, I) = G(f, I) - G(f0, I): a cubic in ln I at each frequency, linear between them."""

    def __init__(self, current, freq, s21):
        freq = np.asarray(freq)
        centre = int(np.argmin(np.abs(freq - F_CENTRE)))
        if abs(freq[centre] - F_CENTRE) > 1e3:
            raise ValueError("the band sweep has no point at 2.14 GHz")
        x = np.log(np.asarray(current) / model.I_REF)
        offsets = np.asarray(s21) - np.asarray(s21)[:, [centre]]
        self.freq = freq
        self.coef = np.array([np.polyfit(x, offsets[:, k], 3) for k in range(len(freq))])

    def offset_db(self, freq, current):
        if not self.freq[0] <= freq <= self.freq[-1]:
            raise ValueError(f"{freq / 1e9:.3f} GHz lies outside the band sweep")
        x = math.log(current / model.I_REF)
        at = np.array([np.polyval(coef, x) for coef in self.coef])
        return float(np.interp(freq, self.freq, at))


def tone_code(fit, band, power_error_db=0.0, freq_error_hz=0.0):
    """(code, calibrated S21 at band centre) with the calibration tone's power and frequency off."""
    seen = [fit.s21_db(c) + band.offset_db(F_CENTRE + freq_error_hz, fit.dac_current[c])
            for c in range(model.CODES)]
    code = sar_code(seen, fit.trip_db - power_error_db)
    return code, fit.s21_db(code)


TONE_POINTS = {"nominal": (0.0, 0.0), "p-2": (-2.0, 0.0), "p+2": (2.0, 0.0), "f-30": (0.0, -30e6), "f+30": (0.0, 30e6)}


def tone_bench(point):
    return "cal_" + point.replace("+", "p").replace("-", "m")


def tone_decks(folder):
    """Whole-circuit calibration decks with the tone's power or frequency moved, and their config.

    Generated from benches/fixture.sp and benches/cal.sp: a_rf scaled by the power error,
    2.14 GHz replaced by the tone's frequency in the tone source only.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fixture = (BENCHES / "fixture.sp").read_text()
    cal = (BENCHES / "cal.sp").read_text()
    a_rf = float(re.search(r"(?m)^\.param a_rf=(\S+)", fixture)[1])
    stamp = "* generated by alfselfcal.model_records tone-decks from benches/fixture.sp and benches/cal.sp"
    config = ["# generated by alfselfcal.model_records tone-decks: the cal bench with the tone moved",
              'include = "signoff/alfselfcal.toml"']
    for name, (power, offset) in TONE_POINTS.items():
        text = fixture.replace(".include ../ip/alfselfcal.sp", f".include {ROOT}/ip/alfselfcal.sp")
        text = re.sub(r"(?m)^\.param a_rf=\S+", f".param a_rf={a_rf * 10 ** (power / 20):.6g}", text)
        tone = "a_rf * sin(2*pi*2.14e9*time)"
        if text.count(tone) != 1:
            raise ValueError("the fixture's tone source was not found")
        text = text.replace(tone, f"a_rf * sin(2*pi*{F_CENTRE + offset:.6g}*time)")
        (folder / f"fixture_{name}.sp").write_text(f"{stamp}\n{text}")
        title, body = cal.split("\n", 1)
        deck = f"{title} (tone {name})\n{stamp}\n" + body.replace(".include fixture.sp", f".include fixture_{name}.sp")
        (folder / f"cal_{name}.sp").write_text(deck)
        config += ["", "[[bench]]", f'name = "{tone_bench(name)}"',
                   f'deck = "{(folder / f"cal_{name}.sp").relative_to(ROOT)}"',
                   'post = ".venv/bin/python -m alfselfcal.post cal"', "minutes = 20"]
    (folder / "tone.toml").write_text("\n".join(config) + "\n")
    return folder / "tone.toml"


def tone_check(folder, corner="typical"):
    """{point: (code, S21 at that code)} of the whole circuit's runs of the tone decks."""
    found = {}
    for name in TONE_POINTS:
        log = Path(folder) / "spec" / tone_bench(name) / corner / "post.log"
        text = log.read_text() if log.is_file() else ""
        code, s21 = re.findall(r"(?m)^code = (\d+)$", text), re.findall(r"(?m)^s21_cal_db = (\S+)$", text)
        if code and s21:
            found[name] = (int(code[-1]), float(s21[-1]))
    return found


# ---- linearity

IIP3_PIN_DBM = -40.0


def forced_run(corner, code, pin_dbm, two, folder, tmax, vdd):
    """rfout's tones at a forced code (benches/runs/iip3_level.sp): (time, v(rfout)) of the
    two-tone run (two = 1) or of 2.13 GHz alone (two = 0); vdd replaces the corner's supply."""
    deck = blockrun.compose(iip3sweep.BENCH, corner, vdd=vdd, params=[
        f"a_two={iip3sweep.open_circuit(pin_dbm):.6g}", f"two={two}", f"force_a={code}", f"force_b={code}"])
    simulate(deck.replace("tran 10p 300n 0 10p", f"tran 10p 300n 0 {tmax}"), folder, "iip3_tran.txt", minutes=60)
    block = measure.read_wrdata(Path(folder) / "iip3_tran.txt")[0]
    return column(block, "time"), column(block, "v(rfout)")


def iip3_run(corner, code, folder, tmax="3p", vdd=None):
    """IIP3 (dBm, the worse side) of a two-tone run at a forced code."""
    f1, f2 = iip3sweep.F1, iip3sweep.F2
    a1, a2, a_low, a_high = measure.tone_amplitudes(*forced_run(corner, code, IIP3_PIN_DBM, 1, folder, tmax, vdd),
                                                   *iip3sweep.WINDOW, [f1, f2, 2 * f1 - f2, 2 * f2 - f1],
                                                   points=16384)
    low = IIP3_PIN_DBM + (measure.dbm(a1) - measure.dbm(a_low)) / 2
    high = IIP3_PIN_DBM + (measure.dbm(a2) - measure.dbm(a_high)) / 2
    return min(low, high)


def tone_run(corner, code, pin_dbm, folder, tmax="3p", vdd=None):
    """Output power (dBm) of the fundamental of one 2.13 GHz tone at a forced code, composed
    and read as the two-tone runs are (same window and Fourier routine)."""
    (a1,) = measure.tone_amplitudes(*forced_run(corner, code, pin_dbm, 0, folder, tmax, vdd),
                                    *iip3sweep.WINDOW, [iip3sweep.F1], points=16384)
    return measure.dbm(a1)


def p1db(levels_dbm, gains_db, reference_db=None):
    """Input-referred 1 dB compression (dBm): where the gain first falls 1 dB below its
    small-signal value, linear in dB between the two levels that bracket it.

    reference_db is the small-signal gain; without it, the gain at the lowest level. A curve
    that never falls 1 dB below it raises (a point that wasn't reached isn't guessed).
    """
    order = np.argsort(levels_dbm)
    levels, gains = np.asarray(levels_dbm, float)[order], np.asarray(gains_db, float)[order]
    drop = (gains[0] if reference_db is None else reference_db) - gains - 1.0
    below = np.nonzero(drop >= 0)[0]
    if not len(below) or below[0] == 0:
        raise MeasureError(f"the gain does not fall 1 dB below its small-signal value between "
                           f"{levels[0]:g} and {levels[-1]:g} dBm, or falls at the lowest level")
    k = below[0]
    return float(levels[k - 1] + (levels[k] - levels[k - 1]) * -drop[k - 1] / (drop[k] - drop[k - 1]))


def fit_iip3(currents, iip3_dbm, temps=None, vdds=None):
    """Least-squares terms of IIP3 or P1dB = p0 + p1 ln(I / 1 mA) [+ p2 (T - 27 C) / 100 K
    [+ p3 (VDD - 1.2 V) / 0.1 V]], dBm."""
    x = np.log(np.asarray(currents) / model.I_REF)
    columns = [np.ones_like(x), x] + ([] if temps is None else [(np.asarray(temps, float) - T_REF) / 100])
    columns += [] if vdds is None else [(np.asarray(vdds, float) - V_REF) / V_STEP]
    coef, *_ = np.linalg.lstsq(np.column_stack(columns), np.asarray(iip3_dbm, float), rcond=None)
    return tuple(float(c) for c in coef)


def iip3_law(coef, current, temp=None, vdd=None):
    value = coef[0] + coef[1] * math.log(current / model.I_REF)
    if len(coef) > 2:
        value += coef[2] * ((T_REF if temp is None else temp) - T_REF) / 100
    if len(coef) > 3:
        value += coef[3] * ((V_REF if vdd is None else vdd) - V_REF) / V_STEP
    return value


T_REF = 27.0
V_REF, V_STEP = 1.2, 0.1
IIP3_FIT = [("typical", 8), ("typical", 24), ("fast_cold", 8), ("fast_cold", 24)]
IIP3_CHECK = [("typical", 16), ("slow_hot", 16), ("slow_cold", 16), ("fast_hot", 16)]

# 1 dB compression search
P1DB_SMALL_DBM = -40.0     # small-signal reference, about 35 dB below compression
P1DB_START_DBM = -12.0
P1DB_STEP_DB   = 2.0       # halved twice in the last step, so the crossing lies in 0.5 dB
P1DB_TOP_DBM   = 6.0
P1DB_TMAX      = "10p"
P1DB_STEP_CHECK = ("typical", 16)   # run again at the two-tone runs' 3 ps
# extra fit runs off the five sign-off corners: typical's process and temperature with another
# supply, so that supply is no longer tied to temperature in the fit (fast_cold is 1.32 V at -40 C)
P1DB_SUPPLY_FIT = [("typical", 8, 1.08), ("typical", 24, 1.08), ("typical", 8, 1.32), ("typical", 24, 1.32)]


def p1db_search(corner, code, folder, tmax=P1DB_TMAX, vdd=None):
    """(levels, gains dB, P1dB dBm) of one-tone runs at a forced code (vdd: another supply).

    After the small-signal level, 2 dB steps up from -12 dBm (or down, when -12 dBm is already
    1 dB compressed) until the gain crosses 1 dB below its small-signal value, then two
    halvings of that step. Runs go to FOLDER/pin_LEVEL.
    """
    found = {}

    def compressed(level):
        found[level] = tone_run(corner, code, level, Path(folder) / f"pin_{level:g}", tmax, vdd) - level
        return found[level] <= found[P1DB_SMALL_DBM] - 1.0

    compressed(P1DB_SMALL_DBM)
    level = P1DB_START_DBM
    step = P1DB_STEP_DB if not compressed(level) else -P1DB_STEP_DB
    while True:
        if not P1DB_SMALL_DBM < level + step <= P1DB_TOP_DBM:
            raise MeasureError(f"{corner} code {code}: no 1 dB compression found up to {P1DB_TOP_DBM:g} dBm")
        level += step
        if compressed(level) == (step > 0):
            break
    low, high = sorted((level - step, level))
    for _ in range(2):
        middle = (low + high) / 2
        low, high = (low, middle) if compressed(middle) else (middle, high)
    levels = sorted(found)
    gains = [found[value] for value in levels]
    return levels, gains, p1db(levels, gains, found[P1DB_SMALL_DBM])


# ---- records

def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if ROOT in path.parents else str(path)


def finished(folders):
    """When the runs in these folders ended (their run.log), as a span in UTC."""
    times = sorted(datetime.datetime.fromtimestamp((Path(f) / "run.log").stat().st_mtime, datetime.timezone.utc)
                   for f in folders)
    return f"{times[0]:%Y-%m-%d %H:%M} to {times[-1]:%H:%M} UTC"


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def ngspice_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", done.stdout + done.stderr)
    return found[0] if found else "ngspice"


def histogram_png(errors, path):
    """Code-error histograms of the five corners, side by side."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    top = max(max(values) for values in errors.values())
    bins = np.arange(0, max(top, LIMIT_LSB) + 2)
    width = 0.8 / len(errors)
    fig, ax = plt.subplots(figsize=(7, 3.6), dpi=100)
    for k, (corner, values) in enumerate(errors.items()):
        share = np.bincount(values, minlength=len(bins))[:len(bins)] / len(values)
        ax.bar(bins + (k - (len(errors) - 1) / 2) * width, 100 * share, width, label=corner)
    ax.axvline(LIMIT_LSB + 0.5, color="k", linestyle="--", linewidth=1)
    ax.text(LIMIT_LSB + 0.6, ax.get_ylim()[1] * 0.9, "limit", fontsize=8)
    ax.set_xticks(bins)
    ax.set_xlabel("code error |c* - c_best| (LSB)")
    ax.set_ylabel("share of draws (%)")
    ax.set_title("Calibration under mismatch, model draws", fontsize=10)
    ax.legend(fontsize=8, ncol=5, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def header(title, command, lines):
    return [f"# {title}", "", *lines, "", f"    {command}", ""]


def stats(values):
    values = np.asarray(values, float)
    return f"{values.mean():.3f}", f"{values.std(ddof=1):.3f}", f"{values.min():.3f}", f"{values.max():.3f}"


# ---- the three records

def record_mismatch(args, command):
    build = Path(args.build)
    seeds = list(range(1, args.seeds + 1))
    groups = group_matrix()
    corners = corner_list(args.corners)
    # --check: transistor samples that give the common gain shift, and are set against the draws where
    # their corner is drawn; --check-only: samples set against the draws and used in no term
    checks = corner_folders(args.check, "--check")
    only = corner_folders(args.check_only, "--check-only")
    if set(checks) & set(only):
        raise ValueError(f"{', '.join(sorted(set(checks) & set(only)))}: named by both --check and --check-only")
    if set(only) - set(corners):
        raise ValueError(f"--check-only at {', '.join(sorted(set(only) - set(corners)))}, a corner that is not drawn")
    compared = {corner: (checks | only)[corner] for corner in corners if corner in checks or corner in only}
    needed = [corner for corner in CORNERS if corner in corners or corner in checks]
    fits = load_fits(needed)

    # the finished runs first, so that a missing or garbled one fails before any simulation: the
    # chain's offset at each corner drawn, the transistor samples
    offsets = {corner: offset_sigma(Path(args.offsets) / corner, corner, args.offset_samples) for corner in corners}
    samples = {corner: cal_samples(folder, corner) for corner, folder in (checks | only).items()}
    for corner, found in samples.items():
        if not any(found):
            raise MeasureError(f"{(checks | only)[corner]}: no seeded sample at {corner}, only the run without mismatch")

    # DAC group errors at each corner drawn or checked
    dac = {}
    runs = dac_mismatch(needed, seeds, build / "dac", args.workers)
    for corner in needed:
        nominal, errors, residuals = runs[corner]
        units, *_ = np.linalg.lstsq(groups, nominal, rcond=None)
        dac[corner] = dict(nominal=nominal, errors=errors, residuals=residuals, groups=units,
                           cov=np.cov(errors.T, ddof=1))

    # a gain shift common to every code, beyond the DAC's: from the transistor samples of --check
    shift_sigma = {}
    for corner in checks:
        found, fit = samples[corner], fits[corner]
        base = found[0][2]
        measured = [np.mean(s21 - base) for key, (_, _, s21) in found.items() if key]
        rng = np.random.default_rng(args.seed)
        errors = rng.multivariate_normal(np.zeros(6), dac[corner]["cov"], size=args.draws, method="eigh")
        nominal_gain = np.array([fit.s21_db(c) for c in range(model.CODES)])
        dac_part = [np.mean([fit.gain_db(i) for i in fit.dac_current + groups @ e]) - nominal_gain.mean()
                    for e in errors]
        total, from_dac = float(np.std(measured, ddof=1)), float(np.std(dac_part, ddof=1))
        shift_sigma[corner] = (total, from_dac, math.sqrt(max(total ** 2 - from_dac ** 2, 0.0)), len(measured))
    gain_sigma, gain_corner = largest_shift(shift_sigma)

    # the draws: each term alone, then all of them
    cases = {"DAC only": lambda c: (dac[c]["cov"], 0.0, 0.0),
             "offset only": lambda c: (None, offsets[c][0], 0.0),
             "common gain shift only": lambda c: (None, 0.0, gain_sigma),
             "all terms": lambda c: (dac[c]["cov"], offsets[c][0], gain_sigma),
             "all terms, offset sigma at its limit": lambda c: (dac[c]["cov"], OFFSET_LIMIT_MV, gain_sigma)}
    results = {}
    for case, terms in cases.items():
        for corner in corners:
            cov, sigma, shift = terms(corner)
            results[case, corner] = draw(fits[corner], args.draws, args.seed, cov, sigma, shift)

    # record
    every = corners == CORNERS
    where = "each of the five corners" if every else " and ".join(corners)
    counts = sorted({count for _, count in offsets.values()})
    lines = header("Calibration under mismatch, model draws" + ("" if every else f" at {where}"), command, [
        f"The model of calibrated gain was drawn {args.draws} times at {where} (numpy "
        f"seed {args.seed}) on {now()}. The DAC's block runs ({ngspice_version()}) ended "
        f"{finished((build / 'dac' / c / f'seed_{k}') for c in needed for k in seeds)}. Each corner's fit is "
        "runs/model/fit_CORNER.json (`make model`, extracted lna_core and bias_dac). The SAR of the draws "
        "makes five trials MSB first on the draw's own gain curve, and the best code is the code whose "
        "band-centre S21 lies closest to 13 dB on that curve. Generated by alfselfcal.model_records with the "
        "command below."])
    lines += ["## 1. Terms of the draws", "",
              f"The DAC's six group errors (base of ten units, then the groups of 1, 2, 4, 8 and 16 units) "
              f"come from benches/model/dac.sp with the kit's mismatch models, seeds 1 to {len(seeds)}, on "
              "the schematic bias_dac (its mirror, unit groups, steering and replica diode). Each run's vb is "
              "carried back to current through the nominal run's own law, which drops the probe's mismatch "
              "(the core's M1 does not share it), and is fitted by least squares to the six groups. The draws "
              "take the six errors' covariance, correlations included. The chain's offset is the sigma of "
              "offset_mv over the fixed-seed samples of `signoff sim signoff/alfselfcal.toml offset --corner C "
              f"--samples {' or '.join(map(str, counts))} --out {relative(args.offsets)}/C` at each corner drawn, "
              "the offset bench with its own integration setting (the row offset_sigma_corners takes 10 samples "
              "in sign-off).", "",
              "| corner | I(c) sigma at codes 0, 16, 31 (%) | 15 to 16 step sigma (LSB) | fit residual, largest rms (nA) | "
              "offset sigma (mV, samples) | k_det (mV/dB) | trip (dB) |",
              "|---|---|---|---|---|---|---|"]
    for corner in corners:
        d, fit = dac[corner], fits[corner]
        drawn = d["errors"] @ groups.T
        rel = [100 * float(np.std(drawn[:, c], ddof=1)) / fit.dac_current[c] for c in (0, 16, 31)]
        lsb = (d["nominal"][31] - d["nominal"][0]) / (model.CODES - 1)
        carry = float(np.std(drawn[:, 16] - drawn[:, 15], ddof=1)) / lsb
        lines.append(f"| {corner} | {' / '.join(f'{v:.2f}' for v in rel)} | {carry:.3f} | "
                     f"{1e9 * d['residuals'].max():.1f} | {offsets[corner][0]:.3f} ({offsets[corner][1]}) | "
                     f"{fit.det_mv_per_db:.3f} | {fit.trip_db:.3f} |")
    lines += ["", "Most of the DAC's spread is common to every code (the input mirror, the PMOS reference and the "
              "replica diode against M1), which the calibration takes out. The units themselves set the step "
              "at the 15 to 16 carry."]
    if shift_sigma:
        lines += ["", "A gain shift common to every code, beyond what the DAC's draw explains, was read from the "
                  "cal bench's transistor samples at "
                  f"{' and '.join(f'{corner} ({relative(folder)})' for corner, folder in checks.items())} "
                  "(each sample's S21 at the 32 codes less the no-mismatch run's, averaged over the codes). It "
                  "stands for the core's own mismatch (M1 against the replica, the tank's passives). The draws use "
                  f"the largest, {gain_sigma:.3f} dB ({gain_corner}), at every corner.", "",
                  "| corner | samples | common shift sigma (dB) | of it from the DAC (model) | beyond the DAC |",
                  "|---|---|---|---|---|"]
        for corner, (total, from_dac, extra, count) in shift_sigma.items():
            lines.append(f"| {corner} | {count} | {total:.3f} | {from_dac:.3f} | {extra:.3f} |")
    else:
        lines += ["", "No transistor samples were given with --check, so the draws take no common gain shift."]
    lines += ["", "## 2. Code error and calibrated S21", "",
              f"The table gives the code error |c* - c_best| over the draws, the share within the limit of "
              f"{LIMIT_LSB} LSB, and the calibrated S21 G(I(c*)) + dG.", "",
              "| terms | corner | nominal c* / c_best | error mean (LSB) | error max (LSB) | within 6 LSB (%) | "
              "draws beyond | S21 mean (dB) | S21 sigma (dB) | S21 min (dB) | S21 max (dB) | SAR differs from floor |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    errors_all = {}
    for (case, corner), (c_star, c_best, s21, differs) in results.items():
        fit = fits[corner]
        error = np.abs(c_star - c_best)
        nominal = f"{fit.code()} / {best_code([fit.s21_db(c) for c in range(model.CODES)])}"
        mean, sigma, low, high = stats(s21)
        lines.append(f"| {case} | {corner} | {nominal} | {error.mean():.2f} | {error.max()} | "
                     f"{100 * np.mean(error <= LIMIT_LSB):.2f} | {int(np.sum(error > LIMIT_LSB))} | {mean} | {sigma} | "
                     f"{low} | {high} | {differs} |")
        if case == "all terms":
            errors_all[corner] = error
    # the committed record's plot is doc/model_code_error.png; a record written elsewhere
    # (--record) keeps its plot beside it, so that a trial never overwrites the committed one
    if args.no_plot:
        lines += [""]
    else:
        record = Path(args.record).resolve()
        png = (ROOT / "doc" / "model_code_error.png" if record == (RUNS / "model-mismatch.md").resolve()
               else record.with_suffix(".png"))
        shown = os.path.relpath(png, record.parent)
        lines += ["", f"The histogram of the code error with all terms is {relative(png)}.", "",
                  f"![code error]({shown})", ""]
        histogram_png(errors_all, png)

    top = max(int(max(e)) for e in errors_all.values()) + 1
    lines += ["## 3. Distribution of the code error with all terms", "",
              "Share of the draws (%) at each code error.", "",
              "| corner | " + " | ".join(f"{k} LSB" for k in range(top)) + " |", "|---|" + "---|" * top]
    for corner, error in errors_all.items():
        share = np.bincount(error, minlength=top) / len(error)
        lines.append(f"| {corner} | " + " | ".join(f"{100 * s:.1f}" for s in share) + " |")

    # transistor samples
    if compared:
        used = [corner for corner in compared if corner in checks]
        lines += ["", "## 4. Check against transistor samples", "",
                  f"The draws were checked against transistor samples at {' and '.join(compared)} only, from "
                  "`signoff sim signoff/alfselfcal.toml cal --corner C --samples N --out DIR` (N and DIR named "
                  "below). The whole circuit's cal bench with the kit's mismatch models (extracted lna_core and "
                  "bias_dac, schematic detector chain) gives each sample's final code and its own 32-code S21 "
                  "sweep. "
                  + (f"The samples at {' and '.join(used)} also gave the common gain shift of section 1. " if used else "")
                  + (f"Those at {' and '.join(only)} were used in no term of the draws. " if only else "")
                  + "A seed draws other devices in the cal deck than in the offset bench, so a sample's offset "
                  "can't be taken from the offset bench. Instead the table gives, for each sample, the model's "
                  "code on the sample's own sweep with no offset, and the interval of offset (mV, by the "
                  "corner's trip and k_det) that puts the model's SAR on the sample's final code.", ""]
        for corner, folder in compared.items():
            found, fit = samples[corner], fits[corner]
            count = sum(1 for key in found if key)
            lines += [f"At {corner} ({count} samples, {relative(folder)}):", "",
                      "| sample | final code | best code | error (LSB) | model code, no offset | offset that gives "
                      "the final code (mV) |", "|---|---|---|---|---|---|"]
            mids = []
            for key, (code, best, s21) in sorted(found.items()):
                low, high = implied_offset_mv(fit, s21, code)
                plain = sar_code(s21, fit.trip_db)
                lines.append(f"| {key or 'no mismatch'} | {code} | {best} | {abs(code - best)} | {plain} | "
                             f"{low:+.2f} to {high:+.2f} |")
                if key and math.isfinite(low) and math.isfinite(high):
                    mids.append((low + high) / 2)
            measured = [abs(code - best) for key, (code, best, _) in found.items() if key]
            c_star, c_best, _, _ = results["all terms", corner]
            model_error = np.abs(c_star - c_best)
            spread = lambda values: f"{np.std(values, ddof=1):.2f}" if len(values) > 1 else "none (one value)"
            implied = (f"The offsets that the samples' codes imply centre at {np.mean(mids):+.2f} mV with a spread "
                       f"(sigma of the intervals' middles) of {spread(mids)} mV, against the offset bench's sigma "
                       f"of {offsets[corner][0]:.2f} mV." if mids else
                       "No sample's code gives a bounded interval of offset.")
            lines += ["", f"Transistor samples: code error mean {np.mean(measured):.2f} LSB, sigma "
                      f"{spread(measured)}, range {min(measured)} to {max(measured)}. Model draws: mean "
                      f"{model_error.mean():.2f}, sigma {model_error.std(ddof=1):.2f}, range {model_error.min()} to "
                      f"{model_error.max()}. {implied}", "",
                      "| code error (LSB) | transistor samples | model draws (%) |", "|---|---|---|"]
            lines += [f"| {k} | {n} | {share:.2f} |" for k, n, share in error_counts(measured, model_error)]
            worst, keys = worst_samples(found)
            within = sum(error <= LIMIT_LSB for error in measured)
            lines += ["", f"Largest sample error {worst} LSB (sample{'s' if len(keys) > 1 else ''} "
                      f"{', '.join(map(str, keys))}); the draws reach {worst} LSB or more in "
                      f"{100 * np.mean(model_error >= worst):.2f} % of {len(model_error)}. Within {LIMIT_LSB} LSB: "
                      f"{within} of {len(measured)} samples, {100 * np.mean(model_error <= LIMIT_LSB):.2f} % of the "
                      "draws.", ""]
    Path(args.record).write_text("\n".join(lines).rstrip() + "\n")
    return 0


def record_tone(args, command):
    build = Path(args.build)
    powers = [-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0]
    shifts = [-30e6, -20e6, -10e6, 0.0, 10e6, 20e6, 30e6]
    fits, bands = load_fits(), {}
    if not args.cells:
        raise MeasureError("the band sweep needs --cells, a netlist that signoff composed (a run's cells.spice)")
    for corner in CORNERS:
        current, freq, s21 = band_law(corner, fits[corner], build / "band" / corner, args.cells)
        bands[corner] = (Band(current, freq, s21), current, freq, s21)
    schematic = Band(*band_law("typical", fits["typical"], build / "band-schematic" / "typical"))
    lines = header("Calibrated S21 against the calibration tone's power and frequency", command, [
        f"The model's calibration was run on {now()} (band runs ended "
        f"{finished(build / 'band' / c for c in CORNERS)}) with the tone's available power off by -2 to +2 dB and its "
        "frequency off by -30 to +30 MHz from 2.14 GHz, at each corner's fit (runs/model/fit_CORNER.json, "
        "extracted lna_core and bias_dac). A power error moves the trip in S21 one for one, so more power trips "
        "at a lower gain. A frequency error moves the gain that the detector sees by D(f, I) = G(f, I) - "
        "G(2.14 GHz, I), the core's S21 off band centre. D comes from benches/model/core_band.sp (the core "
        "bench's surroundings, S21 over 2.08-2.20 GHz at nine bias points), composed as the model bench "
        f"composes its decks with the netlist that signoff gave the cal bench ({relative(args.cells)}: "
        f"extracted lna_core and bias_dac) and the kit's models of each corner, run with {ngspice_version()}. "
        "The detector's conversion is taken as flat over +-30 MHz. The calibrated S21 is read at 2.14 GHz. "
        "Generated by alfselfcal.model_records with the command below."])
    lines += ["## 1. Power error", "", "Calibrated S21 (dB) and code at each corner against the tone's power error.", "",
              "| power error (dB) | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for power in powers:
        row = [f"{tone_code(fits[c], bands[c][0], power)[1]:.3f} ({tone_code(fits[c], bands[c][0], power)[0]})"
               for c in CORNERS]
        lines.append(f"| {power:+.1f} | " + " | ".join(row) + " |")
    lines += ["", "## 2. Frequency error", "", "Calibrated S21 at 2.14 GHz (dB) and code against the tone's "
              "frequency error. D at code 16 and typical is given for scale, on the extracted core and on the "
              "schematic core with estimated wire loads.", "",
              "| frequency error (MHz) | " + " | ".join(CORNERS) + " | D extracted (dB) | D schematic (dB) |",
              "|---|" + "---|" * (len(CORNERS) + 2)]
    i16 = fits["typical"].dac_current[16]
    for shift in shifts:
        row = [f"{tone_code(fits[c], bands[c][0], 0.0, shift)[1]:.3f} ({tone_code(fits[c], bands[c][0], 0.0, shift)[0]})"
               for c in CORNERS]
        lines.append(f"| {shift / 1e6:+.0f} | " + " | ".join(row) + f" | {bands['typical'][0].offset_db(F_CENTRE + shift, i16):+.3f} | "
                     f"{schematic.offset_db(F_CENTRE + shift, i16):+.3f} |")
    worst = {c: [tone_code(fits[c], bands[c][0], p, s)[1] for p in (-2.0, 2.0) for s in (-30e6, 30e6)] for c in CORNERS}
    lines += ["", "At the four combined extremes (power +-2 dB with frequency +-30 MHz) the calibrated S21 spans:", "",
              "| corner | lowest (dB) | highest (dB) |", "|---|---|---|"]
    for corner, values in worst.items():
        lines.append(f"| {corner} | {min(values):.3f} | {max(values):.3f} |")
    lines += ["", "## 3. The core's band law", "",
              "S21 (dB) of the extracted core's band sweep at the lowest, middle and highest of the nine bias "
              "points, typical.", "",
              "| frequency (GHz) | " + " | ".join(f"{1e6 * i:.0f} uA" for i in bands["typical"][1][[0, 4, 8]]) + " |",
              "|---|---|---|---|"]
    _, current, freq, s21 = bands["typical"]
    for k, f in enumerate(freq):
        lines.append(f"| {f / 1e9:.2f} | " + " | ".join(f"{s21[j, k]:.3f}" for j in (0, 4, 8)) + " |")
    if args.check:
        found = tone_check(args.check)
        lines += ["", "## 4. Check against the whole circuit", "",
                  "The cal bench on transistors (extracted lna_core and bias_dac, schematic detector chain) was run "
                  "at typical with the tone moved. Its decks are generated from benches/fixture.sp and "
                  "benches/cal.sp by `python -m alfselfcal.model_records tone-decks` (a_rf scaled, the tone "
                  f"source's frequency replaced) and run by `signoff sim {relative(Path(args.build) / 'tone' / 'tone.toml')} "
                  f"BENCH --corner typical --samples 0 --out {relative(args.check)}`. The circuit's S21 is read at "
                  "its own final code, and each change is taken from the point with no error.", "",
                  "| point | circuit code | circuit S21 (dB) | circuit change (dB) | model code | model S21 (dB) | "
                  "model change (dB) |", "|---|---|---|---|---|---|---|"]
        fit, band = fits["typical"], bands["typical"][0]
        _, model_base = tone_code(fit, band)
        circuit_base = found.get("nominal", (None, math.nan))[1]
        for name, (power, shift) in TONE_POINTS.items():
            code, s21 = tone_code(fit, band, power, shift)
            if name in found:
                circuit_code, circuit_s21 = found[name]
                lines.append(f"| {name} | {circuit_code} | {circuit_s21:.3f} | {circuit_s21 - circuit_base:+.3f} | "
                             f"{code} | {s21:.3f} | {s21 - model_base:+.3f} |")
            else:
                lines.append(f"| {name} | not run or failed | | | {code} | {s21:.3f} | {s21 - model_base:+.3f} |")
        gaps = {name: abs((tone_code(fit, band, *TONE_POINTS[name])[1] - model_base) - (found[name][1] - circuit_base))
                for name in TONE_POINTS if name in found}
        if gaps:
            worst = max(gaps, key=gaps.get)
            lines += ["", f"The model's change differs from the circuit's by at most {gaps[worst]:.3f} dB ({worst}), "
                      f"and its code from the circuit's by at most "
                      f"{max(abs(tone_code(fit, band, *TONE_POINTS[n])[0] - found[n][0]) for n in gaps)} LSB."]
    Path(args.record).write_text("\n".join(lines).rstrip() + "\n")
    return 0


def record_linearity(args, command):
    build = Path(args.build)
    fits = load_fits()
    jobs = IIP3_FIT + IIP3_CHECK
    supply_iip3 = [(c, k, build / "iip3" / f"{c}_c{k}_v{v:g}", "3p", v) for c, k, v in P1DB_SUPPLY_FIT]
    with multiprocessing.get_context("fork").Pool(args.workers) as pool:
        values = pool.starmap(iip3_run, [(c, k, build / "iip3" / f"{c}_c{k}") for c, k in jobs] + supply_iip3)
    runs = dict(zip(jobs, values))
    # keyed (corner, code, supply), as for 1 dB compression: the sign-off points at their own supply
    volts = {(c, k, kit.CORNERS[c][1]): value for (c, k), value in runs.items()}
    volts.update(zip(P1DB_SUPPLY_FIT, values[len(jobs):]))
    searches = [(c, k, build / "p1db" / f"{c}_c{k}", P1DB_TMAX, None) for c, k in jobs]
    searches.insert(0, (*P1DB_STEP_CHECK, build / "p1db-3ps" / "{}_c{}".format(*P1DB_STEP_CHECK), "3p", None))
    searches += [(c, k, build / "p1db" / f"{c}_c{k}_v{v:g}", P1DB_TMAX, v) for c, k, v in P1DB_SUPPLY_FIT]
    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        found = list(pool.map(lambda search: p1db_search(*search), searches))
    # keyed (corner, code, supply): the sign-off points at their corner's own supply
    compression = {(c, k, kit.CORNERS[c][1]): result for (c, k), result in zip(jobs, found[1:])}
    compression.update({job: result for job, result in zip(P1DB_SUPPLY_FIT, found[1 + len(jobs):])})
    temp = {corner: kit.CORNERS[corner][2] for corner in CORNERS}
    current = {(c, k): fits[c].dac_current[k] for c, k in jobs + [(c, k) for c, k, _ in P1DB_SUPPLY_FIT]}
    plain = fit_iip3([current[j] for j in IIP3_FIT], [runs[j] for j in IIP3_FIT])
    warm = fit_iip3([current[j] for j in IIP3_FIT], [runs[j] for j in IIP3_FIT], [temp[c] for c, _ in IIP3_FIT])
    fit_runs = [(c, k, kit.CORNERS[c][1]) for c, k in IIP3_FIT] + P1DB_SUPPLY_FIT
    supply = fit_iip3([current[c, k] for c, k, _ in fit_runs], [volts[j] for j in fit_runs],
                      [temp[c] for c, _, _ in fit_runs], [v for _, _, v in fit_runs])
    law = fit_iip3([current[j] for j in IIP3_FIT], [compression[c, k, kit.CORNERS[c][1]][2] for c, k in IIP3_FIT],
                   [temp[c] for c, _ in IIP3_FIT])   # P1dB in the form of law B, sign-off fit points only
    supply_law = fit_iip3([current[c, k] for c, k, _ in fit_runs], [compression[j][2] for j in fit_runs],
                          [temp[c] for c, _, _ in fit_runs], [v for _, _, v in fit_runs])
    tone_folders = [search[2] / f"pin_{level:g}" for search, result in zip(searches, found) for level in result[0]]
    lines = header("Linearity against code and corner, model", command, [
        f"IIP3 was simulated ({ngspice_version()}, runs ended {finished([build / 'iip3' / f'{c}_c{k}' for c, k in jobs] + [j[2] for j in supply_iip3])}, "
        f"record written {now()}) with two tones of {IIP3_PIN_DBM:g} dBm each at "
        "2.13 and 2.15 GHz, the code forced through the logic's force mode (benches/runs/iip3_level.sp as "
        "alfselfcal.iip3sweep composes it, 3 ps largest step, window 200-300 ns), on schematic transistors "
        "with estimated wire loads, and read as the worse side. The laws take I as the fit's DAC current at "
        "that code and corner (runs/model/fit_CORNER.json), T as the corner's temperature and VDD as the run's "
        "supply. Laws A and B were fitted to the four runs marked fit at the sign-off corners; law C adds a "
        "supply term and was fitted to those and to four runs off the five sign-off corners, "
        + ", ".join(f"{c} code {k} at {v:g} V" for c, k, v in P1DB_SUPPLY_FIT)
        + " (the corner's process and temperature with another supply, I the corner's fit DAC current at "
        f"{kit.CORNERS[P1DB_SUPPLY_FIT[0][0]][1]:g} V). All three laws were checked on the runs marked check, which "
        "no fit used. 1 dB "
        "compression was simulated at the same points with one tone, and at four more points off the "
        "sign-off corners (section 4). Generated by "
        "alfselfcal.model_records with the command below."])
    lines += ["## 1. Laws", "", "The three laws are given below with their least-squares terms.", "",
              "| law | p0 (dBm) | p1 (dB per unit of ln I) | p2 (dB per 100 K) | p3 (dB per 0.1 V) |",
              "|---|---|---|---|---|",
              f"| A: p0 + p1 ln(I / 1 mA) | {plain[0]:.3f} | {plain[1]:.3f} | | |",
              f"| B: p0 + p1 ln(I / 1 mA) + p2 (T - 27 C) / 100 K | {warm[0]:.3f} | {warm[1]:.3f} | {warm[2]:.3f} | |",
              f"| C: p0 + p1 ln(I / 1 mA) + p2 (T - 27 C) / 100 K + p3 (VDD - 1.2 V) / 0.1 V | {supply[0]:.3f} | "
              f"{supply[1]:.3f} | {supply[2]:.3f} | {supply[3]:.3f} |",
              "", "## 2. Transistor runs against the laws", "",
              "Laws A and B were not fitted to the runs off the sign-off corners, so their gaps there are checks "
              "of them too.", "",
              "| corner | code | VDD (V) | I (uA) | IIP3 transistors (dBm) | law A (dBm) | gap A (dB) | law B (dBm) | "
              "gap B (dB) | law C (dBm) | gap C (dB) | use |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    gaps = {"A": [], "B": [], "C": []}
    signoff_fit = [(c, k, kit.CORNERS[c][1]) for c, k in IIP3_FIT]
    for corner, code, vdd in signoff_fit + P1DB_SUPPLY_FIT + [j for j in volts if j not in signoff_fit + P1DB_SUPPLY_FIT]:
        value, i = volts[corner, code, vdd], current[corner, code]
        a, b, c = iip3_law(plain, i), iip3_law(warm, i, temp[corner]), iip3_law(supply, i, temp[corner], vdd)
        use = "fit" if (corner, code) in IIP3_FIT else "check"
        use = use if vdd == kit.CORNERS[corner][1] else "fit for C, off the sign-off corners"
        if use == "check":
            gaps["A"].append(abs(a - value))
            gaps["B"].append(abs(b - value))
            gaps["C"].append(abs(c - value))
        lines.append(f"| {corner} | {code} | {vdd:g} | {1e6 * i:.1f} | {value:.2f} | {a:.2f} | {a - value:+.2f} | "
                     f"{b:.2f} | {b - value:+.2f} | {c:.2f} | {c - value:+.2f} | {use} |")
    lines += ["", f"Largest gap on the checks: law A {max(gaps['A']):.2f} dB, law B {max(gaps['B']):.2f} dB, "
              f"law C {max(gaps['C']):.2f} dB.", "",
              "## 3. IIP3 against code and corner, law B", "",
              "IIP3 (dBm) from law B at each corner's DAC currents. The calibrated code is the model's c* at that "
              "corner, and the limit is -12 dBm. Codes 0 and 31 lie outside the codes that the fit and the checks "
              "used (8 to 24), so their figures are extrapolated.", "",
              "| corner | code 0 | code 8 | code 16 | code 24 | code 31 | calibrated code | IIP3 there |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        fit = fits[corner]
        row = [f"{iip3_law(warm, fit.dac_current[k], temp[corner]):.2f}" for k in (0, 8, 16, 24, 31)]
        code = fit.code()
        lines.append(f"| {corner} | " + " | ".join(row) + f" | {code} | "
                     f"{iip3_law(warm, fit.dac_current[code], temp[corner]):.2f} |")
    lines += compression_section(fits, searches, found, compression, (law, supply_law), runs, current, temp,
                                 tone_folders)
    Path(args.record).write_text("\n".join(lines).rstrip() + "\n")
    return 0


def compression_section(fits, searches, found, compression, laws, iip3, current, temp, folders):
    """Section 4 of the linearity record: 1 dB compression on transistors and its laws.

    compression is keyed (corner, code, supply); laws is (the law without a supply term, the
    law with one).
    """
    (_, check_gains, check_p1db), (corner, code) = found[0], P1DB_STEP_CHECK
    law, supply_law = laws
    step = compression[corner, code, kit.CORNERS[corner][1]]
    extra = sorted({corner for corner, _, _ in P1DB_SUPPLY_FIT})
    process = ", ".join(f"{c} ({kit.CORNERS[c][0]}, {kit.CORNERS[c][2]:g} C)" for c in extra)
    volts = " and ".join(f"{v:g} V" for v in sorted({v for _, _, v in P1DB_SUPPLY_FIT}))
    codes = " and ".join(str(k) for k in sorted({k for _, k, _ in P1DB_SUPPLY_FIT}))
    lines = ["", "## 4. 1 dB compression", "",
             f"Input-referred 1 dB compression was simulated ({ngspice_version()}, runs ended {finished(folders)}) "
             "with one tone at 2.13 GHz, the same deck with two = 0, composed and read as the two-tone runs are "
             "(window 200-300 ns, the same Fourier routine) at the same forced codes and corners, but with a "
             f"{P1DB_TMAX.replace('p', ' ps')} largest step. The small-signal gain is the gain at {P1DB_SMALL_DBM:g} dBm. "
             f"From {P1DB_START_DBM:g} dBm the level rises in {P1DB_STEP_DB:g} dB steps until the gain has fallen 1 dB "
             "below the small-signal gain, and that step is then halved twice, so the crossing lies between two "
             f"levels {P1DB_STEP_DB / 4:g} dB apart and is interpolated linearly in dB between them. At {corner} code "
             f"{code} the search was also run at the two-tone runs' 3 ps step, giving {check_p1db:.3f} dBm against "
             f"{step[2]:.3f} dBm at {P1DB_TMAX.replace('p', ' ps')}, with small-signal gains of "
             f"{check_gains[0]:.3f} and {step[1][0]:.3f} dB. The specification sets no limit "
             "on 1 dB compression (its one linearity row is IIP3).", "",
             "Two laws are given. The first has the form of law B and is fitted to the same four fit points as "
             "IIP3. In those points supply and temperature move together ("
             + " and ".join(f"{c} {kit.CORNERS[c][1]:g} V at {kit.CORNERS[c][2]:g} C"
                            for c in sorted({c for c, _ in IIP3_FIT}))
             + "), so its p2 carries the supply's effect as well as the temperature's. The second adds a supply "
             f"term and is fitted to the same four points and to four more runs off the five sign-off corners: "
             f"{process} at codes {codes} with the supply set to {volts} instead of the corner's "
             f"{kit.CORNERS[extra[0]][1]:g} V. These runs take I as {extra[0]}'s fit DAC current at that code "
             f"(at {kit.CORNERS[extra[0]][1]:g} V), so p3 also holds any change of the DAC current with the supply. "
             "Both laws are checked on the same four check points as IIP3, each at its corner's own supply, "
             "which neither fit used. Their least-squares terms are given below.", "",
             "| law | p0 (dBm) | p1 (dB per unit of ln I) | p2 (dB per 100 K) | p3 (dB per 0.1 V) |",
             "|---|---|---|---|---|",
             f"| P1dB old: p0 + p1 ln(I / 1 mA) + p2 (T - 27 C) / 100 K | {law[0]:.3f} | {law[1]:.3f} | "
             f"{law[2]:.3f} | |",
             f"| P1dB new: p0 + p1 ln(I / 1 mA) + p2 (T - 27 C) / 100 K + p3 (VDD - 1.2 V) / 0.1 V | "
             f"{supply_law[0]:.3f} | {supply_law[1]:.3f} | {supply_law[2]:.3f} | {supply_law[3]:.3f} |",
             "", "The transistor runs are compared with both laws below. P1dB - IIP3 takes IIP3 from section 2 (a "
             "memoryless cubic amplifier would give -9.6 dB); the runs off the sign-off corners have no two-tone "
             "run. The old law was not fitted to the supply runs, so its gaps there are checks of it too.", "",
             "| corner | code | VDD (V) | I (uA) | small-signal gain (dB) | P1dB transistors (dBm) | old law (dBm) | "
             "gap old (dB) | new law (dBm) | gap new (dB) | P1dB - IIP3 (dB) | use |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    gaps = {"old": [], "new": []}
    signoff_fit = [(c, k, kit.CORNERS[c][1]) for c, k in IIP3_FIT]
    order = signoff_fit + P1DB_SUPPLY_FIT + [job for job in compression if job not in signoff_fit + P1DB_SUPPLY_FIT]
    for corner, code, vdd in order:
        levels, gains, value = compression[corner, code, vdd]
        old = iip3_law(law, current[corner, code], temp[corner])
        new = iip3_law(supply_law, current[corner, code], temp[corner], vdd)
        signoff = vdd == kit.CORNERS[corner][1]
        use = ("fit" if (corner, code) in IIP3_FIT else "check") if signoff else "fit, off the sign-off corners"
        if use == "check":
            gaps["old"].append(abs(old - value))
            gaps["new"].append(abs(new - value))
        spread = f"{value - iip3[corner, code]:+.2f}" if signoff else ""
        lines.append(f"| {corner} | {code} | {vdd:g} | {1e6 * current[corner, code]:.1f} | {gains[0]:.3f} | "
                     f"{value:.2f} | {old:.2f} | {old - value:+.2f} | {new:.2f} | {new - value:+.2f} | {spread} | "
                     f"{use} |")
    lines += ["", f"Largest gap on the checks: old law {max(gaps['old']):.2f} dB, new law {max(gaps['new']):.2f} dB.",
              "", "Each search ran the levels below, given as input power (dBm) with the gain's fall from its "
              "small-signal value (dB) in parentheses.", "",
              "| corner | code | VDD (V) | step | levels |", "|---|---|---|---|---|"]
    for (corner, code, _, tmax, vdd), (levels, gains, _) in zip(searches, found):
        runs = ", ".join(f"{level:g} ({gains[0] - gain:.3f})" for level, gain in zip(levels[1:], gains[1:]))
        supply = kit.CORNERS[corner][1] if vdd is None else vdd
        lines.append(f"| {corner} | {code} | {supply:g} | {tmax.replace('p', ' ps')} | {runs} |")
    lines += ["", "P1dB (dBm) from the new law at each corner's DAC currents, temperature and supply is given below. "
              "The calibrated code is the model's c* at that corner. Codes 0 and 31 lie outside the codes that the "
              "fit and the checks used, so their figures are extrapolated.", "",
              "| corner | code 0 | code 8 | code 16 | code 24 | code 31 | calibrated code | P1dB there |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        fit, vdd = fits[corner], kit.CORNERS[corner][1]
        row = [f"{iip3_law(supply_law, fit.dac_current[k], temp[corner], vdd):.2f}" for k in (0, 8, 16, 24, 31)]
        code = fit.code()
        lines.append(f"| {corner} | " + " | ".join(row) + f" | {code} | "
                     f"{iip3_law(supply_law, fit.dac_current[code], temp[corner], vdd):.2f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alfselfcal.model_records", description=__doc__.splitlines()[0])
    parser.add_argument("what", choices=["mismatch", "tone-decks", "tone", "linearity"])
    parser.add_argument("--build", default="build/model-records")
    parser.add_argument("--draws", type=int, default=2000)
    parser.add_argument("--seeds", type=int, default=15)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--offsets", default="build/model-records/offset",
                        help="mismatch: finished offset runs, DIR/CORNER for each corner drawn")
    parser.add_argument("--offset-samples", type=int, default=30,
                        help="mismatch: the samples that each corner's offset run must hold")
    parser.add_argument("--corners", default=",".join(CORNERS), help="mismatch: the corners drawn")
    parser.add_argument("--check", action="append", default=[],
                        help="mismatch: CORNER=DIR, cal samples that give the common gain shift and are set "
                             "against the draws where CORNER is drawn; tone: DIR")
    parser.add_argument("--check-only", action="append", default=[],
                        help="mismatch: CORNER=DIR, cal samples set against the draws and used in no term")
    parser.add_argument("--no-plot", action="store_true",
                        help="mismatch: no histogram (section 3 of the record gives the distribution)")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--cells", help="tone: a netlist that signoff composed (a run's cells.spice)")
    parser.add_argument("--record", help="the record's file (default runs/model-WHAT.md)")
    parser.add_argument("--reuse", action="store_true", help="read finished runs of the same decks in --build")
    args = parser.parse_args(argv)
    global REUSE
    REUSE = args.reuse
    command = " ".join(["python -m alfselfcal.model_records", *(argv if argv is not None else sys.argv[1:])])
    args.build = str(ROOT / args.build)
    args.record = args.record or str(RUNS / f"model-{args.what}.md")
    if args.what == "tone-decks":
        print(tone_decks(Path(args.build) / "tone"))
        return 0
    if args.what == "tone":
        args.check = args.check[0] if args.check else None
        return record_tone(args, command)
    if args.what == "mismatch":
        return record_mismatch(args, command)
    return record_linearity(args, command)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, kit.SpiceError, ValueError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)

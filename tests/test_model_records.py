# ---------------------------------------------------------------------------------------
# test_model_records.py  the model's long records, known answers
# ---------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from alfselfcal import model, model_records
from alfselfcal.measure import MeasureError


def ramp_fit():
    """A fit whose gain is 13 + 3 log10(I / 1 mA) and whose DAC spans 0.5 to 2 mA."""
    dac = [1e-3 * (0.5 + 1.5 * c / 31) for c in range(model.CODES)]
    core = list(np.geomspace(0.4e-3, 2.4e-3, 9))
    gain = [13 + 3 * math.log10(i / 1e-3) for i in core]
    # trip at 13.05 dB: 2 A / a_rf = 10^(13.05 / 20)
    a_rf = 0.03557
    trip_ain_mv = 1e3 * a_rf * 10 ** (13.05 / 20) / 2
    return model.Fit(corner="typical", dac_current=dac, core_current=core, core_s21_db=gain,
                     core_nf_db=[2.0] * 9, trip_ain_mv=trip_ain_mv, a_rf=a_rf, det_mv_per_db=8.0)


# ---- SAR
def test_sar_matches_floor_code_on_a_rising_curve():
    gains = [10 + 0.1 * c for c in range(32)]
    assert model_records.sar_code(gains, 11.25) == 12
    assert model_records.sar_code(gains, 9.0) == 0
    assert model_records.sar_code(gains, 20.0) == 31


def test_sar_follows_its_trials_past_a_bump():
    # code 12 reads above the trip: the SAR clears its trial bit and never sees 13 and 14
    gains = [10 + 0.1 * c for c in range(32)]
    gains[12] = 11.6
    assert model_records.sar_code(gains, 11.45) == 11
    assert max(c for c in range(32) if gains[c] <= 11.45) == 14


def test_best_code_is_closest_to_13_db():
    assert model_records.best_code([12.0, 12.96, 13.05, 14.0]) == 1
    assert model_records.best_code([14.0, 13.05, 12.96, 12.0]) == 2


# ---- draws
def test_zero_sigma_draw_lands_on_the_nominal_code():
    fit = ramp_fit()
    c_star, c_best, s21, differs = model_records.draw(fit, 50, 3, np.zeros((6, 6)), 0.0, 0.0)
    assert set(c_star) == {fit.code()}
    assert set(c_best) == {model_records.best_code([fit.s21_db(c) for c in range(32)])}
    assert np.allclose(s21, fit.s21_db(fit.code()))
    assert differs == 0


def test_offset_draw_moves_the_code_its_way():
    fit = ramp_fit()
    c_star, *_ = model_records.draw(fit, 400, 5, None, 8.0, 0.0)    # 1 dB sigma
    assert c_star.min() < fit.code() < c_star.max()
    assert abs(np.median(c_star) - fit.code()) <= 1


def test_common_gain_shift_moves_both_codes_together():
    fit = ramp_fit()
    c_star, c_best, s21, _ = model_records.draw(fit, 300, 9, None, 0.0, 0.3)
    assert np.ptp(c_star) > 3
    assert np.abs(c_star - c_best).max() <= 1
    assert abs(np.mean(s21) - fit.s21_db(fit.code())) < 0.1


def test_missing_fit_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "RECORDED", tmp_path)
    with pytest.raises(FileNotFoundError):
        model_records.load_fits(["typical"])


# ---- DAC groups
def test_group_errors_recover_a_known_draw():
    groups = model_records.group_matrix()
    nominal = 1e-5 * (10 + np.arange(32))
    known = np.array([2e-7, -1e-8, 3e-8, -5e-8, 4e-8, 1e-7])
    error, residual = model_records.group_errors(nominal + groups @ known, nominal)
    assert np.allclose(error, known, atol=1e-12)
    assert residual < 1e-12


def test_replica_current_reads_nominal_and_extrapolates():
    vb = np.linspace(0.5, 0.7, 32)
    current = 1e-4 * np.exp((vb - 0.5) / 0.05)
    assert np.allclose(model_records.replica_current(vb, vb, current), current)
    beyond = model_records.replica_current(np.array([0.75]), vb, current)
    assert beyond[0] == pytest.approx(1e-4 * math.exp(0.25 / 0.05), rel=1e-6)


# ---- tone
def test_band_offset_of_a_known_slope():
    current = np.geomspace(0.4e-3, 2.4e-3, 9)
    freq = np.linspace(2.08e9, 2.20e9, 13)
    s21 = np.array([[13 - 2e-8 * (f - 2.14e9) for f in freq] for _ in current])
    band = model_records.Band(current, freq, s21)
    assert band.offset_db(2.17e9, 1e-3) == pytest.approx(-0.6, abs=1e-9)
    assert band.offset_db(2.14e9, 1e-3) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        band.offset_db(2.3e9, 1e-3)


def test_power_error_moves_the_trip_one_for_one():
    fit = ramp_fit()
    current = np.geomspace(0.4e-3, 2.4e-3, 9)
    freq = np.linspace(2.08e9, 2.20e9, 13)
    flat = model_records.Band(current, freq, np.full((9, 13), 13.0))
    assert model_records.tone_code(fit, flat)[0] == fit.code()
    assert model_records.tone_code(fit, flat, 1.0)[0] == fit.code(-1.0 * fit.det_mv_per_db)
    assert model_records.tone_code(fit, flat, 1.0)[0] < fit.code() < model_records.tone_code(fit, flat, -1.0)[0]


def test_implied_offset_brackets_the_trip():
    fit = ramp_fit()
    s21 = [fit.s21_db(c) for c in range(32)]
    code = fit.code()
    low, high = model_records.implied_offset_mv(fit, s21, code)
    assert low <= 0.0 < high
    assert model_records.implied_offset_mv(fit, s21, 0)[0] == -math.inf


# ---- records of other runs
def test_cal_samples_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasureError):
        model_records.cal_samples(tmp_path, "typical")
    run = tmp_path / "spec" / "cal" / "typical"
    run.mkdir(parents=True)
    (run / "post.log").write_text("code = 12\nsweep_best_code = 14\n")
    with pytest.raises(MeasureError):
        model_records.cal_samples(tmp_path, "typical")


def test_offset_sigma_needs_enough_samples(tmp_path):
    for k in (1, 2):
        run = tmp_path / "spec" / "offset" / f"typical_sample_{k}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"offset_mv = {0.1 * k}\n")
    with pytest.raises(MeasureError):
        model_records.offset_sigma(tmp_path, "typical")
    (tmp_path / "spec" / "offset" / "typical_sample_2" / "run.log").write_text("offset_mv failed\n")
    with pytest.raises(MeasureError):
        model_records.sample_figures(tmp_path / "spec" / "offset", "typical", "run.log", "offset_mv")


# ---- linearity
def test_iip3_law_recovers_known_terms():
    current = [0.5e-3, 1e-3, 1.5e-3, 2e-3]
    iip3 = [-4.0 + 2.5 * math.log(i / 1e-3) for i in current]
    p0, p1 = model_records.fit_iip3(current, iip3)
    assert (p0, p1) == (pytest.approx(-4.0), pytest.approx(2.5))
    assert model_records.iip3_law((p0, p1), 1e-3) == pytest.approx(-4.0)


def test_iip3_law_with_temperature_recovers_known_terms():
    current = [0.5e-3, 2e-3, 0.5e-3, 2e-3]
    temps = [27, 27, -40, -40]
    iip3 = [-4.0 - 0.5 * math.log(i / 1e-3) + 2.7 * (t - 27) / 100 for i, t in zip(current, temps)]
    coef = model_records.fit_iip3(current, iip3, temps)
    assert coef == (pytest.approx(-4.0), pytest.approx(-0.5), pytest.approx(2.7))
    assert model_records.iip3_law(coef, 1e-3, 125) == pytest.approx(-4.0 + 2.7 * 0.98)


def test_law_with_supply_separates_supply_from_temperature():
    # the four sign-off fit points tie supply to temperature (1.2 V 27 C, 1.32 V -40 C); the
    # runs at 27 C and 1.08 / 1.32 V untie them, so the fit recovers all four terms
    current = [0.2e-3, 0.35e-3, 0.15e-3, 0.3e-3, 0.2e-3, 0.35e-3, 0.2e-3, 0.35e-3]
    temps = [27, 27, -40, -40, 27, 27, 27, 27]
    vdds = [1.2, 1.2, 1.32, 1.32, 1.08, 1.08, 1.32, 1.32]
    p1db = [-14.0 - 5.8 * math.log(i / 1e-3) + 1.1 * (t - 27) / 100 + 0.55 * (v - 1.2) / 0.1
            for i, t, v in zip(current, temps, vdds)]
    coef = model_records.fit_iip3(current, p1db, temps, vdds)
    assert coef == (pytest.approx(-14.0), pytest.approx(-5.8), pytest.approx(1.1), pytest.approx(0.55))
    assert model_records.iip3_law(coef, 1e-3, -40, 1.08) == pytest.approx(-14.0 - 1.1 * 0.67 - 0.55 * 1.2)
    assert model_records.iip3_law(coef, 1e-3) == pytest.approx(-14.0)   # 27 C and 1.2 V by default
    # without the supply runs the fit has one point per (T, VDD) pair, and the temperature term
    # takes the supply's share: the old law's p2 is the sum along the tie
    old = model_records.fit_iip3(current[:4], p1db[:4], temps[:4])
    assert old[2] == pytest.approx(1.1 - 0.55 * 0.12 / 0.1 * 100 / 67)



def cubic_gain(levels, p1db_dbm, small_db=14.0):
    """Gain (dB) of y = x - k x^3 at one tone, with k set for 1 dB compression at p1db_dbm.

    The fundamental's gain is 1 - 3 k A^2 / 4, and A^2 is proportional to the input power.
    """
    drop = (1 - 10 ** (-1 / 20)) * 10 ** ((np.asarray(levels, float) - p1db_dbm) / 10)
    return small_db + 20 * np.log10(1 - drop)


def test_p1db_of_a_cubic_amplifier():
    levels = [-40.0] + list(np.arange(-20.0, -5.0, 1.0))
    found = model_records.p1db(levels, cubic_gain(levels, -12.3))
    assert found == pytest.approx(-12.3, abs=0.05)


def test_p1db_is_exact_on_a_straight_gain():
    levels = [-40, -16, -14, -12, -10]
    gains = [15.0, 15.0, 14.5, 13.5, 12.5]
    assert model_records.p1db(levels, gains) == pytest.approx(-13.0)
    assert model_records.p1db(levels, gains, reference_db=15.5) == pytest.approx(-14.0)


def test_p1db_takes_the_first_crossing_after_expansion():
    levels = [-40, -20, -16, -12, -8, -4]
    gains = [14.0, 14.4, 13.5, 12.5, 13.2, 11.0]
    assert model_records.p1db(list(reversed(levels)), list(reversed(gains))) == pytest.approx(-14.0)


def test_p1db_needs_a_bracket():
    levels = [-40, -20, -10]
    with pytest.raises(MeasureError):
        model_records.p1db(levels, [14.0, 13.9, 13.2])
    with pytest.raises(MeasureError):
        model_records.p1db(levels, [14.0, 13.9, 13.2], reference_db=16.0)


# ---- the offset term from 30 samples, and transistor samples against the draws
def offset_runs(folder, corner, values):
    for k, value in enumerate(values, 1):
        run = folder / "spec" / "offset" / f"{corner}_sample_{k}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"trip_mv = {value - 14.466}\noffset_mv = {value}\n")


def test_offset_sigma_of_30_known_samples(tmp_path):
    values = [0.1 * ((-1) ** k) * (k % 7) for k in range(1, 31)]
    offset_runs(tmp_path, "slow_hot", values)
    sigma, count = model_records.offset_sigma(tmp_path, "slow_hot", 30)
    assert count == 30
    assert sigma == pytest.approx(np.std(values, ddof=1), rel=1e-12)


def test_offset_sigma_fails_on_another_count_or_numbering(tmp_path):
    offset_runs(tmp_path / "short", "typical", [0.1 * k for k in range(29)])
    with pytest.raises(MeasureError):
        model_records.offset_sigma(tmp_path / "short", "typical", 30)
    offset_runs(tmp_path / "gap", "typical", [0.1 * k for k in range(30)])
    spec = tmp_path / "gap" / "spec" / "offset"
    (spec / "typical_sample_30").rename(spec / "typical_sample_31")
    with pytest.raises(MeasureError):
        model_records.offset_sigma(tmp_path / "gap", "typical", 30)


def test_worst_samples_in_either_order():
    s21 = np.zeros(32)
    found = {0: (10, 19, s21), 1: (12, 13, s21), 2: (9, 14, s21), 3: (20, 15, s21), 4: (7, 7, s21)}
    assert model_records.worst_samples(found) == (5, [2, 3])
    assert model_records.worst_samples(dict(reversed(list(found.items())))) == (5, [2, 3])
    with pytest.raises(MeasureError):
        model_records.worst_samples({0: (10, 12, s21)})


def test_largest_shift_in_either_order():
    shifts = {"typical": (0.139, 0.124, 0.063, 10), "slow_cold": (0.186, 0.169, 0.077, 10)}
    assert model_records.largest_shift(shifts) == (0.077, "slow_cold")
    assert model_records.largest_shift(dict(reversed(list(shifts.items())))) == (0.077, "slow_cold")
    assert model_records.largest_shift({}) == (0.0, None)


def test_error_counts_known_answer():
    rows = model_records.error_counts([1, 3, 3], np.array([0, 1, 1, 2, 2, 2, 5, 1]))
    assert rows == [(0, 0, 12.5), (1, 1, 37.5), (2, 0, 37.5), (3, 2, 0.0), (4, 0, 0.0), (5, 0, 12.5)]


def test_corner_folders_and_lists_refuse_garbled_items():
    found = model_records.corner_folders(["slow_hot=b", "typical=a"], "--check")
    assert list(found.items()) == [("typical", "a"), ("slow_hot", "b")]
    for items in (["slow_hot"], ["slowhot=b"], ["slow_hot="], ["typical=a", "typical=b"]):
        with pytest.raises(ValueError):
            model_records.corner_folders(items, "--check")
    assert model_records.corner_list("slow_hot,typical") == ["typical", "slow_hot"]
    for text in ("", "slow_hot,slow_hot", "slow-hot"):
        with pytest.raises(ValueError):
            model_records.corner_list(text)


def cal_runs(folder, corner, fit, codes):
    """A cal run's folders: the run without mismatch, then a sample for each (final, best) code pair."""
    s21 = " ".join(f"{fit.s21_db(c):.4f}" for c in range(model.CODES))
    for k, (code, best) in enumerate(codes):
        run = folder / "spec" / "cal" / (corner if k == 0 else f"{corner}_sample_{k}")
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"code = {code}\nsweep_best_code = {best}\n"
                                      f"S21 at 2.14 GHz by code 0..31 (dB): {s21}\n")


@pytest.fixture
def slow_hot_inputs(tmp_path, monkeypatch):
    """Fits, offset runs, DAC runs and cal samples for a one-corner record with a check-only corner."""
    fits = tmp_path / "fits"
    fits.mkdir()
    for corner in ("typical", "slow_hot"):
        fit = ramp_fit()
        fit.corner = corner
        fit.save(fits / f"fit_{corner}.json")
    monkeypatch.setattr(model, "RECORDED", fits)
    rng = np.random.default_rng(4)

    def dac_runs(corners, seeds, folder, workers=1):
        nominal = np.array(ramp_fit().dac_current)
        return {c: (nominal, 1e-7 * rng.normal(size=(len(seeds), 6)), np.full(len(seeds), 1e-9)) for c in corners}

    monkeypatch.setattr(model_records, "dac_mismatch", dac_runs)
    monkeypatch.setattr(model_records, "finished", lambda folders: "(test)")
    monkeypatch.setattr(model_records, "ngspice_version", lambda: "ngspice-test")
    offset_runs(tmp_path / "offset" / "slow_hot", "slow_hot", [0.2 * math.sin(k) for k in range(30)])
    fit = ramp_fit()
    code = fit.code()
    cal_runs(tmp_path / "cal-typical", "typical", fit, [(code, code), (code, code + 1), (code + 1, code)])
    cal_runs(tmp_path / "cal-slow_hot", "slow_hot", fit, [(code, code), (code, code + 1), (code - 3, code),
                                                          (code + 3, code)])
    return tmp_path


def mismatch_argv(inputs, *more):
    return ["mismatch", "--corners", "slow_hot", "--draws", "200", "--seeds", "3", "--build", str(inputs / "build"),
            "--offsets", str(inputs / "offset"), "--check", f"typical={inputs / 'cal-typical'}",
            "--record", str(inputs / "record.md"), *more]


def test_one_corner_record_sets_samples_against_the_draws(slow_hot_inputs):
    inputs = slow_hot_inputs
    assert model_records.main(mismatch_argv(inputs, "--check-only", f"slow_hot={inputs / 'cal-slow_hot'}",
                                            "--no-plot")) == 0
    text = (inputs / "record.md").read_text()
    assert not (inputs / "record.png").exists() and "histogram" not in text
    assert text.startswith("# Calibration under mismatch, model draws at slow_hot\n")
    assert "drawn 200 times at slow_hot (numpy seed 1)" in text
    assert "Generated by alfselfcal.model_records" in text
    assert "--samples 30 --out" in text
    assert "| slow_hot | " in text and "| fast_hot | " not in text
    assert "The samples at typical" not in text
    assert "Those at slow_hot were used in no term of the draws." in text
    assert "At slow_hot (3 samples, " in text and "At typical (" not in text
    # samples' errors 1, 3 and 3 (the run without mismatch is no sample)
    table = text[text.index("| code error (LSB) | transistor samples | model draws (%) |"):]
    rows = [line.split(" | ") for line in table.splitlines()[2:] if line.startswith("|")]
    assert [int(row[1]) for row in rows][:4] == [0, 1, 0, 2]
    shares = {int(row[0].strip("| ")): float(row[2].strip(" |")) for row in rows}
    line = next(l for l in text.splitlines() if l.startswith("Largest sample error"))
    assert line.startswith("Largest sample error 3 LSB (samples 2, 3); the draws reach 3 LSB or more in ")
    assert float(line.split("or more in ")[1].split(" %")[0]) == pytest.approx(
        sum(share for k, share in shares.items() if k >= 3), abs=0.02)
    assert "Within 6 LSB: 3 of 3 samples" in line


def test_one_corner_record_refuses_missing_or_garbled_inputs(slow_hot_inputs):
    inputs = slow_hot_inputs
    with pytest.raises(ValueError):      # a check-only corner that is not drawn
        model_records.main(mismatch_argv(inputs, "--check-only", f"typical={inputs / 'cal-typical'}"))
    with pytest.raises(ValueError):      # garbled
        model_records.main(mismatch_argv(inputs, "--check-only", str(inputs / "cal-slow_hot")))
    with pytest.raises(MeasureError):    # missing samples
        model_records.main(mismatch_argv(inputs, "--check-only", f"slow_hot={inputs / 'nowhere'}"))
    with pytest.raises(MeasureError):    # offset runs of 30 samples where 10 are asked for
        model_records.main(mismatch_argv(inputs, "--offset-samples", "10"))
    nominal_only = inputs / "cal-nominal"
    cal_runs(nominal_only, "slow_hot", ramp_fit(), [(11, 11)])
    with pytest.raises(MeasureError):    # no seeded sample
        model_records.main(mismatch_argv(inputs, "--check-only", f"slow_hot={nominal_only}"))
    (inputs / "cal-slow_hot" / "spec" / "cal" / "slow_hot_sample_2" / "post.log").write_text("code = 9\n")
    with pytest.raises(MeasureError):    # a garbled sample
        model_records.main(mismatch_argv(inputs, "--check-only", f"slow_hot={inputs / 'cal-slow_hot'}"))
    assert not (inputs / "record.md").exists()

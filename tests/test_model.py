# ---------------------------------------------------------------------------------------
# test_model.py  the model's composition on laws with known answers
# ---------------------------------------------------------------------------------------
import json
import math

import pytest

from alfselfcal import model, modelbench

A_RF = 0.03557


def log_fit(slope=2.0, trip_db=11.87, per_db=4.0):
    """A DAC of 10 uA a code from 100 uA, and a core whose S21 is 10 dB + slope ln(I/100 uA)."""
    currents = [100e-6 + 10e-6 * c for c in range(32)]
    points = [90e-6 + 45e-6 * k for k in range(9)]
    gain = [10.0 + slope * math.log(i / 100e-6) for i in points]
    trip_mv = A_RF / 2 * 10 ** (trip_db / 20) * 1e3
    return model.Fit(corner="typical", dac_current=currents, core_current=points,
                     core_s21_db=gain, core_nf_db=[2.0] * 9, trip_ain_mv=trip_mv, a_rf=A_RF,
                     det_mv_per_db=per_db)


def s21(code, slope=2.0):
    return 10.0 + slope * math.log(1 + code / 10)


def test_floor_code_of_a_known_law():
    fit = log_fit()
    # code 15 reads 11.833 dB, not above 11.87; code 16 reads 11.911 dB, above it
    assert fit.trip_db == pytest.approx(11.87, abs=1e-9)
    assert fit.s21_db(15) == pytest.approx(s21(15), abs=1e-6)
    assert fit.code() == 15
    assert fit.s21_cal_db() == pytest.approx(s21(15), abs=1e-6)


def test_offset_moves_the_trip_both_ways():
    fit = log_fit()
    # +0.4 mV at 4 mV/dB lifts the trip to 11.97 dB (code 16); -0.4 mV drops it to 11.77 (14)
    assert fit.code(offset_mv=0.4) == 16
    assert fit.code(offset_mv=-0.4) == 14


def test_ends_of_the_range():
    assert log_fit(trip_db=9.0).code() == 0
    assert log_fit(trip_db=20.0).code() == 31


def test_detector_step_scales_with_the_gain_step():
    assert log_fit().detector_step_mv(15) == pytest.approx(4 * (s21(16) - s21(15)), abs=1e-6)
    assert log_fit(slope=1.0).detector_step_mv(15) == pytest.approx(2 * (s21(16) - s21(15)), abs=1e-6)


def test_short_transfer_fails():
    fit = log_fit()
    with pytest.raises(ValueError):
        model.Fit(corner="typical", dac_current=fit.dac_current[:31], core_current=fit.core_current,
                  core_s21_db=fit.core_s21_db, core_nf_db=fit.core_nf_db, trip_ain_mv=80.0,
                  a_rf=A_RF, det_mv_per_db=4.0)


def test_saved_fit_reads_back(tmp_path):
    fit = log_fit()
    fit.save(tmp_path / "fit.json")
    again = model.load(tmp_path / "fit.json")
    assert again.code() == fit.code() and again.trip_db == pytest.approx(fit.trip_db)


def test_garbled_or_missing_fit_fails(tmp_path):
    (tmp_path / "fit.json").write_text("{not json")
    with pytest.raises(json.JSONDecodeError):
        model.load(tmp_path / "fit.json")
    with pytest.raises(FileNotFoundError):
        model.load(tmp_path / "none.json")


def test_printed_figure_must_be_there_and_finite():
    log = "trip_ain_mv = 8.0024e+01\nother = 1\n"
    assert modelbench.printed(log, "trip_ain_mv") == pytest.approx(80.024)
    with pytest.raises(modelbench.MeasureError):
        modelbench.printed(log, "lsb_det_mv")
    with pytest.raises(modelbench.MeasureError):
        modelbench.printed("lsb_det_mv = nan\n", "lsb_det_mv")


def test_expand_leaves_out_listed_cells(tmp_path):
    (tmp_path / "cell.sp").write_text(".param keep=1\n.subckt core a b\nR1 a b 1\n.ends core\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include cell.sp\nX1 a b core\n")
    modelbench.ROOT = tmp_path
    try:
        lines = modelbench.expand(deck, {"core"})
    finally:
        modelbench.ROOT = model.ROOT
    assert ".param keep=1" in lines and not any(line.startswith(".subckt") for line in lines)


def test_model_figures_without_the_step(capsys):
    # the model's block runs alone leave k_det out: the code needs no offset, the step fails
    fit = log_fit()
    fit.det_mv_per_db = None
    assert fit.code() == 15
    with pytest.raises(TypeError):
        fit.detector_step_mv(15)
    gains = modelbench.model_figures(fit)
    printed = capsys.readouterr().out
    best = min(range(32), key=lambda c: abs(gains[c] - 13.0))
    assert f"code = 15\n" in printed and f"best_code = {best}\n" in printed
    assert f"code_error_lsb = {abs(15 - best)}\n" in printed
    assert modelbench.printed(printed, "trip_db") == pytest.approx(11.87, abs=1e-4)


def test_model_bench_refuses_unknown_arguments(monkeypatch):
    for name, value in [("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", "/tmp"),
                        ("SIGNOFF_CORNER", "typical"), ("SIGNOFF_VDD", "1.2")]:
        monkeypatch.setenv(name, value)
    with pytest.raises(modelbench.MeasureError):
        modelbench.main(["modelbench", "--block"])

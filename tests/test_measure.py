"""Known-answer cases for the benches' own measurements (alfselfcal.measure)."""

import math

import numpy as np
import pytest

from alfselfcal import measure
from alfselfcal.measure import MeasureError

CASES = "tests/cases/"


def two_tone(a_fund, a_low, a_high, f1=2.13e9, f2=2.15e9, span=100e-9, step=2e-12, a_fund2=None):
    t = np.arange(0, span + step / 2, step)
    low, high = 2 * f1 - f2, 2 * f2 - f1
    v = (a_fund * np.cos(2 * np.pi * f1 * t) + (a_fund2 or a_fund) * np.sin(2 * np.pi * f2 * t)
         + a_low * np.cos(2 * np.pi * low * t + 0.3) + a_high * np.cos(2 * np.pi * high * t - 1.1))
    return t, v


def test_iip3_known_answer():
    # Output tones of 0.1 V peak (-10 dBm in 50 ohm), IM3 of 1 mV (-50 dBm): 40 dB down, so
    # IIP3 = Pin + 20 dB. At -30 dBm a tone that is -10 dBm.
    t, v = two_tone(0.1, 1e-3, 1e-3)
    worst, low, high = measure.iip3_two_tone(t, v, 2.13e9, 2.15e9, -30.0, 0.0, 100e-9)
    assert worst == pytest.approx(-10.0, abs=0.05)
    assert low == pytest.approx(-10.0, abs=0.05) and high == pytest.approx(-10.0, abs=0.05)


def test_iip3_catches_a_factor_of_two():
    # IM3 twice as large: 6 dB more, so IIP3 3 dB lower; a fundamental twice as large: 3 dB higher.
    t, v = two_tone(0.1, 2e-3, 2e-3)
    assert measure.iip3_two_tone(t, v, 2.13e9, 2.15e9, -30.0, 0.0, 100e-9)[0] == pytest.approx(-13.01, abs=0.05)
    t, v = two_tone(0.2, 1e-3, 1e-3)
    assert measure.iip3_two_tone(t, v, 2.13e9, 2.15e9, -30.0, 0.0, 100e-9)[0] == pytest.approx(-6.99, abs=0.05)


def test_iip3_worst_side_in_both_orders():
    t, v = two_tone(0.1, 1e-3, 4e-3)   # the upper IM3 is 12 dB higher: that side is 6 dB worse
    worst, low, high = measure.iip3_two_tone(t, v, 2.13e9, 2.15e9, -30.0, 0.0, 100e-9)
    assert (low, high) == (pytest.approx(-10.0, abs=0.05), pytest.approx(-16.02, abs=0.05)) and worst == high
    t, v = two_tone(0.1, 4e-3, 1e-3)
    worst, low, high = measure.iip3_two_tone(t, v, 2.13e9, 2.15e9, -30.0, 0.0, 100e-9)
    assert (low, high) == (pytest.approx(-16.02, abs=0.05), pytest.approx(-10.0, abs=0.05)) and worst == low


def test_im3_far_below_its_tones_from_uneven_steps():
    # a simulator's uneven 5-15 ps steps: an IM3 80 dB below its tones is read within 0.1 dB
    rng = np.random.default_rng(1)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(5e-12, 15e-12, 20000))])
    t = np.append(t[t < 100e-9], 100e-9)
    low = 2 * 2.13e9 - 2.15e9
    v = 0.1 * np.sin(2 * np.pi * 2.13e9 * t) + 0.1 * np.sin(2 * np.pi * 2.15e9 * t) + 1e-5 * np.sin(2 * np.pi * low * t)
    amplitude = measure.tone_amplitudes(t, v, 0.0, 100e-9, [low])[0]
    assert 20 * np.log10(amplitude / 1e-5) == pytest.approx(0.0, abs=0.1)


def test_iip3_fails_on_garbled_input():
    t, v = two_tone(0.1, 1e-3, 1e-3)
    with pytest.raises(MeasureError):        # a window that isn't a whole number of periods
        measure.iip3_two_tone(t, v, 2.13e9, 2.15e9, -30.0, 0.0, 99.7e-9)
    with pytest.raises(MeasureError):        # no IM3 at all: no finite IIP3
        measure.iip3_two_tone(t, two_tone(0.1, 0, 0)[1] * 0, 2.13e9, 2.15e9, -30.0, 0.0, 100e-9)
    with pytest.raises(MeasureError):        # a window past the run's end
        measure.iip3_two_tone(t, v, 2.13e9, 2.15e9, -30.0, 50e-9, 150e-9)


def test_code_read_back():
    assert measure.code_from_levels([1.2, 0, 0, 0, 1.19], 1.2) == 17
    assert measure.code_from_levels([0, 0, 0, 0, 1.2], 1.2) == 1       # MSB first: not 16
    assert measure.code_from_levels([1.08, 1.08, 1.08, 1.08, 1.08], 1.08) == 31
    assert measure.code_from_levels([0.01, 0, 0, 0, 0], 1.32) == 0


def test_code_read_back_fails_on_undecided_or_garbled_levels():
    for levels in ([1.2, 0.6, 0, 0, 0], [1.2, 0, 0, 0], [math.nan, 0, 0, 0, 0]):
        with pytest.raises(MeasureError):
            measure.code_from_levels(levels, 1.2)


def test_read_wrdata_blocks_and_complex():
    blocks = measure.read_wrdata(CASES + "wrdata_two_blocks.txt")
    assert len(blocks) == 2
    assert measure.complex_column(blocks[0], "S_2_1")[0] == 3 - 4j
    assert abs(measure.complex_column(blocks[1], "s_2_1")[0]) == 1


def test_read_wrdata_fails_on_garbled_and_missing_files():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES + "wrdata_garbled.txt")
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES + "no_such_file.txt")


def test_first_rise_and_average():
    t = np.linspace(0, 100e-9, 1001)
    done = np.where(t > 40e-9, 1.2, 0.0)
    assert measure.first_rise(t, done, 0.6, after=10e-9) == pytest.approx(40.05e-9, abs=0.1e-9)
    with pytest.raises(MeasureError):
        measure.first_rise(t, done, 0.6, after=50e-9)
    assert measure.average(t, 2 * t / 100e-9, 0, 100e-9) == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.average(t, t, 50e-9, 150e-9)


def decisions(margins, bits, vdd=1.2, late=0.0, ripple=0.0, phase=0.0, step=0.1e-9):
    """A strobe falling at 25, 75, 125 ns ...; the margin before each edge, the bit after it.

    late: the bit shows its value only this long after the edge (the wrong value before);
    ripple: amplitude of a 2.14 GHz ripple on the margin."""
    t = np.arange(0, 50e-9 * len(margins) + 1e-12, step)
    strobe = np.where((t % 50e-9) < 25e-9, vdd, 0.0)
    margin = ripple * np.sin(2 * np.pi * 2.14e9 * t + phase)
    bit = np.zeros_like(t)
    for k, (m, b) in enumerate(zip(margins, bits)):
        window = (t >= k * 50e-9) & (t < (k + 1) * 50e-9)
        margin[window] += m
        held = (t >= k * 50e-9 + 25e-9) & (t < (k + 1) * 50e-9 + 25e-9)
        bit[held] = b * vdd
        bit[held & (t < k * 50e-9 + 25e-9 + late)] = (1 - b) * vdd
    return t, strobe, margin, bit


def test_decision_errors_known_answer():
    t, strobe, margin, bit = decisions([5e-3, -5e-3, 0.3e-3, -0.8e-3], [1, 0, 0, 1])
    errors, count, smallest = measure.decision_errors(t, strobe, margin, bit, 1.2, after=0)
    assert (errors, count) == (1, 4)     # the last: -0.8 mV decided 1; the third is within 0.5 mV
    assert smallest == pytest.approx(0.3e-3)
    t, strobe, margin, bit = decisions([5e-3, -5e-3], [0, 1])   # both wrong, the other way round
    assert measure.decision_errors(t, strobe, margin, bit, 1.2, after=0)[0] == 2


def test_decision_errors_read_the_bit_late_enough():
    # a latch that takes 10 ns to resolve: read 15 ns after the strobe, its decisions are right
    t, strobe, margin, bit = decisions([5e-3, -5e-3, 2e-3], [1, 0, 1], late=10e-9)
    assert measure.decision_errors(t, strobe, margin, bit, 1.2, after=0)[0] == 0
    # one that takes 20 ns is read before it resolves: every decision counts as wrong
    t, strobe, margin, bit = decisions([5e-3, -5e-3], [1, 0], late=20e-9)
    assert measure.decision_errors(t, strobe, margin, bit, 1.2, after=0)[0] == 2


def test_decision_errors_average_whole_ripple_periods():
    # 0.7 mV decided 0 under a 10 mV ripple: an error at every phase of the ripple
    for phase in np.linspace(0, 2 * np.pi, 7):
        t, strobe, margin, bit = decisions([0.7e-3, -2e-3], [0, 0], ripple=10e-3, phase=phase, step=0.01e-9)
        errors, count, smallest = measure.decision_errors(t, strobe, margin, bit, 1.2, after=0)
        assert errors == 1
        assert smallest == pytest.approx(0.7e-3, abs=0.05e-3)


def test_decision_errors_fail_without_a_strobe_or_with_an_undecided_bit():
    t, strobe, margin, bit = decisions([5e-3, -5e-3], [1, 0])
    with pytest.raises(MeasureError):
        measure.decision_errors(t, strobe * 0, margin, bit, 1.2, after=0)
    with pytest.raises(MeasureError):
        measure.decision_errors(t, strobe, margin, bit * 0 + 0.6, 1.2, after=0)


def test_decisions_list_each_margin_and_bit():
    t, strobe, margin, bit = decisions([5e-3, -0.3e-3, 2e-3], [1, 1, 0])
    taken = measure.decisions(t, strobe, margin, bit, 1.2, after=0)
    assert [edge for edge, _, _ in taken] == pytest.approx([25e-9, 75e-9, 125e-9], abs=0.2e-9)
    assert [value for _, value, _ in taken] == pytest.approx([5e-3, -0.3e-3, 2e-3])
    assert [b for _, _, b in taken] == [1, 1, 0]
    # only the decisions after a time count
    assert len(measure.decisions(t, strobe, margin, bit, 1.2, after=50e-9)) == 2


# ---- the post scripts' reading of a calibration transient (alfselfcal.post)

def calibration_run(folder, end, done_at=150e-9, vdd=1.2):
    """A cal_tran.txt with done rising at done_at, the code 12 on its lines, ending at end."""
    t = np.arange(0, end + 1e-12, 0.1e-9)
    lines = {"v(done)": np.where(t >= done_at, vdd, 0.0), "i(vsup)": np.full_like(t, -5e-3)}
    for name, level in zip(["b4", "b3", "b2", "b1", "b0"], [0, 1, 1, 0, 0]):
        lines[f"v(xtop.{name})"] = np.full_like(t, level * vdd)
    names = ["time", *lines]
    rows = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in [t[k], *(v[k] for v in lines.values())])
                                for k in range(len(t))]
    (folder / "cal_tran.txt").write_text("\n".join(rows) + "\n")


def test_calibration_reads_the_release_from_the_fixture_or_the_run(tmp_path, monkeypatch):
    from alfselfcal import kit, post
    monkeypatch.delenv("SIGNOFF_T_REL", raising=False)
    monkeypatch.delenv("SIGNOFF_T_UP", raising=False)
    assert kit.fixture_param("t_up") == 0
    assert post.release() == kit.fixture_param("t_rel")
    monkeypatch.setenv("SIGNOFF_T_REL", "50e-9")
    calibration_run(tmp_path, 160e-9)
    code, done, _, released = post.calibration(tmp_path, 1.2)
    assert (code, released) == (12, 50e-9) and done == pytest.approx(100e-9, abs=0.1e-9)


def test_release_after_a_supply_ramp_counts_the_ramp_and_the_hold(monkeypatch):
    from alfselfcal import post
    monkeypatch.setenv("SIGNOFF_T_UP", "2e-08")
    monkeypatch.setenv("SIGNOFF_T_REL", "510n")
    assert post.release() == pytest.approx(530e-9, rel=1e-12)
    monkeypatch.setenv("SIGNOFF_T_REL", "30e-9")
    assert post.release() == pytest.approx(50e-9, rel=1e-12)
    monkeypatch.setenv("SIGNOFF_T_UP", "20 ns")
    with pytest.raises(MeasureError):
        post.release()


def test_calibration_fails_when_the_run_ends_too_soon_after_done(tmp_path, monkeypatch):
    from alfselfcal import post
    monkeypatch.setenv("SIGNOFF_T_REL", "50e-9")
    calibration_run(tmp_path, 151e-9)           # 1 ns after done: the code lines may still move
    with pytest.raises(MeasureError):
        post.calibration(tmp_path, 1.2)
    calibration_run(tmp_path, 140e-9)           # done never came
    with pytest.raises(MeasureError):
        post.calibration(tmp_path, 1.2)


def test_fixture_param_reads_spice_suffixes_and_fails_on_a_missing_name():
    from alfselfcal import kit
    assert kit.fixture_param("vthr_off") < 0
    assert 1e-9 < kit.fixture_param("t_rel") < 1e-6
    with pytest.raises(ValueError):
        kit.fixture_param("no_such_param")

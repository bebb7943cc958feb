"""Known answers for alfselfcal.rf: Rollett K and |Delta|, NF, tank Q, and loud failures."""

from pathlib import Path

import numpy as np
import pytest

from alfselfcal import rf

CASES = Path(__file__).parent / "cases"


def two_port(s11, s21, s12, s22):
    return np.array([[[s11, s12], [s21, s22]]], complex)


def test_rollett_unconditionally_stable():
    # S11 = 0.5, S21 = 3, S12 = 0.01, S22 = 0.4 (real):
    # Delta = 0.5*0.4 - 0.01*3 = 0.17
    # K = (1 - 0.25 - 0.16 + 0.17^2) / (2*0.01*3) = 0.6189/0.06 = 10.315
    k, delta = rf.rollett([2.14e9], two_port(0.5, 3, 0.01, 0.4))
    assert k[0] == pytest.approx(10.315, abs=1e-9)
    assert delta[0] == pytest.approx(0.17, abs=1e-12)


def test_rollett_potentially_unstable():
    # S11 = 0.9, S21 = 4, S12 = 0.1, S22 = 0.8:
    # Delta = 0.72 - 0.4 = 0.32
    # K = (1 - 0.81 - 0.64 + 0.32^2) / (2*0.1*4) = -0.3476/0.8 = -0.4345
    k, delta = rf.rollett([2.14e9], two_port(0.9, 4, 0.1, 0.8))
    assert k[0] == pytest.approx(-0.4345, abs=1e-9)
    assert delta[0] == pytest.approx(0.32, abs=1e-12)


def test_rollett_complex_phases():
    # S11 = 0.6j, S21 = 2, S12 = 0.05j, S22 = -0.5:
    # Delta = 0.6j*(-0.5) - 0.05j*2 = -0.4j, |Delta| = 0.4
    # K = (1 - 0.36 - 0.25 + 0.16) / (2*0.05*2) = 0.55/0.2 = 2.75
    k, delta = rf.rollett([2.14e9], two_port(0.6j, 2, 0.05j, -0.5))
    assert k[0] == pytest.approx(2.75, abs=1e-9)
    assert delta[0] == pytest.approx(0.4, abs=1e-12)


def test_rollett_rejects_bad_input():
    with pytest.raises(ValueError):
        rf.rollett([2.14e9], two_port(np.nan, 3, 0.01, 0.4))
    with pytest.raises(ValueError):
        rf.rollett([2.14e9, 2.15e9], two_port(0.5, 3, 0.01, 0.4))  # one S for two frequencies
    with pytest.raises(ValueError):
        rf.rollett([], np.zeros((0, 2, 2)))


def test_nf_known_answer():
    # the amplifier's own input noise equal to a 50 ohm source's at 290 K doubles the noise: 3.0103 dB
    four_k_t0_rs = 4 * 1.380649e-23 * 290 * 50
    assert rf.nf_db(np.sqrt(four_k_t0_rs)) == pytest.approx(3.0103, abs=1e-3)
    # three times the source's noise power: 10 log10(4) = 6.0206 dB
    assert rf.nf_db(np.sqrt(3 * four_k_t0_rs)) == pytest.approx(6.0206, abs=1e-3)
    assert rf.nf_db(0.0) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ValueError):
        rf.nf_db(np.nan)


def test_read_inoise_from_logs():
    assert rf.read_inoise((CASES / "noise_good.log").read_text()) == pytest.approx(7.5371237051e-10)
    for name in ("noise_nan.log", "noise_missing.log"):
        with pytest.raises(ValueError):
            rf.read_inoise((CASES / name).read_text())


def test_read_sparams_known_file():
    freq, s = rf.read_sparams(CASES / "sp_band_c10.txt")
    assert freq.tolist() == [2.11e9, 2.14e9, 2.17e9]
    assert s[1, 1, 0] == pytest.approx(-2.3662076953 + 2.2441418114j)  # S21 at 2.14 GHz
    assert s[1, 0, 1] == pytest.approx(8.4284524673e-04 + 2.7518593857e-03j)  # S12, not S21
    assert rf.db20(s[1, 1, 0]) == pytest.approx(20 * np.log10(abs(-2.3662076953 + 2.2441418114j)))


@pytest.mark.parametrize("name", ["sp_garbled.txt", "sp_nan.txt", "no_such_file.txt"])
def test_read_sparams_fails_loudly(name):
    with pytest.raises(ValueError):
        rf.read_sparams(CASES / name)


def test_tank_q_known_answer():
    # parallel RLC: |Z| = R / sqrt(1 + Q^2 (f/f0 - f0/f)^2); its half-power points give f0/BW = Q exactly
    f0 = 2.14e9
    freq = np.linspace(0.5e9, 6e9, 20001)
    for q in (1.5, 4.0):
        zmag = 100 / np.sqrt(1 + q ** 2 * (freq / f0 - f0 / freq) ** 2)
        assert rf.tank_q(freq, zmag) == pytest.approx(q, rel=2e-3)
    with pytest.raises(ValueError):  # resonance outside the sweep
        rf.tank_q(freq[:100], 100 / np.sqrt(1 + 16 * (freq[:100] / f0 - f0 / freq[:100]) ** 2))

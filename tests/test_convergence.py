# ---------------------------------------------------------------------------------------
# test_convergence.py  the setting study's deck edits and the threshold's law
# ---------------------------------------------------------------------------------------
import pytest

from alfselfcal import centring, convergence
from alfselfcal.measure import MeasureError

DECK = """* run at tt
.lib models mos_tt
.option seed=3 method=trap reltol=1e-5 chgtol=1e-10
.include cells.spice
.control
let t_stop = t_rel + 355n
tran 10p $&t_stop 0 10p
op
.endc
"""


def test_variant_replaces_option_and_largest_step_only():
    text = convergence.variant(DECK, ("gear", "1e-5", None, "2p"))
    assert ".option seed=3 method=gear reltol=1e-5\n" in text
    assert "tran 2p $&t_stop 0 2p\n" in text
    assert "chgtol" not in text
    assert text.replace(".option seed=3 method=gear reltol=1e-5", "").replace("tran 2p $&t_stop 0 2p", "") == \
        DECK.replace(".option seed=3 method=trap reltol=1e-5 chgtol=1e-10", "").replace("tran 10p $&t_stop 0 10p", "")


def test_variant_keeps_a_given_chgtol():
    text = convergence.variant(DECK, ("trap", "1e-5", "1e-10", "10p"))
    assert ".option seed=3 method=trap reltol=1e-5 chgtol=1e-10\n" in text


@pytest.mark.parametrize("deck", [DECK.replace("tran 10p $&t_stop 0 10p", "tran 10p 400n"),
                                  DECK.replace(".option seed=3 method=trap reltol=1e-5 chgtol=1e-10\n", "")])
def test_variant_of_a_garbled_deck_fails(deck):
    with pytest.raises(MeasureError):
        convergence.variant(deck, ("gear", "1e-5", None, "2p"))


def test_sign_off_setting_is_the_configuration_s():
    method, reltol, chgtol, step = convergence.sign_off_setting()
    assert (method, reltol, chgtol, step) == ("trap", "1e-5", "1e-10", "10p")


def found(*decisions):
    return {"decisions": [(code, margin, margin > 0) for code, margin in decisions]}


def test_trip_code_interpolates_between_the_closest_codes():
    sweep = [12.0 + 0.1 * code for code in range(32)]       # 13 dB at code 10
    f_trip, f_13 = centring.trip_code(found((16, 2.0), (8, -1.0), (12, 0.5), (10, -0.3), (11, 0.1)), sweep)
    assert f_trip == pytest.approx(10 + 0.3 / 0.4)          # between 10 (-0.3) and 11 (+0.1)
    assert f_13 == pytest.approx(10.0)


def test_trip_code_on_one_side_fails():
    with pytest.raises(MeasureError):
        centring.trip_code(found((16, 1.0), (8, 0.5), (4, 0.2)), [12.0 + 0.1 * c for c in range(32)])


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_best_shift_balances_the_worst_tails(order):
    # a: 2 codes high at 1 mV a code, b: 2 codes low at 0.5 mV a code, 0.1 mV of sigma each:
    # 2 + d + 0.3 = 2 - 2d + 0.6 at d = 0.1 mV, where both tails are 2.4 codes
    offsets, steps, sigmas = {"a": 2.0, "b": -2.0}, {"a": 1.0, "b": 0.5}, {"a": 0.1, "b": 0.1}
    shift, tail = centring.best_shift({k: offsets[k] for k in order}, {k: steps[k] for k in order},
                                      {k: sigmas[k] for k in order})
    assert shift == pytest.approx(0.1, abs=0.005)
    assert tail == pytest.approx(2.4, abs=0.01)

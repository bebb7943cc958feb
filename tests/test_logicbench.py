# ---------------------------------------------------------------------------------------
# test_logicbench.py  the logic bench driver's own parsing
# ---------------------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from alfselfcal import logicbench
from alfselfcal.logicbench import BenchError

RAMP = [11.0 + 0.15 * code for code in range(32)]
TRIP = 13.07

# ---- outputs of the two testbenches
GOOD = """table typical expected 13 landed 13
table slow_cold expected 13 landed 13
table slow_hot expected 13 landed 13
table fast_cold expected 13 landed 13
table fast_hot expected 13 landed 13
table trip_below expected 0 landed 0
table trip_above expected 31 landed 31
tables = 7
checks = 10757
failures = 0
tests/logic/tb_logic_bench.sv:248: $finish called at 193535000 (1ps)
"""

FAILING = GOOD.replace("failures = 0", "FAIL: typical, release 2 ns after a rising edge: final code "
                       "is the floor code (expected 13, code 01100)\nfailures = 1")

RESET_GOOD = "reset_checks = 180\nreset_unknowns = 0\n"


def model():
    fit = SimpleNamespace(s21_db=lambda code: RAMP[code], trip_db=TRIP)
    return SimpleNamespace(load_fit=lambda corner: fit)


def tables():
    return logicbench.gain_tables(model())


# ---- floor code and tables
def test_floor_code():
    assert logicbench.floor_code(RAMP, TRIP) == 13
    assert logicbench.floor_code(RAMP, 0.0) == 0
    assert logicbench.floor_code(RAMP, 99.0) == 31


def test_edge_tables():
    names = [(name, logicbench.floor_code(s21, trip)) for name, trip, s21 in tables()]
    assert names[-2:] == [("trip_below", 0), ("trip_above", 31)]
    assert len(names) == 7


def test_table_files(tmp_path):
    logicbench.write_tables(tmp_path, tables())
    lines = (tmp_path / "table0.txt").read_text().split()
    assert lines[0] == "typical" and float(lines[1]) == TRIP and len(lines) == 34


def test_nan_fit_is_refused():
    fit = SimpleNamespace(s21_db=lambda code: float("nan"), trip_db=TRIP)
    with pytest.raises(BenchError):
        logicbench.gain_tables(SimpleNamespace(load_fit=lambda corner: fit))


# ---- the logic bench's output
def test_good_output():
    assert logicbench.parse_bench(GOOD, tables()) == 0
    assert logicbench.parse_bench(FAILING, tables()) == 1


def test_garbled_output_fails():
    with pytest.raises(BenchError):
        logicbench.parse_bench(GOOD.replace("failures = 0", "failures = 0x"), tables())
    with pytest.raises(BenchError):
        logicbench.parse_bench(GOOD.replace("failures = 0", "failures = 0\nfailures = 0"), tables())
    with pytest.raises(BenchError):
        logicbench.parse_bench(GOOD.replace("expected 31 landed", "expected 30 landed"), tables())
    with pytest.raises(BenchError):
        logicbench.parse_bench("ERROR: can't open table0.txt\n" + GOOD, tables())


def test_missing_output_fails():
    with pytest.raises(BenchError):
        logicbench.parse_bench("", tables())
    with pytest.raises(BenchError):
        logicbench.parse_bench(GOOD.replace("failures = 0\n", ""), tables())
    with pytest.raises(BenchError):
        logicbench.parse_bench(GOOD.replace("tables = 7", "tables = 6"), tables())
    with pytest.raises(BenchError):
        logicbench.parse_bench(GOOD.replace("table fast_hot expected 13 landed 13\n", ""), tables())


# ---- the reset test's output
def test_reset_output():
    assert logicbench.parse_reset(RESET_GOOD) == 0
    assert logicbench.parse_reset(RESET_GOOD.replace("unknowns = 0", "unknowns = 3")) == 3
    for broken in ["", "reset_checks = 180\n", RESET_GOOD.replace("= 0", "= x"),
                   RESET_GOOD.replace("reset_checks = 180", "reset_checks = 0")]:
        with pytest.raises(BenchError):
            logicbench.parse_reset(broken)


# ---- the DAC's transfer
def test_falling_steps():
    rising = [100e-6 + 10e-6 * code for code in range(32)]
    assert logicbench.falling_steps(rising) == []
    dip = rising[:16] + [rising[15] - 1e-6] + rising[17:]
    assert logicbench.falling_steps(dip) == [16]
    flat = rising[:8] + [rising[7]] + rising[9:]
    assert logicbench.falling_steps(flat) == [8]

# ---------------------------------------------------------------------------------------
# test_netres.py  pin-to-device resistance of an rc extraction
# ---------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import netres  # noqa: E402

# g: pin -> 1 ohm -> n1, then 2 ohm to each of two fingers' gates (1 ohm to both tied)
# a: pin -> 3 ohm -> the cap's top plate; g2 is inner, 4 ohm to the other plate
RC = """* extracted
.subckt core a g vss
X0 d g__t0 s vss sg13_lv_nmos w=2u l=0.13u
X1 d g__t1 s vss sg13_lv_nmos w=2u l=0.13u
X2 a__t0 g2__t0 cap_cmim w=10u l=10u
X3 g2 vss cap_cmim w=10u l=10u
Rw0 g g__n1 1
Rw1 g__n1 g__t0 2
Rw2 g__n1 g__t1 2
Rw3 a a__t0 3
Rw4 g2 g2__t0 4
Rfloat0 net_1 0 1e15
.ends core
"""


def rows(text, inner=()):
    return {(port, kind): (count, ohm) for port, kind, count, ohm in netres.table(text, inner)}


def test_fingers_tied_together():
    found = rows(RC)
    count, ohm = found[("g", "sg13_lv_nmos.g")]
    assert count == 2 and ohm == pytest.approx(2.0)
    assert found[("a", "cap_cmim.top")][1] == pytest.approx(3.0)


def test_inner_net_only_when_named():
    assert ("g2", "cap_cmim.bottom") not in rows(RC)
    assert rows(RC, ["g2"])[("g2", "cap_cmim.bottom")][1] == pytest.approx(4.0)


def test_c_only_netlist_fails():
    with pytest.raises(netres.NetlistError, match="not an rc extraction"):
        netres.table(".subckt core a\nCw0 a vss 1f\nRfloat0 net_1 0 1e15\n.ends core\n")


def test_unparsed_resistor_fails():
    with pytest.raises(netres.NetlistError, match="unparsed"):
        netres.table(RC.replace("Rw3 a a__t0 3", "Rw3 a a__t0 three"))


def test_missing_inner_net_fails():
    with pytest.raises(netres.NetlistError, match="no resistor reaches"):
        netres.table(RC, ["nothere"])

# -----------------------------------------------------------------------------
# test_rules.py: known answers for layout/rules.py
# -----------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "layout"), str(ROOT / "tests" / "cases")]

import current                                   # noqa: E402
import make_rule_cases                           # noqa: E402
import rules                                     # noqa: E402
from rules import RuleError                      # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return make_rule_cases.write_cases(tmp_path_factory.mktemp("rule_cases"))


def lub(cases, name):
    return rules.lub_worst_um(cases[name], name)


def spaces(cases, name):
    return rules.wide_space_violations(cases[name], name)


def command(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


# =============================================================================
# LU.b
# =============================================================================

def test_lub_tie_just_inside_and_just_outside(cases):
    assert lub(cases, "lub_199") == pytest.approx(19.9, abs=0.002)
    assert lub(cases, "lub_201") == pytest.approx(20.1, abs=0.002)
    assert lub(cases, "lub_199") <= rules.LUB_LIMIT_UM < lub(cases, "lub_201")


def test_lub_takes_the_far_end_not_the_nearest_vertex(cases):
    # The L's corner and the strip's near end sit 1 um from their ties
    assert lub(cases, "lub_ell") == pytest.approx(31.0, abs=0.002)
    assert lub(cases, "lub_long") == pytest.approx(40.5, abs=0.002)


def test_lub_finds_an_inner_point(cases):
    # No vertex or edge is more than 3 um from the ring of ties; (16, 16) is 17 um
    distance, x, y = max(rules.lub_areas(cases["lub_centre"], "lub_centre"))
    assert distance == pytest.approx(17.0, abs=0.002)
    assert (x, y) == (pytest.approx(16.0, abs=0.01), pytest.approx(16.0, abs=0.01))


def test_lub_non_manhattan(cases):
    assert lub(cases, "lub_slant") == pytest.approx(11.0, abs=0.002)


def test_lub_worst_area_in_both_orders(cases):
    assert lub(cases, "lub_pair_lr") == pytest.approx(15.0, abs=0.002)
    assert lub(cases, "lub_pair_rl") == pytest.approx(15.0, abs=0.002)
    far = sorted(distance for distance, _, _ in rules.lub_areas(cases["lub_pair_lr"], "lub_pair_lr"))
    assert far == [pytest.approx(5.0, abs=0.002), pytest.approx(15.0, abs=0.002)]


def test_lub_exclusions_and_false_ties(cases):
    # N+ in an NWell, under nSD block or pwell block is not judged; an uncontacted p+
    # island and p+ in an NWell are no ties (they would give 4 um)
    assert lub(cases, "lub_excluded") == pytest.approx(12.0, abs=0.002)
    assert lub(cases, "lub_digisub") == pytest.approx(14.0, abs=0.002)


def test_lub_no_nplus_and_no_tie(cases):
    with pytest.raises(RuleError, match="no N\\+"):
        lub(cases, "lub_no_nplus")
    assert lub(cases, "lub_no_tie") == math.inf


# =============================================================================
# Wide-line spacing
# =============================================================================

@pytest.mark.parametrize("name, count", [
    ("ws_m1_e_under", 1), ("ws_m1_e_over", 0), ("ws_m1_e_short", 0), ("ws_m1_e_narrow", 0),
    ("ws_m1_e_edge", 1), ("ws_m1_e_space", 0), ("ws_m1_e_run", 0), ("ws_m1_e_width", 0),
    ("ws_m2_e_under", 1), ("ws_m3_e_under", 1), ("ws_m4_e_under", 1), ("ws_m5_e_under", 1),
    ("ws_m3_e_over", 0), ("ws_m3_e_short", 0), ("ws_m3_e_narrow", 0),
    ("ws_m1_f_under", 1), ("ws_m1_f_over", 0), ("ws_m1_f_short", 0), ("ws_m1_f_narrow", 0),
    ("ws_m4_f_under", 1), ("ws_m4_f_over", 0), ("ws_m4_f_short", 0),
    ("ws_tm2_under", 1), ("ws_tm2_over", 0), ("ws_tm2_short", 0), ("ws_tm2_narrow", 0),
    ("ws_tm2_inductor", 0),
    ("ws_facing", 1), ("ws_notch", 1),
])
def test_wide_space(cases, name, count):
    assert spaces(cases, name) == count


def test_wide_space_names_the_rule(cases):
    assert [rule for rule, _ in rules.wide_space_markers(cases["ws_m1_f_under"], "ws_m1_f_under")] == ["M1.f"]
    assert [rule for rule, _ in rules.wide_space_markers(cases["ws_m3_e_under"], "ws_m3_e_under")] == ["M3.e"]
    assert [rule for rule, _ in rules.wide_space_markers(cases["ws_tm2_under"], "ws_tm2_under")] == ["TM2.bR"]


# =============================================================================
# Current density
# =============================================================================

def flows(cases, name, milliamps):
    extraction = current.extract(*rules.load(cases[name], name))
    return extraction, current.net_flows(extraction, "out", milliamps, None, "in")


def worst(found, kind):
    return max(flow for flow in found if flow[1].startswith(kind))


def test_current_narrow_metal1_line(cases):
    # 0.30 um of Metal1 is rated 0.36 mA (narrow lines, table 2.15), not 1 mA/um x 0.30
    _, found = flows(cases, "cd_line", 0.18)
    ratio, _, _, _, milliamps = worst(found, "Metal1")
    assert ratio == pytest.approx(0.5, abs=1e-6)
    assert milliamps == pytest.approx(0.18, abs=1e-6)


def test_current_cuts_share(cases):
    assert worst(flows(cases, "cd_via1", 0.2)[1], "Via1")[0] == pytest.approx(0.5, abs=1e-6)
    # Two cuts in line share the current by their paths' resistance
    cuts = [flow for flow in flows(cases, "cd_via2", 0.2)[1] if flow[1].startswith("Via1")]
    assert sum(flow[4] for flow in cuts) == pytest.approx(0.2, abs=1e-6)
    assert 0.25 <= max(cuts)[0] < 0.3

    # 0.2 mA across 1 um of Metal2 at 2 mA/um
    assert worst(flows(cases, "cd_via1", 0.2)[1], "Metal2")[0] == pytest.approx(0.1, abs=0.01)


def test_current_skips_dummies_and_inverters(cases):
    extraction, found = flows(cases, "cd_shares", 0.18)
    assert [finger["conducts"] for finger in extraction.fingers] == [True, False, False, False]
    out = extraction.port_net("out")
    assert sum(t["weight"] for t in extraction.terminals if t["net"] == out) == pytest.approx(2 / 0.13)
    assert max(found)[0] == pytest.approx(0.5, abs=1e-6)


def test_current_needs_the_port(cases):
    extraction = current.extract(*rules.load(cases["cd_line"], "cd_line"))
    with pytest.raises(current.CurrentError, match="no port label"):
        current.net_flows(extraction, "absent", 0.1, None, "in")
    with pytest.raises(current.CurrentError, match="no conducting PMOS"):
        current.net_flows(extraction, "out", 0.1, "in", None)


# =============================================================================
# Bad inputs
# =============================================================================

def test_missing_garbled_and_wrong_cell(cases, tmp_path):
    for measure in (rules.lub_worst_um, rules.wide_space_violations):
        with pytest.raises(RuleError, match="no such file"):
            measure(tmp_path / "absent.gds", "absent")
        with pytest.raises(RuleError, match="cannot be read"):
            measure(cases["garbled"], "garbled")
        with pytest.raises(RuleError, match="cannot be read"):
            measure(cases["cell_cut"], "cell_a")
        with pytest.raises(RuleError, match="no top cell"):
            measure(cases["lub_199"], "lub_201")


# =============================================================================
# Command line
# =============================================================================

def test_command_worst_and_sum_in_both_orders(cases):
    for order in ((cases["cell_a"], cases["cell_b"]), (cases["cell_b"], cases["cell_a"])):
        run = command(*order)
        assert run.returncode == 0, run.stderr
        assert run.stdout.splitlines() == ["lub_worst_um = 18.000", "wide_space_violations = 3"]


def test_command_checks_ports_against_the_netlist(cases, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt cell_a vin vout vss params: w=1u\n.ends\n"
                       ".subckt cell_b vin\n+ vdd vss\n.ends\n")
    assert command("--netlist", netlist, cases["cell_a"]).returncode == 0
    run = command("--netlist", netlist, cases["cell_b"])
    assert run.returncode != 0 and "vdd" in run.stderr and run.stdout == ""
    run = command("--netlist", tmp_path / "absent.spice", cases["cell_a"])
    assert run.returncode != 0 and run.stdout == ""


@pytest.mark.parametrize("name", ["garbled", "cell_cut", "lub_no_nplus", "lub_no_tie"])
def test_command_prints_nothing_it_could_not_measure(cases, name):
    run = command(cases["cell_a"], cases[name])
    assert run.returncode != 0 and run.stdout == ""
    assert command(cases["cell_a"], Path(cases["cell_a"]).parent / "absent.gds").returncode != 0

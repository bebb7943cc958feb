"""The sizer's search on a cost with a known optimum, its grid, and its core text."""

import re

import numpy as np
import pytest

from alfselfcal import sizer
from alfselfcal.sizer import Gene, evolve

GENES = [Gene(f"g{i}", 0.0, 40.0, 0.5) for i in range(4)]
OPTIMUM = np.array([12.5, 30.0, 7.0, 21.5])  # on the grid: indices 25, 60, 14, 43


def quadratic_grid(points):
    values = np.array([[gene.value(i) for gene, i in zip(GENES, p)] for p in points])
    return np.abs(values - OPTIMUM)  # one miss a gene, 0 only at the optimum


def quadratic_continuous(points):
    return np.abs(np.array([[gene.low + x * gene.step for gene, x in zip(GENES, p)] for p in points]) - OPTIMUM)


def test_gene_grid():
    gene = Gene("c", 0.05e-12, 2e-12, 0.05e-12)
    assert gene.count == 40
    assert gene.value(39) == pytest.approx(2e-12)
    assert gene.index(1.0e-12) == 19
    assert gene.index(9.0) == 39  # clipped to the grid


def test_ga_finds_known_optimum():
    best, misses, history = evolve(GENES, quadratic_grid, quadratic_continuous, seed=3, log=lambda line: None)
    assert [GENES[i].value(x) for i, x in enumerate(best)] == OPTIMUM.tolist()
    assert misses.sum() == 0
    assert len(history) <= 41


def test_lm_refines_and_rounds_onto_grid():
    # a tiny population that stalls at once: the optimum comes from LM, rounded onto the grid
    best, misses, history = evolve(GENES, quadratic_grid, quadratic_continuous, seed=5, population=4,
                                   generations=3, patience=1, log=lambda line: None)
    assert any(entry["lm"] for entry in history)
    assert [GENES[i].value(x) for i, x in enumerate(best)] == OPTIMUM.tolist()


def test_weights_grow_while_missed():
    # a target that no chromosome can meet: the weighted fitness of the same best grows every generation
    def stuck(points):
        return np.column_stack([quadratic_grid(points), np.ones(len(points))])

    best, misses, history = evolve(GENES, stuck, None, seed=1, population=20, generations=6, log=lambda line: None)
    assert misses[-1] == 1.0
    tail = [entry["fitness"] for entry in history[-3:]]
    assert tail[0] < tail[1] < tail[2]


def test_core_text_carries_values():
    values = {"nf1": 50, "nf2": 40, "lg": 12e-9, "ls": 0.5e-9, "ld": 3e-9, "csh": 0.2e-12, "ct": 1e-12, "rt": 300,
              "ctap": 1.5e-12, "cex": 0.4e-12}
    text = sizer.core_text(values, note="test")
    assert re.search(r"^\.param nf1=50 nf2=40 csh=2e-13 ct=1e-12 rt=300 ctap=1\.5e-12 cex=4e-13$", text, re.M)
    assert re.search(r"^\.param lna_lg=1\.2e-08 lna_ls=5e-10 lna_ld=3e-09$", text, re.M)
    assert text.count(".subckt lna_core rfin lg1 lg2 ls ld rfout vb vdd vss") == 1


def test_start_takes_the_first_place():
    # the optimum given as the start is kept from the first population on
    start = [25, 60, 14, 43]
    best, misses, history = evolve(GENES, quadratic_grid, None, seed=2, population=6, generations=0,
                                   log=lambda line: None, start=start)
    assert list(best) == start and misses.sum() == 0


def test_wiring_read_from_an_extraction(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt lna_core rfin lg1 lg2 ls ld rfout vb vdd vss\nCw0 d1 ld 50e-15\nCw1 ld d1 2e-15\n"
                       "Cw2 g2 net_1 9e-15\nCw3 rfin vss 1e-15\nCw4 g2 vss 4e-15\n.ends\n")
    wiring = sizer.layout_wiring(netlist)
    assert wiring == (("d1", "ld", pytest.approx(52e-15)), ("g2", "vss", pytest.approx(4e-15)))

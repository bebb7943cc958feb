#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# make_rule_cases.py: small GDS cases for layout/rules.py
# -----------------------------------------------------------------------------
# Writes one GDS a case, top cell named as the file, into a folder given on the command
# line (the tests use a temporary one). The GDS is generated and never committed.
import sys
from pathlib import Path

import klayout.db as kdb

ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
INDUCTOR    = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)
METAL1_LABEL = (8, 25)
GATPOLY     = (5, 0)
VIA1        = (19, 0)
METAL2_LABEL = (10, 25)


class Drawing:
    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.top = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(kdb.DBox(x0, y0, x1, y1))

    def polygon(self, layer, points):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(kdb.DPolygon([kdb.DPoint(x, y) for x, y in points]))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(kdb.DText(text, x, y))

    def nplus(self, x0, y0, x1, y1):
        self.box(ACTIV, x0, y0, x1, y1)

    def tie(self, x0, y0, x1, y1, contact=True):
        # Contact in the middle of the tie, 0.16 um square
        self.box(ACTIV, x0, y0, x1, y1)
        self.box(PSD, x0, y0, x1, y1)
        if contact:
            xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
            self.box(CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)

    def write(self, folder):
        path = Path(folder) / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


# =============================================================================
# LU.b cases
# =============================================================================

def tie_at(name, far):
    """N+ 10 x 2 um, a tie to its left whose edge is far um from the N+'s right end."""
    drawing = Drawing(name)
    drawing.nplus(0, 0, 10, 2)
    drawing.tie(10 - far - 1, 0, 10 - far, 2)
    return drawing


def ell():
    """An L of N+ whose corner touches a tie's reach and whose arm ends 31 um away."""
    drawing = Drawing("lub_ell")
    drawing.polygon(ACTIV, [(0, 0), (30, 0), (30, 2), (2, 2), (2, 10), (0, 10)])
    drawing.tie(-2, 0, -1, 10)
    return drawing


def long_strip():
    drawing = Drawing("lub_long")
    drawing.nplus(0, 0, 40, 1)
    drawing.tie(-1.5, 0, -0.5, 1)
    return drawing


def centre():
    """A 30 um square of N+ in a ring of ties, 1 um off at left and bottom and 3 um off at
    right and top: no vertex or edge lies more than 3 um from a tie, the point (16, 16) 17 um."""
    drawing = Drawing("lub_centre")
    drawing.nplus(0, 0, 30, 30)
    drawing.tie(-2, -2, -1, 34)
    drawing.tie(33, -2, 34, 34)
    drawing.tie(-2, -2, 34, -1)
    drawing.tie(-2, 33, 34, 34)
    return drawing


def pair(name, left_far, right_far):
    """A tie between two N+ areas whose far ends are left_far and right_far um from it."""
    drawing = Drawing(name)
    drawing.tie(-0.5, 0, 0.5, 2)
    drawing.nplus(-0.5 - left_far, 0, -1.5, 2)
    drawing.nplus(1.5, 0, 0.5 + right_far, 2)
    return drawing


def excluded():
    """N+ 3 um from a tie, and far N+ that the rule leaves out or ties that do not count."""
    drawing = Drawing("lub_excluded")
    drawing.tie(-1, 0, 0, 2)
    drawing.nplus(1, 0, 3, 2)

    # In an NWell, under nSD block, under pwell block: not judged
    drawing.nplus(50, 0, 52, 2)
    drawing.box(NWELL, 49, -1, 53, 3)
    drawing.nplus(60, 0, 62, 2)
    drawing.box(NSD_BLOCK, 59.5, -0.5, 62.5, 2.5)
    drawing.nplus(70, 0, 72, 2)
    drawing.box(PWELL_BLOCK, 69, -1, 73, 3)

    # An uncontacted p+ island and a p+ in an NWell beside N+ 12 um from a real tie
    drawing.tie(-1, 10, 0, 12)
    drawing.nplus(10, 10, 12, 12)
    drawing.tie(7, 10, 8, 12, contact=False)
    drawing.tie(13, 10, 14, 12)
    drawing.box(NWELL, 12.5, 9, 15, 13)
    return drawing


def digisub():
    """N+ and its tie inside DigiSub, still PWell: judged, 14 um."""
    drawing = tie_at("lub_digisub", 14.0)
    drawing.box(DIGISUB, -10, -5, 15, 7)
    return drawing


def slant():
    """A right triangle of N+, its far vertex 11 um from the tie."""
    drawing = Drawing("lub_slant")
    drawing.polygon(ACTIV, [(0, 0), (10, 0), (0, 10)])
    drawing.tie(-2, 0, -1, 10)
    return drawing


def no_nplus():
    drawing = Drawing("lub_no_nplus")
    drawing.tie(0, 0, 1, 2)
    drawing.box(METAL1, 0, 0, 5, 1)
    return drawing


def no_tie():
    drawing = Drawing("lub_no_tie")
    drawing.nplus(0, 0, 10, 2)
    return drawing


# =============================================================================
# Wide-line spacing cases
# =============================================================================

def wide(name, layer, width, length, space, run, neighbour, inductor=False):
    """A wide line along x and a neighbour above it, over a run centred on the line."""
    drawing = Drawing(name)
    drawing.box(layer, 0, 0, length, width)
    x0 = (length - run) / 2
    drawing.box(layer, x0, width + space, x0 + run, width + space + neighbour)
    if inductor:
        drawing.box(INDUCTOR, -1, -1, length + 1, width + 1)
    return drawing


def facing():
    """Two wide Metal1 lines 0.2 um apart over 3 um: one space, two edge pairs."""
    drawing = Drawing("ws_facing")
    drawing.box(METAL1, 0, 0, 3, 1)
    drawing.box(METAL1, 0, 1.2, 3, 2.2)
    return drawing


def notch():
    """A Metal1 U of 0.5 um arms around a slot 0.2 um wide and 2 um deep."""
    drawing = Drawing("ws_notch")
    drawing.polygon(METAL1, [(0, 0), (1.2, 0), (1.2, 3), (0.7, 3), (0.7, 1), (0.5, 1), (0.5, 3), (0, 3)])
    return drawing


WIDE_CASES = {
    # Metal1, wider than 0.3 um, run above 1 um, 0.22 um
    "ws_m1_e_under":  (METAL1, 0.31, 5, 0.21, 1.1, 0.2),
    "ws_m1_e_over":   (METAL1, 0.31, 5, 0.23, 1.1, 0.2),
    "ws_m1_e_short":  (METAL1, 0.31, 5, 0.21, 0.9, 0.2),
    "ws_m1_e_narrow": (METAL1, 0.30, 5, 0.21, 1.1, 0.2),
    "ws_m1_e_edge":   (METAL1, 0.301, 5.001, 0.219, 1.001, 0.2),
    "ws_m1_e_space":  (METAL1, 0.301, 5.001, 0.220, 1.001, 0.2),
    "ws_m1_e_run":    (METAL1, 0.301, 5.000, 0.219, 1.000, 0.2),
    "ws_m1_e_width":  (METAL1, 0.300, 5.001, 0.219, 1.001, 0.2),

    # Metal2 to Metal5, wider than 0.39 um, run above 1 um, 0.24 um
    "ws_m2_e_under":  (METAL2, 0.40, 5, 0.23, 1.1, 0.2),
    "ws_m3_e_under":  (METAL3, 0.40, 5, 0.23, 1.1, 0.2),
    "ws_m4_e_under":  (METAL4, 0.40, 5, 0.23, 1.1, 0.2),
    "ws_m5_e_under":  (METAL5, 0.40, 5, 0.23, 1.1, 0.2),
    "ws_m3_e_over":   (METAL3, 0.40, 5, 0.25, 1.1, 0.2),
    "ws_m3_e_short":  (METAL3, 0.40, 5, 0.23, 0.9, 0.2),
    "ws_m3_e_narrow": (METAL3, 0.39, 5, 0.23, 1.1, 0.2),

    # Width and run both past 10 um, 0.6 um
    "ws_m1_f_under":  (METAL1, 10.5, 14, 0.59, 10.5, 0.2),
    "ws_m1_f_over":   (METAL1, 10.5, 14, 0.61, 10.5, 0.2),
    "ws_m1_f_short":  (METAL1, 10.5, 14, 0.59, 9.5, 0.2),
    "ws_m1_f_narrow": (METAL1, 10.0, 14, 0.59, 10.5, 0.2),
    "ws_m4_f_under":  (METAL4, 10.5, 14, 0.59, 10.5, 0.2),
    "ws_m4_f_over":   (METAL4, 10.5, 14, 0.61, 10.5, 0.2),
    "ws_m4_f_short":  (METAL4, 10.5, 14, 0.59, 9.5, 0.2),

    # TopMetal2, wider than 5 um, run above 50 um, 5 um
    "ws_tm2_under":   (TOPMETAL2, 5.5, 60, 4.9, 51, 2.0),
    "ws_tm2_over":    (TOPMETAL2, 5.5, 60, 5.1, 51, 2.0),
    "ws_tm2_short":   (TOPMETAL2, 5.5, 60, 4.9, 49, 2.0),
    "ws_tm2_narrow":  (TOPMETAL2, 5.0, 60, 4.9, 51, 2.0),
}


# =============================================================================
# Whole cells for the command line
# =============================================================================

def whole(name, far, violations):
    """N+ whose far end is far um from a tie, Metal1 with that many spaces below M1.e,
    and labels vin, vout and vss on Metal1."""
    drawing = tie_at(name, far)
    for k in range(violations):
        y = 10 + 3 * k
        drawing.box(METAL1, 0, y, 5, y + 0.31)
        drawing.box(METAL1, 1, y + 0.52, 3, y + 0.72)
    drawing.box(METAL1, -20, -4, -18, -3)
    for k, port in enumerate(("vin", "vout", "vss")):
        drawing.label(METAL1_LABEL, port, -19.5 + k * 0.5, -3.5)
    return drawing


# =============================================================================
# Current-density cases
# =============================================================================

def finger(drawing, x, source, drain, gate, pmos=False):
    """One 2 um finger, l 0.13, at x: diffusions on Metal1 strips (source, drain), the gate
    on a Metal1 pad above; each name is a Metal1 label, or an existing strip's shorting."""
    drawing.box(ACTIV, x, 0, x + 1.0, 2.0)
    if pmos:
        drawing.box(PSD, x - 0.2, -0.2, x + 1.2, 2.2)
    drawing.box(GATPOLY, x + 0.435, -0.2, x + 0.565, 2.6)
    drawing.box(CONT, x + 0.42, 2.32, x + 0.58, 2.48)
    drawing.box(METAL1, x + 0.37, 2.27, x + 0.63, 2.53)
    for left in (x + 0.1, x + 0.66):
        for y in (0.3, 0.8, 1.3):
            drawing.box(CONT, left + 0.06, y, left + 0.22, y + 0.16)
        drawing.box(METAL1, left, 0.2, left + 0.28, 1.8)
    return {"source": x + 0.24, "drain": x + 0.80, "gate": x + 0.5}


def current_line():
    """A finger's drain on a 0.30 um Metal1 line, 10 um to the port label out."""
    drawing = Drawing("cd_line")
    at = finger(drawing, 0, "vss", "out", "g")
    drawing.box(METAL1, 0.66, 1.8, 0.94, 3.0)
    drawing.box(METAL1, 0.66, 3.0, 11.0, 3.3)
    drawing.label(METAL1_LABEL, "out", 10.8, 3.15)
    drawing.label(METAL1_LABEL, "vss", at["source"], 1.0)
    drawing.label(METAL1_LABEL, "g", at["gate"], 2.4)
    return drawing


def current_via(cuts):
    """The finger's drain up one or two Via1 to a 1 um Metal2 line and the port label out."""
    drawing = Drawing(f"cd_via{cuts}")
    at = finger(drawing, 0, "vss", "out", "g")
    drawing.box(METAL1, 0.66, 1.8, 0.94, 3.2 + 0.48 * (cuts - 1))
    for k in range(cuts):
        y = 2.8 + 0.48 * k
        drawing.box(VIA1, 0.705, y, 0.895, y + 0.19)
    drawing.box(METAL2, 0.3, 2.7, 11.0, 3.7 + 0.48 * (cuts - 1))
    drawing.label(METAL2_LABEL, "out", 10.8, 3.2)
    drawing.label(METAL1_LABEL, "vss", at["source"], 1.0)
    drawing.label(METAL1_LABEL, "g", at["gate"], 2.4)
    return drawing


def current_shares():
    """Two fingers on out: one conducting, one a dummy with gate, source and drain on out,
    and a CMOS inverter whose output is out too; all of out's current goes to the first."""
    drawing = Drawing("cd_shares")
    real = finger(drawing, 0, "vss", "out", "g")
    dummy = finger(drawing, 3, "out", "out", "out")
    nmos = finger(drawing, 6, "vss", "out", "in")
    pmos = finger(drawing, 9, "vdd", "out", "in", pmos=True)
    drawing.box(METAL1, 0.66, 1.8, 0.94, 3.3)                  # real drain
    drawing.box(METAL1, 3.1, 1.8, 3.38, 3.3)                   # dummy source
    drawing.box(METAL1, 3.66, 1.8, 3.94, 3.3)                  # dummy drain
    drawing.box(METAL1, 3.3, 2.5, 3.8, 3.3)                    # dummy gate
    drawing.box(METAL1, 6.66, 1.8, 6.94, 3.3)                  # inverter outputs
    drawing.box(METAL1, 9.66, 1.8, 9.94, 3.3)
    drawing.box(METAL1, 0.66, 3.0, 11.0, 3.3)
    drawing.box(METAL1, 6.37, 2.27, 9.63, 2.53)                # inverter input
    drawing.label(METAL1_LABEL, "out", 10.8, 3.15)
    drawing.label(METAL1_LABEL, "vss", real["source"], 1.0)
    drawing.label(METAL1_LABEL, "g", real["gate"], 2.4)
    drawing.label(METAL1_LABEL, "in", nmos["gate"], 2.4)
    drawing.label(METAL1_LABEL, "vdd", pmos["source"], 1.0)
    _ = dummy
    return drawing


def drawings():
    yield tie_at("lub_199", 19.9)
    yield tie_at("lub_201", 20.1)
    yield ell()
    yield long_strip()
    yield centre()
    yield pair("lub_pair_lr", 15, 5)
    yield pair("lub_pair_rl", 5, 15)
    yield excluded()
    yield slant()
    yield digisub()
    yield no_nplus()
    yield no_tie()
    for name, values in WIDE_CASES.items():
        yield wide(name, *values)
    yield wide("ws_tm2_inductor", TOPMETAL2, 5.5, 60, 4.9, 51, 2.0, inductor=True)
    yield facing()
    yield notch()
    yield whole("cell_a", 12.0, 1)
    yield whole("cell_b", 18.0, 2)
    yield current_line()
    yield current_via(1)
    yield current_via(2)
    yield current_shares()


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {drawing.name: drawing.write(folder) for drawing in drawings()}

    # Garbled inputs: text in a .gds, and a valid file cut short
    garbled = folder / "garbled.gds"
    garbled.write_text("this is not a GDS stream\n")
    paths["garbled"] = garbled
    cut = folder / "cell_cut.gds"
    cut.write_bytes(paths["cell_a"].read_bytes()[:300])
    paths["cell_cut"] = cut
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: make_rule_cases.py FOLDER", file=sys.stderr)
        sys.exit(2)
    for name, path in write_cases(sys.argv[1]).items():
        print(path)

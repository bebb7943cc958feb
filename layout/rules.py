#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# rules.py: own measure of LU.b, wide-line spacing and current density
# -----------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import klayout.db as kdb
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import current  # noqa: E402

# ---- Layers (GDS layer, datatype) -------------------------------------------
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
CONT        = (6, 0)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)
INDUCTOR    = (27, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL1   = (126, 0)
TOPMETAL2   = (134, 0)
LABEL_LAYERS = [(number, 25) for number, _ in
                (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2)]

# ---- LU.b -------------------------------------------------------------------
LUB_LIMIT_UM = 20.0
LUB_TOLERANCE_UM = 0.001

# ---- Wide-line spacing: name, layer, wider than, run above, space (um) --------
WIDE_RULES = [
    ("M1.e",   METAL1,     0.30,  1.0, 0.22),
    ("M1.f",   METAL1,    10.0,  10.0, 0.60),
    ("M2.e",   METAL2,     0.39,  1.0, 0.24),
    ("M2.f",   METAL2,    10.0,  10.0, 0.60),
    ("M3.e",   METAL3,     0.39,  1.0, 0.24),
    ("M3.f",   METAL3,    10.0,  10.0, 0.60),
    ("M4.e",   METAL4,     0.39,  1.0, 0.24),
    ("M4.f",   METAL4,    10.0,  10.0, 0.60),
    ("M5.e",   METAL5,     0.39,  1.0, 0.24),
    ("M5.f",   METAL5,    10.0,  10.0, 0.60),
    ("TM2.bR", TOPMETAL2,  5.0,  50.0, 5.00),
]


class RuleError(Exception):
    """A figure that could not be measured."""


# =============================================================================
# Reading
# =============================================================================

def load(gds, cell_name):
    path = Path(gds)
    if not path.is_file():
        raise RuleError(f"{gds}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as error:                      # klayout raises RuntimeError
        raise RuleError(f"{gds}: cannot be read as GDS ({str(error).splitlines()[0]})")
    tops = {cell.name: cell for cell in layout.top_cells()}
    if cell_name not in tops:
        raise RuleError(f"{gds}: no top cell {cell_name} (top cells: {', '.join(sorted(tops)) or 'none'})")
    return layout, tops[cell_name]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    region = kdb.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def um(layout, value):
    return int(round(value / layout.dbu))


# =============================================================================
# LU.b: farthest part of N+ outside a well from a substrate tie
# =============================================================================

def not_pwell(layout, cell):
    digisub = flat(layout, cell, DIGISUB)
    digisub_edge = digisub - digisub.sized(-um(layout, 0.001))
    return flat(layout, cell, NWELL) + flat(layout, cell, PWELL_BLOCK) + digisub_edge


def n_plus(layout, cell):
    nactiv = flat(layout, cell, ACTIV) - (flat(layout, cell, PSD) + flat(layout, cell, NSD_BLOCK))
    return (nactiv - not_pwell(layout, cell)).merged()


def substrate_ties(layout, cell):
    pactiv = flat(layout, cell, ACTIV) & flat(layout, cell, PSD)
    ptap = (pactiv - not_pwell(layout, cell)).merged()

    # An uncontacted p+ island ties nothing
    return ptap.interacting(flat(layout, cell, CONT) & ptap)


def tie_edges(layout, ties):
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()]
    return np.array(rows, dtype=float).reshape(-1, 4) * layout.dbu


def distance_to_edges(points, edges):
    ax, ay, bx, by = (edges[:, k][None, :] for k in range(4))
    px, py = points[:, 0][:, None], points[:, 1][:, None]
    dx, dy = bx - ax, by - ay
    length2 = dx * dx + dy * dy
    t = np.clip(((px - ax) * dx + (py - ay) * dy) / np.where(length2 > 0, length2, 1.0), 0.0, 1.0)
    return np.hypot(px - ax - t * dx, py - ay - t * dy).min(axis=1)


def trapezoid_corners(layout, polygon):
    points = [(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.each_point()]
    ys = sorted({y for _, y in points})
    y0, y1 = ys[0], ys[-1]

    def span(y):
        xs = [x for x, py in points if py == y]
        return min(xs), max(xs)

    (xl0, xr0), (xl1, xr1) = span(y0), span(y1)
    return np.array([xl0, xr0, xl1, xr1, y0, y1])


def cell_points(trap, u, v):
    xl0, xr0, xl1, xr1, y0, y1 = trap
    xl = xl0 + v * (xl1 - xl0)
    xr = xr0 + v * (xr1 - xr0)
    return np.stack([xl + u * (xr - xl), y0 + v * (y1 - y0)], axis=-1)


def farthest_in_trapezoid(trap, edges, best):
    """Branch and bound over a trapezoid: the largest distance to the edges, to LUB_TOLERANCE_UM.

    best is (distance, x, y) found so far; the distance is 1-Lipschitz, so a sub-trapezoid
    whose centre value plus its reach cannot beat best by the tolerance is dropped."""
    cells = np.array([[0.0, 1.0, 0.0, 1.0]])
    corners = cell_points(trap, np.array([0.0, 1.0, 0.0, 1.0]), np.array([0.0, 0.0, 1.0, 1.0]))
    values = distance_to_edges(corners, edges)
    k = int(values.argmax())
    if values[k] > best[0]:
        best = (float(values[k]), *corners[k])

    while len(cells):
        u0, u1, v0, v1 = cells.T
        centre = cell_points(trap, (u0 + u1) / 2, (v0 + v1) / 2)
        reach = np.zeros(len(cells))
        for u, v in ((u0, v0), (u1, v0), (u0, v1), (u1, v1)):
            corner = cell_points(trap, u, v)
            reach = np.maximum(reach, np.hypot(*(corner - centre).T))
        values = distance_to_edges(centre, edges)
        k = int(values.argmax())
        if values[k] > best[0]:
            best = (float(values[k]), *centre[k])
        open_ = values + reach > best[0] + LUB_TOLERANCE_UM
        cells, centre = cells[open_], centre[open_]
        if not len(cells):
            break

        # Split each open cell across its longer side
        u0, u1, v0, v1 = cells.T
        xl0, xr0, xl1, xr1, y0, y1 = trap
        width = (u1 - u0) * ((xr0 - xl0) + (xr1 - xl1)) / 2
        height = (v1 - v0) * (y1 - y0)
        across = width >= height
        um_ = (u0 + u1) / 2
        vm_ = (v0 + v1) / 2
        first = np.where(across[:, None], np.stack([u0, um_, v0, v1], 1), np.stack([u0, u1, v0, vm_], 1))
        second = np.where(across[:, None], np.stack([um_, u1, v0, v1], 1), np.stack([u0, u1, vm_, v1], 1))
        cells = np.concatenate([first, second])
    return best


def lub_areas(gds, cell_name):
    """Each N+ area outside a well with its farthest point from a substrate tie.

    Returns a list of (distance_um, x_um, y_um); math.inf where the cell has no tie."""
    layout, cell = load(gds, cell_name)
    nplus = n_plus(layout, cell)
    if nplus.is_empty():
        raise RuleError(f"{gds}: cell {cell_name} has no N+ outside a well to judge")
    edges = tie_edges(layout, substrate_ties(layout, cell))

    areas = []
    for polygon in nplus.each():
        box = polygon.bbox()
        if not len(edges):
            areas.append((math.inf, box.center().x * layout.dbu, box.center().y * layout.dbu))
            continue
        best = (-1.0, 0.0, 0.0)
        for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            trap = trapezoid_corners(layout, piece)

            # Only edges that can be nearest to some point of this piece
            xs, ys = trap[:4], np.repeat(trap[4:], 2)
            centre = np.array([[xs.mean(), ys.mean()]])
            reach = np.hypot(xs - centre[0, 0], ys - centre[0, 1]).max()
            bound = distance_to_edges(centre, edges)[0] + 2 * reach
            low = np.minimum(edges[:, :2], edges[:, 2:])
            high = np.maximum(edges[:, :2], edges[:, 2:])
            gap_x = np.maximum(0, np.maximum(low[:, 0] - xs.max(), xs.min() - high[:, 0]))
            gap_y = np.maximum(0, np.maximum(low[:, 1] - ys.max(), ys.min() - high[:, 1]))
            near = edges[np.hypot(gap_x, gap_y) <= bound]
            best = farthest_in_trapezoid(trap, near, best)
        areas.append(best)
    return areas


def lub_worst_um(gds, cell_name):
    return max(distance for distance, _, _ in lub_areas(gds, cell_name))


# =============================================================================
# Wide-line spacing
# =============================================================================

def wide_space_markers(gds, cell_name):
    """Spaces below each wide-line rule: a list of (rule, box in um), one a merged marker."""
    layout, cell = load(gds, cell_name)
    inductor = flat(layout, cell, INDUCTOR)
    markers = []
    for name, layer, wider, run, space in WIDE_RULES:
        metal = flat(layout, cell, layer)
        if metal.is_empty():
            continue
        half = um(layout, wider / 2)
        source = metal - inductor if layer == TOPMETAL2 else metal
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Shielding off: with it, a wide line's own edges hide a second wide line facing it
        pairs = metal.separation_check(wide, um(layout, space), False, kdb.Metrics.Euclidian,
                                       None, um(layout, run) + 1, None, False)

        # One marker a space: two wide lines facing each other give two edge pairs
        for polygon in pairs.polygons(1).merged().each():
            markers.append((name, polygon.bbox().to_dtype(layout.dbu)))
    return markers


def wide_space_violations(gds, cell_name):
    return len(wide_space_markers(gds, cell_name))


# =============================================================================
# Ports against the netlist
# =============================================================================

def subcircuit_ports(netlist, cell_name):
    path = Path(netlist)
    if not path.is_file():
        raise RuleError(f"{netlist}: no such netlist")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell_name.lower():
            return [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
    raise RuleError(f"{netlist}: no subcircuit {cell_name}")


def unlabelled_ports(gds, cell_name, netlist):
    layout, cell = load(gds, cell_name)
    labels = set()
    for layer in LABEL_LAYERS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string.lower())
    return [port for port in subcircuit_ports(netlist, cell_name) if port.lower() not in labels]


# =============================================================================
# Command line
# =============================================================================

def main(argv):
    args = list(argv)
    netlist = None
    if "--netlist" in args:
        at = args.index("--netlist")
        if at + 1 >= len(args):
            print("rules: --netlist needs a file", file=sys.stderr)
            return 2
        netlist = args[at + 1]
        del args[at:at + 2]
    if not args or any(arg.startswith("-") for arg in args):
        print("usage: rules.py [--netlist NETLIST] GDS [GDS ...]  (top cell = the file's stem)",
              file=sys.stderr)
        return 2

    worst, violations, failures, extractions = -1.0, 0, [], {}
    for gds in args:
        cell_name = Path(gds).stem
        try:
            if current.listed(cell_name):
                extractions[cell_name] = current.extract(*load(gds, cell_name))
            if netlist:
                missing = unlabelled_ports(gds, cell_name, netlist)
                if missing:
                    raise RuleError(f"{gds}: ports of {cell_name} not labelled in its top cell: "
                                    + " ".join(missing))
            areas = lub_areas(gds, cell_name)
            markers = wide_space_markers(gds, cell_name)
        except RuleError as error:
            failures.append(str(error))
            continue

        distance, x, y = (float(value) for value in max(areas))
        if not math.isfinite(distance):
            failures.append(f"{gds}: cell {cell_name} has N+ outside a well and no substrate tie")
            continue
        print(f"# {cell_name}: {len(areas)} N+ areas, farthest {distance:.3f} um at ({x:.3f}, {y:.3f})",
              file=sys.stderr)
        for name, box in markers:
            print(f"# {cell_name}: {name} space below the rule at {box}", file=sys.stderr)
        worst = max(worst, distance)
        violations += len(markers)

    # Current density on the listed nets of the drawn cells
    ratios = {}
    if extractions and not failures:
        try:
            ratios = current.cell_ratios(extractions)
        except current.CurrentError as error:
            failures.append(str(error))
    for (cell_name, net), (total, ratio, where, x, y, flow) in ratios.items():
        print(f"# {cell_name}: {net} carries {total:.3f} mA at 125 C, worst {ratio:.3f} of the rating "
              f"({where} at ({x:.2f}, {y:.2f}), {flow:.3f} mA)", file=sys.stderr)

    if failures:
        print("rules: no figure printed, because:", file=sys.stderr)
        for failure in failures:
            print(f"rules: {failure}", file=sys.stderr)
        return 2
    print(f"lub_worst_um = {worst:.3f}")
    print(f"wide_space_violations = {violations}")
    if ratios:
        print(f"current_density_ratio = {max(value[1] for value in ratios.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# current.py: DC current of drawn nets against the kit's ratings
# -----------------------------------------------------------------------------
from collections import defaultdict

import klayout.db as kdb
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

# ---- Layers (GDS layer, datatype) -------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
PSD       = (14, 0)
SAL_BLOCK = (28, 0)
EXT_BLOCK = (111, 0)
POLY_RES  = (128, 0)
METAL1    = (8, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2   = (133, 0)
TOPMETAL2 = (134, 0)
LABEL_DATATYPE = 25

# ---- The kit's ratings ------------------------------------------------------
# SG13G2 Process Specification Rev. 1.2 (the kit's libs.doc), table 2.15 "Maximum Current
# Densities": 11 years at 105 C. The kit states no rating at 125 C, so the 105 C figures
# are held against the currents at 125 C. Sheet and cut resistances are the targets of
# tables 2.13 and 2.14; they only decide how a net's current shares parallel paths.
#              name          narrow mA  up to um  min um   mA/um  ohm/sq
METALS = {
    METAL1:    ("Metal1",     0.36,     0.36,     0.16,    1.0,  0.110),
    METAL2:    ("Metal2",     0.6,      0.30,     0.20,    2.0,  0.088),
    METAL3:    ("Metal3",     0.6,      0.30,     0.20,    2.0,  0.088),
    METAL4:    ("Metal4",     0.6,      0.30,     0.20,    2.0,  0.088),
    METAL5:    ("Metal5",     0.6,      0.30,     0.20,    2.0,  0.088),
    TOPMETAL1: ("TopMetal1",  0.0,      0.0,      1.64,   15.0,  0.018),
    TOPMETAL2: ("TopMetal2",  0.0,      0.0,      2.00,   16.0,  0.011),
}
#              name       layer     below      above      mA a cut  ohm a cut
CUTS = [
    ("Cont",    CONT,    None,      METAL1,    0.3,     17.0),
    ("Via1",    VIA1,    METAL1,    METAL2,    0.4,      9.0),
    ("Via2",    VIA2,    METAL2,    METAL3,    0.4,      9.0),
    ("Via3",    VIA3,    METAL3,    METAL4,    0.4,      9.0),
    ("Via4",    VIA4,    METAL4,    METAL5,    0.4,      9.0),
    ("TopVia1", TOPVIA1, METAL5,    TOPMETAL1, 1.4,      2.2),
    ("TopVia2", TOPVIA2, TOPMETAL1, TOPMETAL2, 10.0,     1.1),
]

# ---- The bias law at 125 C --------------------------------------------------
# iref is 10 uA x T/300.15 K into the DAC; Idac = iref x (10 + code) into the replica;
# the core runs at Idac times M1's W/L over the replica's (nf1/4 at equal fingers).
HOT_KELVIN  = 398.15
IREF_MA     = 0.010 * HOT_KELVIN / 300.15
CODE_UNITS  = 31           # code 31 steers them all into vb, code 0 all into dump
BASE_UNITS  = 10
SUPPLY_UNITS = 51          # 41 unit sources, 8 reference-diode units, vbn's and vbp's
IDAC_MA     = IREF_MA * (BASE_UNITS + CODE_UNITS)

# Each net: its current, and whether PMOS and NMOS terminals on it take current from
# it ("in") or feed it ("out"); the port label carries the balance. A net's current is
# shared among its terminals in proportion to the W/L of the conducting fingers beside them.
# The dump has no port: it is the unlabelled net that vb's steering switches also feed.
# The DAC's vss takes each NMOS finger's own current instead (rail_shares), at codes 0 and 31.
NETS = {
    "bias_dac": {
        "vdd":  (lambda core: IREF_MA * SUPPLY_UNITS,   "in",  None),
        "vb":   (lambda core: IDAC_MA,                  "out", "in"),
        "dump": (lambda core: IREF_MA * CODE_UNITS,     "out", "in", "vb"),
        "vss":  (lambda core: IREF_MA * (SUPPLY_UNITS + 1), None, "out", None, (0, CODE_UNITS)),
    },
    "lna_core": {
        "ld":   (lambda core: core, None, "in"),
        "ls":   (lambda core: core, None, "out"),
    },
}
REPLICA = ("bias_dac", "vb")       # the replica diode: conducting NMOS on vb
CORE_DEVICE = ("lna_core", "ls")   # M1: conducting NMOS on ls


class CurrentError(Exception):
    """A current that could not be measured."""


# =============================================================================
# Nets and devices
# =============================================================================

class Extraction:
    """Connectivity of one cell from Activ to TopMetal2, and its MOS fingers."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        self.l2n = l2n

        def make(layer, name):
            return l2n.make_layer(layout.layer(*layer), name)

        activ, poly = make(ACTIV, "activ"), make(GATPOLY, "poly")
        resistor = make(SAL_BLOCK, "salblock") + make(EXT_BLOCK, "extblock") + make(POLY_RES, "polyres")
        self.diff = activ - poly
        self.wire_poly = poly - resistor
        l2n.register(self.diff, "diff")
        l2n.register(self.wire_poly, "wire_poly")
        self.metals = {layer: make(layer, METALS[layer][0]) for layer in METALS}
        self.cuts = {layer: make(layer, name) for name, layer, *_ in CUTS}

        for region in [self.diff, self.wire_poly, *self.metals.values(), *self.cuts.values()]:
            l2n.connect(region)
        for _, layer, below, above, _, _ in CUTS:
            lower = [self.diff, self.wire_poly] if below is None else [self.metals[below]]
            for region in lower:
                l2n.connect(region, self.cuts[layer])
            l2n.connect(self.cuts[layer], self.metals[above])
        l2n.extract_netlist()
        self.fingers, self.terminals = self._devices()

    def net_at(self, region, x, y):
        net = self.l2n.probe_net(region, kdb.DPoint(x, y))
        return None if net is None else net.cluster_id

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return kdb.Region()
        return kdb.Region(self.cell.begin_shapes_rec(index)).merged()

    def _devices(self):
        """Fingers (type, gate net, W/L, diffusions) and each diffusion's net."""
        dbu = self.layout.dbu
        gates = self.region(ACTIV) & self.region(GATPOLY)
        pplus = self.region(PSD)
        diffs = (self.region(ACTIV) - self.region(GATPOLY)).merged()
        diff_boxes = [polygon.bbox() for polygon in diffs.each()]
        terminals = []
        for polygon in diffs.each():
            point = inner_point(polygon)
            terminals.append({"polygon": polygon, "net": self.net_at(self.diff, point.x * dbu, point.y * dbu),
                              "weight": 0.0, "type": None})

        fingers = []
        for gate in gates.each():
            box = gate.bbox()
            beside = []
            for k, other in enumerate(diff_boxes):
                if (other.right == box.left or other.left == box.right) and \
                        min(other.top, box.top) > max(other.bottom, box.bottom):
                    beside.append((k, "x"))
                elif (other.top == box.bottom or other.bottom == box.top) and \
                        min(other.right, box.right) > max(other.left, box.left):
                    beside.append((k, "y"))
            if len(beside) != 2 or beside[0][1] != beside[1][1]:
                continue
            along = beside[0][1]
            width, length = (box.height(), box.width()) if along == "x" else (box.width(), box.height())
            centre = box.center()
            fingers.append({
                "type": "p" if not (pplus & kdb.Region(box)).is_empty() else "n",
                "gate": self.net_at(self.wire_poly, centre.x * dbu, centre.y * dbu),
                "diffs": [k for k, _ in beside],
                "w_over_l": width / length,
            })

        # Shorted dummies and the halves of CMOS inverters carry no DC current
        for finger in fingers:
            nets = {terminals[k]["net"] for k in finger["diffs"]}
            dummy = nets == {finger["gate"]}
            inverter = any(other["type"] != finger["type"] and other["gate"] == finger["gate"]
                           and nets & {terminals[k]["net"] for k in other["diffs"]}
                           for other in fingers)
            finger["conducts"] = not dummy and not inverter
            if finger["conducts"]:
                for k in finger["diffs"]:
                    terminals[k]["weight"] += finger["w_over_l"]
                    terminals[k]["type"] = finger["type"]
        return fingers, terminals

    def port(self, name):
        """(metal layer, x, y) of the port label `name` in the top cell."""
        for layer in METALS:
            index = self.layout.find_layer(layer[0], LABEL_DATATYPE)
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                if shape.is_text() and shape.text_string == name:
                    text = shape.dtext
                    return layer, text.x, text.y
        raise CurrentError(f"{self.cell.name}: no port label {name}")

    def port_net(self, name):
        layer, x, y = self.port(name)
        net = self.net_at(self.metals[layer], x, y)
        if net is None:
            raise CurrentError(f"{self.cell.name}: port label {name} is on no {METALS[layer][0]}")
        return net

    def labelled_nets(self):
        nets = set()
        for layer in METALS:
            index = self.layout.find_layer(layer[0], LABEL_DATATYPE)
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    nets.add(self.net_at(self.metals[layer], shape.dtext.x, shape.dtext.y))
        return nets

    def steered_from(self, name):
        """The one unlabelled net that the PMOS switches feeding port `name` also feed."""
        target = self.port_net(name)
        pairs = [{self.terminals[k]["net"] for k in f["diffs"]} for f in self.fingers
                 if f["conducts"] and f["type"] == "p"]
        feeders = {net for pair in pairs if target in pair for net in pair} - {target}
        others = {net for pair in pairs if pair & feeders for net in pair}
        others -= feeders | self.labelled_nets() | {target, None}
        if len(others) != 1:
            raise CurrentError(f"{self.cell.name}: {len(others)} unlabelled nets beside {name}'s switches, not one")
        return others.pop()

    def conducting_w_over_l(self, net, kind):
        return sum(t["weight"] for t in self.terminals if t["net"] == net and t["type"] == kind)


def inner_point(polygon):
    piece = polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)[0]
    return piece.bbox().center()


# =============================================================================
# The resistive network of one net
# =============================================================================

def tiles_of(region, layer):
    """Rectangles covering a merged region, each cut to about square."""
    step = int(round(METALS[layer][3] / 0.001))
    tiles = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            box = piece.bbox()
            width, height = box.width(), box.height()
            if width >= height:
                count = max(1, min(width // max(height, step), 400))
                edges = [box.left + width * k // count for k in range(count + 1)]
                tiles += [(edges[k], box.bottom, edges[k + 1], box.top) for k in range(count)]
            else:
                count = max(1, min(height // max(width, step), 400))
                edges = [box.bottom + height * k // count for k in range(count + 1)]
                tiles += [(box.left, edges[k], box.right, edges[k + 1]) for k in range(count)]
    return np.array(tiles, dtype=np.int64).reshape(-1, 4)


def touching(tiles):
    """Pairs of tiles sharing an edge: (i, j, length, vertical edge?, x or y of the edge, mid)."""
    pairs = []
    for axis in (0, 1):
        low, high = (0, 2) if axis == 0 else (1, 3)
        across_low, across_high = (1, 3) if axis == 0 else (0, 2)
        ends = defaultdict(list)
        for k, tile in enumerate(tiles):
            ends[tile[high]].append(k)
        for k, tile in enumerate(tiles):
            for m in ends.get(tile[low], ()):
                start = max(tile[across_low], tiles[m][across_low])
                stop = min(tile[across_high], tiles[m][across_high])
                if stop > start:
                    pairs.append((m, k, stop - start, axis == 0, tile[low], (start + stop) / 2))
    return pairs


def chord(tiles, axis, at, mid):
    """Metal across the flow through (at, mid): (start, stop) of the merged extent of the
    tiles that cover the line just beyond `at` and hold mid, the narrower of the two sides
    (where a narrow line meets a wide one, the narrow line's section carries the current)."""
    narrowest = None
    for offset in (-1, 1):
        if axis:
            cover = tiles[(tiles[:, 0] < at + offset) & (tiles[:, 2] > at + offset)][:, [1, 3]]
        else:
            cover = tiles[(tiles[:, 1] < at + offset) & (tiles[:, 3] > at + offset)][:, [0, 2]]
        cover = cover[np.argsort(cover[:, 0])]
        start = stop = None
        for low, high in cover:
            if stop is None or low > stop:
                if start is not None and start <= mid <= stop:
                    break
                start, stop = low, high
            else:
                stop = max(stop, high)
        if start is not None and start <= mid <= stop and \
                (narrowest is None or stop - start < narrowest[1] - narrowest[0]):
            narrowest = (start, stop)
    return narrowest if narrowest else (mid, mid)


def metal_rating(layer, length_um, line_um):
    _, narrow, up_to, minimum, per_um, _ = METALS[layer]
    if narrow and line_um <= up_to:
        return narrow * min(1.0, line_um / minimum) * length_um / line_um
    return per_um * length_um


def rail_shares(extraction, rail, code):
    """mA of each NMOS terminal on the DAC's vss at a code: a replica or dump finger carries
    its W/L share of vb's or dump's current, any other conducting finger one unit (the
    mirror's units and the iref and vbn diodes)."""
    vb = extraction.port_net("vb")
    steered = {vb: IREF_MA * (BASE_UNITS + code), extraction.steered_from("vb"): IREF_MA * (CODE_UNITS - code)}
    shares = defaultdict(float)
    for finger in extraction.fingers:
        nets = [extraction.terminals[k]["net"] for k in finger["diffs"]]
        if not finger["conducts"] or finger["type"] != "n" or rail not in nets:
            continue
        other = next((net for net in nets if net != rail), rail)
        milliamps = IREF_MA
        if other in steered:
            milliamps = steered[other] * finger["w_over_l"] / extraction.conducting_w_over_l(other, "n")
        on_rail = [k for k in finger["diffs"] if extraction.terminals[k]["net"] == rail]
        for k in on_rail:
            shares[k] += milliamps / len(on_rail)
    return shares


def net_ratio(extraction, name, current_ma, pmos_role, nmos_role, steered_from=None, codes=None):
    """Worst |current| / rating over the links of one net: (ratio, where, x, y, mA)."""
    if codes is None:
        flows = net_flows(extraction, name, current_ma, pmos_role, nmos_role, steered_from)
    else:
        rail = extraction.port_net(name)
        flows = [flow for code in codes for flow in
                 net_flows(extraction, name, current_ma, pmos_role, nmos_role, steered_from,
                           rail_shares(extraction, rail, code))]
    return max(flows, default=(0.0, "", 0.0, 0.0, 0.0))


def net_flows(extraction, name, current_ma, pmos_role, nmos_role, steered_from=None, shares=None):
    """(|current| / rating, where, x, y, mA) of every link of one net; shares, when given,
    are the mA of its terminals (by index in extraction.terminals) in place of the W/L law."""
    dbu = extraction.layout.dbu
    if steered_from:
        net, port = extraction.steered_from(steered_from), None
        circuit_net = extraction.l2n.netlist().circuit_by_name(extraction.cell.name).net_by_cluster_id(net)
    else:
        port = extraction.port(name)
        net = extraction.port_net(name)
        circuit_net = extraction.l2n.probe_net(extraction.metals[port[0]], kdb.DPoint(*port[1:]))

    # ---- nodes: metal tiles layer by layer, then the net's conducting diffusions
    by_layer, first, count = {}, {}, 0
    for layer in METALS:
        shapes = extraction.l2n.shapes_of_net(circuit_net, extraction.metals[layer], True)
        by_layer[layer], first[layer] = tiles_of(shapes, layer), count
        count += len(by_layer[layer])
    tiles = np.concatenate([by_layer[layer] for layer in METALS])
    indices = [k for k, t in enumerate(extraction.terminals) if t["net"] == net and t["weight"] > 0]
    terminals = [extraction.terminals[k] for k in indices]
    injection = np.zeros(count + len(terminals))
    for kind, role in (("p", pmos_role), ("n", nmos_role)):
        chosen = [k for k, t in enumerate(terminals) if t["type"] == kind]
        total = sum(terminals[k]["weight"] for k in chosen)
        if role and not chosen:
            raise CurrentError(f"{extraction.cell.name}: net {name} has no conducting {kind.upper()}MOS")
        for k in chosen:
            share = current_ma * terminals[k]["weight"] / total if role else 0.0
            if shares is not None:
                share = shares.get(indices[k], 0.0) if role else 0.0
            injection[count + k] = share if role == "out" else -share

    def tile_at(layer, x, y):
        block = by_layer[layer]
        hit = np.nonzero((block[:, 0] <= x) & (block[:, 2] >= x) & (block[:, 1] <= y) & (block[:, 3] >= y))[0]
        return first[layer] + int(hit[0]) if len(hit) else None

    port_node = 0 if port is None else tile_at(port[0], round(port[1] / dbu), round(port[2] / dbu))
    if port_node is None or not count:
        raise CurrentError(f"{extraction.cell.name}: net {name} has no metal under its port")

    # ---- links: (a, b, conductance, rating mA, label, x, y, cross-section)
    # A narrow line's rating holds for its whole cross-section, so the links that cross
    # one share it: their currents are summed there.
    links = []
    for layer in METALS:
        block = by_layer[layer]
        offset = first[layer]
        sheet = METALS[layer][5]
        for i, j, length, vertical, at, mid in touching(block):
            a, b = block[i], block[j]
            depth = ((a[2] - a[0]) + (b[2] - b[0])) / 2 if vertical else ((a[3] - a[1]) + (b[3] - b[1])) / 2
            length_um = length * dbu
            x, y = (at, mid) if vertical else (mid, at)
            section = None
            if length_um <= METALS[layer][2] + 1e-9:
                start, stop = chord(block, vertical, at, mid)
                if (stop - start) * dbu <= METALS[layer][2] + 1e-9:
                    section = (layer, vertical, at, start, stop)
            rating = metal_rating(layer, length_um, length_um) if section is None else \
                metal_rating(layer, (section[4] - section[3]) * dbu, (section[4] - section[3]) * dbu)
            links.append((offset + i, offset + j, length / (sheet * depth), rating,
                          METALS[layer][0], x * dbu, y * dbu, section))

    grouped = defaultdict(int)
    for cut_name, layer, below, above, per_cut, ohms in CUTS:
        shapes = extraction.l2n.shapes_of_net(circuit_net, extraction.cuts[layer], True)
        for polygon in shapes.each():
            centre = polygon.bbox().center()
            top = tile_at(above, centre.x, centre.y)
            if below is None:
                inside = [k for k, t in enumerate(terminals) if t["polygon"].inside(centre)]
                bottom = count + inside[0] if inside else None
            else:
                bottom = tile_at(below, centre.x, centre.y)
            if top is None or bottom is None:
                continue
            grouped[(cut_name, bottom, top)] += 1
    cut_rating = {name: (per_cut, ohms) for name, _, _, _, per_cut, ohms in CUTS}
    centres = np.concatenate([(tiles[:, :2] + tiles[:, 2:]) / 2 * dbu,
                              np.array([[inner_point(t["polygon"]).x * dbu, inner_point(t["polygon"]).y * dbu]
                                        for t in terminals]).reshape(-1, 2)])
    for (cut_name, bottom, top), cuts in grouped.items():
        per_cut, ohms = cut_rating[cut_name]
        x, y = centres[top]
        links.append((bottom, top, cuts / ohms, cuts * per_cut, f"{cut_name} x{cuts}", x, y, None))

    # ---- solve with the port held at 0 V; the port takes the balance
    nodes = count + len(terminals)
    if port is None and abs(injection.sum()) > 1e-9:
        raise CurrentError(f"{extraction.cell.name}: net {name} has no port to take {injection.sum():.3f} mA")
    injection[port_node] -= injection.sum()
    a = np.array([link[0] for link in links], dtype=int)
    b = np.array([link[1] for link in links], dtype=int)
    g = np.array([link[2] for link in links])
    graph = coo_matrix((np.ones(len(links)), (a, b)), shape=(nodes, nodes))
    _, component = connected_components(graph, directed=False)
    island = component != component[port_node]
    if np.any(np.abs(injection[island]) > 0):
        raise CurrentError(f"{extraction.cell.name}: net {name} has a conducting device not reached from its port")
    keep = np.nonzero(~island)[0]
    index = -np.ones(nodes, dtype=int)
    index[keep] = np.arange(len(keep))
    laplacian = coo_matrix((np.concatenate([g, g, -g, -g]),
                            (np.concatenate([index[a], index[b], index[a], index[b]]),
                             np.concatenate([index[a], index[b], index[b], index[a]]))),
                           shape=(len(keep), len(keep))).tocsr()
    ground = index[port_node]
    free = np.array([k for k in range(len(keep)) if k != ground])
    voltage = np.zeros(len(keep))
    if len(free):
        voltage[free] = spsolve(laplacian[free][:, free].tocsc(), injection[keep][free])

    flows, sections = [], defaultdict(lambda: [0.0, 0.0, None])
    for (i, j, conductance, rating, label, x, y, section) in links:
        if island[i] or island[j]:
            continue
        flow = conductance * (voltage[index[i]] - voltage[index[j]])
        if section is None:
            flows.append((abs(flow) / rating, label, x, y, abs(flow)))
        else:
            sections[section][0] += flow
            sections[section][1] = rating
            sections[section][2] = (label, x, y)
    for (layer, vertical, at, start, stop), (flow, rating, (label, x, y)) in sections.items():
        middle = (start + stop) / 2 * dbu
        x, y = (at * dbu, middle) if vertical else (middle, at * dbu)
        flows.append((abs(flow) / rating, label, x, y, abs(flow)))
    return flows


def cell_ratios(extractions):
    """{(cell, net): (ratio, where, x, y, mA)} for every listed net of the given cells."""
    core_ma = None
    if "lna_core" in extractions:
        if "bias_dac" not in extractions:
            raise CurrentError("the core's current follows the DAC's replica: give bias_dac's GDS too")
        dac, core = extractions["bias_dac"], extractions["lna_core"]
        replica = dac.conducting_w_over_l(dac.port_net(REPLICA[1]), "n")
        device = core.conducting_w_over_l(core.port_net(CORE_DEVICE[1]), "n")
        if not replica or not device:
            raise CurrentError("no conducting replica on the DAC's vb or M1 on the core's ls")
        core_ma = IDAC_MA * device / replica
    ratios = {}
    for cell_name, extraction in extractions.items():
        for name, (law, *roles) in NETS[cell_name].items():
            ratios[(cell_name, name)] = (law(core_ma),) + net_ratio(extraction, name, law(core_ma), *roles)
    return ratios


def extract(layout, cell):
    return Extraction(layout, cell)


def listed(cell_name):
    return cell_name in NETS


if __name__ == "__main__":
    import sys
    found = {}
    for path in sys.argv[1:]:
        layout = kdb.Layout()
        layout.read(path)
        name = path.rsplit("/", 1)[-1].split(".")[0]
        found[name] = extract(layout, layout.cell(name))
    for (cell_name, name), (current, ratio, where, x, y, flow) in cell_ratios(found).items():
        print(f"{cell_name} {name}: {current:.3f} mA, worst {ratio:.3f} ({where} at {x:.2f}, {y:.2f}: {flow:.3f} mA)")

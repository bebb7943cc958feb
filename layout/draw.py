# ---------------------------------------------------------------------------------------
# draw.py  shared klayout.db helpers for the drawn cells
# ---------------------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# ---- layers -----------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),   "GatPoly":   (5, 0),   "Cont":      (6, 0),   "pSD":       (14, 0),
    "Metal1":    (8, 0),   "Via1":      (19, 0),  "Metal2":    (10, 0),  "Via2":      (29, 0),
    "Metal3":    (30, 0),  "Via3":      (49, 0),  "Metal4":    (50, 0),  "Via4":      (66, 0),
    "Metal5":    (67, 0),  "TopVia1":   (125, 0), "TopMetal1": (126, 0), "TopVia2":   (133, 0),
    "TopMetal2": (134, 0), "NWell":     (31, 0),  "MIM":       (36, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
LABEL_DATATYPE = 25

# cut size, cut space in arrays, enclosure by the metal below and above (um)
CUTS = {
    "Via1":    (0.19, 0.29, 0.05, 0.05),
    "Via2":    (0.19, 0.29, 0.05, 0.05),
    "Via3":    (0.19, 0.29, 0.05, 0.05),
    "Via4":    (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}
CUT_BETWEEN = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
               ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4",
               ("Metal5", "TopMetal1"): "TopVia1", ("TopMetal1", "TopMetal2"): "TopVia2"}


# ---- netlist reading --------------------------------------------------------------------
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![A-Za-z_0-9.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpf])?[a-z]*",
                    re.IGNORECASE)


def spice_number(text):
    """Python expression for a SPICE value or expression: 1.5p -> (1.5e-12)."""
    def swap(match):
        value = float(match.group(1) + (match.group(2) or ""))
        scale = SUFFIX.get((match.group(3) or "").lower(), 1.0)
        return repr(value * scale)
    return NUMBER.sub(swap, text.strip().strip("{}").strip("'"))


def evaluate(text, params):
    names = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs,
             "min": min, "max": max, "pi": math.pi}
    names.update(params)
    return float(eval(spice_number(text), {"__builtins__": {}}, names))


def assignments(text):
    """name=value pairs of a .param or device line, braces kept whole."""
    return re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", text)


class Device:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    def __repr__(self):
        return f"Device({self.name}, {self.nodes}, {self.model}, {self.params})"


def read_subckt(path, cell):
    """Ports, evaluated .params and X devices of one subcircuit, globals included."""
    lines, joined = Path(path).read_text().splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    params, devices, ports, inside, found = {}, {}, None, False, False
    for line in joined:
        text = line.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        low = text.lower()
        if low.startswith(".subckt"):
            words = text.split()
            inside = words[1] == cell
            if inside:
                found = True
                ports = [w for w in words[2:] if "=" not in w]
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if low.startswith(".param"):
            for name, value in assignments(text[6:]):
                params[name] = evaluate(value, params)
        elif inside and low.startswith("x"):
            head = re.split(r"\s+\w+\s*=", text, maxsplit=1)[0].split()
            values = {name: evaluate(value, params) for name, value in assignments(text[len(" ".join(head)):])}
            devices[head[0]] = Device(head[0], head[1:-1], head[-1], values)
    if not found:
        raise ValueError(f"{path}: no subcircuit {cell}")
    return ports, params, devices


# ---- layout set-up and shapes ----------------------------------------------------------
def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(name)


def layer(layout, name, datatype=None):
    number, kind = LAYERS[name]
    return layout.layer(number, kind if datatype is None else datatype)


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def um(value):
    """Kit PCell size string: 2.05 -> '2.05u'."""
    return f"{snap(value):g}u"


def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} {params} was not created")
    return cell


def place(top, child, x, y, rotation=0, mirror=False):
    trans = db.DCplxTrans(1.0, rotation, mirror, db.DVector(x, y))
    return top.insert(db.DCellInstArray(child.cell_index(), trans))


def box(cell, name, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def cuts(cell, cut, x1, y1, x2, y2):
    """An array of cuts centred in the box (the box is the cut region, enclosure excluded)."""
    size, space, _, _ = CUTS[cut]
    pitch = size + space
    columns = max(1, int((x2 - x1 + space) / pitch + 1e-6))
    rows = max(1, int((y2 - y1 + space) / pitch + 1e-6))
    left = snap((x1 + x2) / 2 - (columns * pitch - space) / 2)
    bottom = snap((y1 + y2) / 2 - (rows * pitch - space) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = round(left + i * pitch, 3), round(bottom + j * pitch, 3)
            box(cell, cut, x, y, round(x + size, 3), round(y + size, 3))


def stack(cell, bottom, top, x1, y1, x2, y2):
    """Metal from bottom to top over one box, with cut arrays between each pair.
    The box must leave room for the widest enclosure on the upper metals."""
    names = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for name in names:
        box(cell, name, x1, y1, x2, y2)
    for lower, upper in zip(names, names[1:]):
        cut = CUT_BETWEEN[(lower, upper)]
        _, _, below, above = CUTS[cut]
        margin = max(below, above)
        cuts(cell, cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin)


def label(cell, name, x, y, text):
    """Port label: a text on the metal's layer, datatype 25, in the top cell."""
    cell.shapes(layer(cell.layout(), name, LABEL_DATATYPE)).insert(db.DText(text, snap(x), snap(y)))


def bbox(cell):
    return cell.dbbox()


def write(layout, cell, path):
    path = ROOT / path
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path

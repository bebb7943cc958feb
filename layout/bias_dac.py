# ---------------------------------------------------------------------------------------
# bias_dac.py  bias mirror and 5-bit current DAC, drawn
# ---------------------------------------------------------------------------------------
# Run from the project root: $PYTHON_EXE layout/bias_dac.py (writes build/gds/bias_dac.gds).
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import box, cuts, label, new_layout, pcell, place, read_subckt, um, write  # noqa: E402

ports, _, dev = read_subckt(Path(__file__).resolve().parent.parent / "ip/bias_dac.sp", "bias_dac")
layout, top = new_layout("bias_dac")


# ---- sizes from the netlist --------------------------------------------------------------
def finger(name):
    """Finger width and length (um) of a netlist device."""
    device = dev[name]
    return device.params["w"] / device.params["ng"] * 1e6, device.params["l"] * 1e6


UNIT_W, UNIT_L = finger("XU1")          # PMOS unit source
MIRROR_W, MIRROR_L = finger("XMNR")     # NMOS mirror unit
_, SWITCH_L = finger("XS0N")            # steering switch length
GROUPS = {"XU0": "dbase", "XU1": "d0", "XU2": "d1", "XU4": "d2", "XU8": "d3", "XUG": "d4"}
units = {net: int(dev[name].params["ng"]) for name, net in GROUPS.items()}
units["vgp"] = int(dev["XMPR"].params["ng"])
assert finger("XMPR") == (UNIT_W, UNIT_L) and all(finger(n) == (UNIT_W, UNIT_L) for n in GROUPS)
assert int(dev["XMNA"].params["ng"]) == 8 and finger("XMNA") == finger("XMNB") == (MIRROR_W, MIRROR_L)


# ---- primitives ------------------------------------------------------------------------
class Mos:
    """A kit MOS PCell at (x, y): Activ from y to y + fw, strips and gates in x."""

    def __init__(self, kind, fw, l, ng, x, y):
        self.fw, self.l, self.ng, self.x, self.y = fw, l, ng, x, y
        self.pitch = l + 0.38                   # the PCell's finger pitch: strip 0.16, 0.11 to each gate
        self.width = 0.3 + ng * self.pitch
        place(top, pcell(layout, kind, w=um(fw * ng), l=um(l), ng=ng), x, y)

    def strip(self, k):
        return self.x + 0.15 + k * self.pitch

    def gate(self, j):
        return self.x + 0.34 + self.l / 2 + j * self.pitch

    @property
    def top(self):
        return self.y + self.fw


def via1(x, y, along="y"):
    """Via1 with its Metal1 pad; the Metal2 above is the caller's track or pad."""
    box(top, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if along == "y":
        box(top, "Metal1", x - 0.105, y - 0.225, x + 0.105, y + 0.225)
    else:
        box(top, "Metal1", x - 0.225, y - 0.105, x + 0.225, y + 0.105)


def via2(x, y):
    box(top, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(top, "Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    box(top, "Metal3", x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def stack(x, y):
    """Metal1 gate line or tap up to Metal3."""
    via1(x, y, along="x")
    via2(x, y)


def tie_stack(x, y):
    """Substrate tie strip up to Metal3 through two Via1 and two Via2 side by side."""
    box(top, "Metal2", x - 0.4, y - 0.25, x + 0.4, y + 0.25)
    box(top, "Metal3", x - 0.4, y - 0.25, x + 0.4, y + 0.25)
    cuts(top, "Via1", x - 0.35, y - 0.095, x + 0.35, y + 0.095)
    cuts(top, "Via2", x - 0.35, y - 0.095, x + 0.35, y + 0.095)


def head(x, edge, l, side):
    """Poly head and contact at one end of a gate; returns the contact's centre y."""
    half = min(max(l, 0.3), 1.0) / 2
    sign = 1 if side == "top" else -1
    box(top, "GatPoly", x - half, edge + sign * 0.10, x + half, edge + sign * 0.50)
    y = edge + sign * 0.30
    box(top, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    return y


def line(x1, x2, y):
    """Metal1 gate line over a row of heads."""
    box(top, "Metal1", x1, y - 0.08, x2, y + 0.08)


def track(x1, x2, y, width=0.3):
    box(top, "Metal2", x1, y - width / 2, x2, y + width / 2)


def spine(x, y1, y2, width=0.3):
    box(top, "Metal3", x - width / 2, y1 - 0.25, x + width / 2, y2 + 0.25)


def junction(x, y, side=1.0):
    """Metal2 to Metal3 pad with a 2 x 2 array of Via2."""
    box(top, "Metal2", x - side / 2, y - side / 2, x + side / 2, y + side / 2)
    box(top, "Metal3", x - side / 2, y - side / 2, x + side / 2, y + side / 2)
    cuts(top, "Via2", x - side / 2 + 0.1, y - side / 2 + 0.1, x + side / 2 - 0.1, y + side / 2 - 0.1)


def tap(kind, x, y, w, l):
    place(top, pcell(layout, kind, w=um(w), l=um(l)), x, y)


def dummy_tie(m, j=0):
    """Dummy's gate to its own source strip (strip 0)."""
    y = head(m.gate(j), m.top, m.l, "top")
    box(top, "Metal1", m.strip(0) - 0.08, m.top - 0.3, m.gate(j) + 0.13, y + 0.08)


# ---- floorplan (um) ----------------------------------------------------------------------
# From the bottom: substrate ties and the NMOS mirror, the vb/dump/vbn diodes, the bit
# drivers, the steering switches and the PMOS array in one NWell with its ntaps.
WIDTH = 66.3
Y_TAPS = [0.0, 6.3, 12.6, 18.9]                  # ptap strips (vss)
Y_MIRROR = {"B": 1.3, "R": 7.6}
Y_DIODE = 13.9
Y_DRV_N, Y_DRV_P, Y_DRV_PAD = 20.2, 22.8, 22.0
Y_NTAP_DRV = 25.6
SWITCH = {"d4": "XS4N", "d3": "XS3N", "d2": "XS2N", "d1": "XS1N", "d0": "XS0N", "dbase": "XSB"}
switch_fw = {net: finger(name)[0] for net, name in SWITCH.items()}
Y_SWITCH = 27.8 + max(switch_fw.values()) / 2    # switch row's centre line
Y_ARRAY, ARRAY_PITCH_Y, ARRAY_PITCH_X = Y_SWITCH + max(switch_fw.values()) / 2 + 3.2, 9.0, 2.4
AX = 15.8                                        # array's left column
# vb and dump carry up to 41 and 31 units (0.54 and 0.41 mA at 125 C): Metal3 spines of
# 0.8 um and Metal2 tracks of 0.6 um (rated 1.6 and 1.2 mA), Via2 in arrays of 4 or 6
STEER_SPINE, STEER_TRACK = 0.8, 0.6
# vdd carries 51 units (0.68 mA at 125 C): a 2 um Metal4 strap over its Metal3 spine
VDD_STRAP = 2.0
# vss takes the same 0.68 mA back from the tie strips on two 0.6 um Metal3 spines
VSS_SPINE = 0.6
SPINE = {                                        # Metal3 verticals
    "vgp": 24.0, "vb": 16.2, "dump": 19.6, "iref": 34.0, "vbp": 7.3, "vbn": 11.0,
    "vss_left": 1.0, "vdd": 14.3,
}

# switch groups left to right, each over its own bit's drivers; d spines between bn and bp
SWITCH_X, x = {}, 14.0
for net, name in SWITCH.items():
    ng = 2 * int(dev[name].params["ng"]) if net != "dbase" else int(dev[name].params["ng"])
    drivers = 0.0 if net == "dbase" else (4.6 if dev[f"XI{net[1]}N"].params["ng"] == 2 else 3.6)
    SWITCH_X[net] = x
    if net == "dbase":
        SPINE["vss"], SPINE["dbase"] = x + 0.6, x + 1.6
    else:
        first, second = 0.3 + 0.66, 0.3 + (2.3 if drivers > 4 else 1.8) + 0.66
        SPINE[net] = x + (first + second) / 2
    x += max(0.3 + ng * (SWITCH_L + 0.38), drivers) + 1.2
switch_right = x - 1.2

# ---- substrate ties ----------------------------------------------------------------------
for y in Y_TAPS:
    tap("ptap1", 0.0, y, WIDTH, 0.78)
    tie_stack(SPINE["vss"], y + 0.39)
    tie_stack(SPINE["vss_left"], y + 0.39)
spine(SPINE["vss_left"], Y_TAPS[0] + 0.39, Y_TAPS[-1] + 0.39, VSS_SPINE)

# ---- NMOS mirror: two rows of seven, the diode and vbp's unit in the centre column -------
# Row R: D A A R A A D, row B: D A A B A A D. The eight A units sit symmetric about the
# centre; their ends are dummies. Sources drop to the ptap below each row.
MIRROR_TRACK = {"iref": 0.8, "vgp": 2.0, "vbp": 3.2}
mirror_pitch = 9.6
for row, centre_net in (("B", "vbp"), ("R", "iref")):
    y0 = Y_MIRROR[row]
    plan = ["dummy", "vgp", "vgp", centre_net, "vgp", "vgp", "dummy"]
    gates = []
    for c, net in enumerate(plan):
        m = Mos("nmos", MIRROR_W, MIRROR_L, 1, c * mirror_pitch, y0)
        for k in (0, 1) if net == "dummy" else (0,):
            box(top, "Metal1", m.strip(k) - 0.08, y0 - 0.9, m.strip(k) + 0.08, y0 + 0.1)
        if net == "dummy":
            dummy_tie(m)
            continue
        via1(m.strip(1), y0 + MIRROR_TRACK[net])
        head(m.gate(0), m.top, m.l, "top")
        gates.append(m.gate(0))
    line(gates[0] - 0.13, gates[-1] + 0.13, y0 + MIRROR_W + 0.30)
    stack(SPINE["iref"], y0 + MIRROR_W + 0.30)
    for net in ("vgp", centre_net):
        track(0.0, WIDTH, y0 + MIRROR_TRACK[net])
        via2(SPINE[net], y0 + MIRROR_TRACK[net])
spine(SPINE["iref"], Y_MIRROR["B"] + MIRROR_W + 0.30, Y_MIRROR["R"] + MIRROR_W + 0.30)
label(top, "Metal3", SPINE["iref"], Y_MIRROR["R"] + 2.0, "iref")

# ---- vbn diode ---------------------------------------------------------------------------
d = dev["XMVBN"]
fw, l = finger("XMVBN")
m = Mos("nmos", fw, l, int(d.params["ng"]), 10.0, Y_DIODE)
box(top, "Metal1", m.strip(0) - 0.08, Y_DIODE - 0.9, m.strip(0) + 0.08, Y_DIODE + 0.1)
via1(m.strip(1), Y_DIODE + 1.5)
y = head(m.gate(0), m.top, l, "top")
line(min(m.gate(0), SPINE["vbn"]) - 0.13, max(m.gate(0), SPINE["vbn"]) + 0.13, y)
track(10.0, max(10.0 + m.width, SPINE["vbn"] + 0.15), Y_DIODE + 1.5)
via2(SPINE["vbn"], Y_DIODE + 1.5)
stack(SPINE["vbn"], y)

# ---- replica (vb) and dump diodes, drawn as M1's fingers ----------------------------------
# M1's finger (2 um x 0.13 um) at its pitch and orientation, with a shorted dummy finger at
# each end and source strips at both ends, as M1's row. Dummies tie to the end strips above
# the row; the real gates' heads reach higher, to a gate line clear of those ties. Drains
# go up on Via1 columns to a Metal2 plate that meets the spine through six Via2.
DUMMIES = 1
Y_PLATE = (Y_DIODE + 0.25, Y_DIODE + 1.75)
for name, net, x in (("XMD", "vb", 14.6), ("XMDD", "dump", 18.6)):
    fw, l = finger(name)
    ng = int(dev[name].params["ng"])
    assert ng % 2 == 0, f"{name}: an odd finger count leaves no source strip at one end"
    total = ng + 2 * DUMMIES
    m = Mos("nmos", fw, l, total, x, Y_DIODE)
    drains = [m.strip(k) for k in range(DUMMIES + 1, total - DUMMIES, 2)]
    for k in range(total + 1):
        if m.strip(k) not in drains:
            box(top, "Metal1", m.strip(k) - 0.08, Y_DIODE - 0.9, m.strip(k) + 0.08, Y_DIODE + 0.1)
    for j, first, last in ((0, 0, DUMMIES), (total - DUMMIES, total - DUMMIES, total)):
        for g in range(j, j + DUMMIES):
            head(m.gate(g), m.top, l, "top")
        box(top, "Metal1", m.strip(first) - 0.08, m.top - 0.3, m.strip(last) + 0.08, m.top + 0.38)
    gate_y = m.top + 0.7
    for g in range(DUMMIES, total - DUMMIES):
        box(top, "GatPoly", m.gate(g) - 0.15, m.top + 0.1, m.gate(g) + 0.15, m.top + 0.9)
        box(top, "Cont", m.gate(g) - 0.08, gate_y - 0.08, m.gate(g) + 0.08, gate_y + 0.08)
    line(min(m.gate(DUMMIES), SPINE[net]) - 0.13, max(m.gate(total - DUMMIES - 1), SPINE[net]) + 0.13, gate_y)
    stack(SPINE[net], gate_y)
    for strip in drains:
        box(top, "Metal1", strip - 0.105, Y_PLATE[0] + 0.05, strip + 0.105, Y_PLATE[1] - 0.05)
        cuts(top, "Via1", strip - 0.095, Y_PLATE[0] + 0.15, strip + 0.095, Y_PLATE[1] - 0.15)
    left = min(drains[0] - 0.105, SPINE[net] - STEER_SPINE / 2)
    right = max(drains[-1] + 0.105, SPINE[net] + STEER_SPINE / 2)
    box(top, "Metal2", left, Y_PLATE[0], right, Y_PLATE[1])
    cuts(top, "Via2", SPINE[net] - STEER_SPINE / 2 + 0.05, Y_PLATE[0] + 0.05,
         SPINE[net] + STEER_SPINE / 2 - 0.05, Y_PLATE[1] - 0.05)

# ---- steering switches and their drivers --------------------------------------------------
# A group is one PCell of 2n fingers, strips vb d dump d vb ...: each pair shares its drain
# strip, the to-vb finger (gate bn) and the to-dump finger (gate bp) side by side. bn is
# contacted above the row, bp below. The base's always-on switch has gates at vss. Groups
# are centred on one line, so the vb, d and dump tracks run straight through the row.
SW_TRACK = {"vb": -1.4, "d": 0.0, "dump": 1.4}
for net, x in SWITCH_X.items():
    fw = switch_fw[net]
    ng = int(dev[SWITCH[net]].params["ng"]) * (1 if net == "dbase" else 2)
    m = Mos("pmos", fw, SWITCH_L, ng, x, Y_SWITCH - fw / 2)
    for k in range(ng + 1):
        if net == "dbase":
            strip_net = "vb" if k % 2 == 0 else "d"
        else:
            strip_net = {0: "vb", 1: "d", 2: "dump", 3: "d"}[k % 4]
        via1(m.strip(k), Y_SWITCH + SW_TRACK[strip_net])
    track(x, max(x + m.width, SPINE[net] + 0.15), Y_SWITCH + SW_TRACK["d"])
    via2(SPINE[net], Y_SWITCH + SW_TRACK["d"])
    if net == "dbase":
        ys = [head(m.gate(j), m.top, SWITCH_L, "top") for j in range(ng)]
        line(m.gate(0) - 0.13, max(m.gate(ng - 1), SPINE["vss"]) + 0.13, ys[0])
        stack(SPINE["vss"], ys[0])
        spine(SPINE["vss"], Y_TAPS[0] + 0.39, ys[0], VSS_SPINE)
        continue

    # bit driver: I (b -> bn) then J (bn -> bp), under the group
    bit = int(net[1])
    n_w, drv_l = finger(f"XI{bit}N")
    p_w, _ = finger(f"XI{bit}P")
    dng = int(dev[f"XI{bit}N"].params["ng"])
    assert finger(f"XJ{bit}N") == (n_w, drv_l) and finger(f"XJ{bit}P") == (p_w, drv_l)
    assert int(dev[f"XI{bit}P"].params["ng"]) == dng
    outs = []
    for stage, dx in (("I", 0.3), ("J", 0.3 + (2.3 if dng == 2 else 1.8))):
        xs = x + dx
        mn = Mos("nmos", n_w, drv_l, dng, xs, Y_DRV_N)
        mp = Mos("pmos", p_w, drv_l, dng, xs, Y_DRV_P)
        for k in range(0, dng + 1, 2):
            box(top, "Metal1", mn.strip(k) - 0.08, Y_TAPS[-1] + 0.5, mn.strip(k) + 0.08, Y_DRV_N + 0.1)
            box(top, "Metal1", mp.strip(k) - 0.08, mp.top - 0.1, mp.strip(k) + 0.08, Y_NTAP_DRV + 0.5)
        for j in range(dng):
            box(top, "GatPoly", mn.gate(j) - drv_l / 2, mn.top, mn.gate(j) + drv_l / 2, Y_DRV_P)
        box(top, "GatPoly", mn.gate(0) - 0.55, Y_DRV_PAD - 0.15, mn.gate(dng - 1) + drv_l / 2, Y_DRV_PAD + 0.15)
        cx = mn.gate(0) - 0.40
        box(top, "Cont", cx - 0.08, Y_DRV_PAD - 0.08, cx + 0.08, Y_DRV_PAD + 0.08)
        box(top, "Metal1", cx - 0.2, Y_DRV_PAD - 0.15, cx + 0.2, Y_DRV_PAD + 0.15)
        out = mn.strip(1)
        box(top, "Metal1", out - 0.08, Y_DRV_N, out + 0.08, mp.top)
        if stage == "I":
            label(top, "Metal1", cx, Y_DRV_PAD, f"b{bit}")
        else:
            box(top, "Metal1", outs[-1], Y_DRV_PAD - 0.08, cx, Y_DRV_PAD + 0.08)
        stack(out, Y_DRV_PAD)
        outs.append(out)
    bn, bp = outs
    spine(bn, Y_DRV_PAD, m.top + 0.30)
    spine(bp, Y_DRV_PAD, m.y - 0.30)

    # gate lines: bn above the row, bp below
    ng_to = {"top": [], "bottom": []}
    for j in range(ng):
        side = "top" if j % 4 in (0, 3) else "bottom"
        edge = m.top if side == "top" else m.y
        head(m.gate(j), edge, SWITCH_L, side)
        ng_to[side].append(m.gate(j))
    for side, xs, y, xv in (("top", ng_to["top"], m.top + 0.30, bn), ("bottom", ng_to["bottom"], m.y - 0.30, bp)):
        line(min(xs + [xv]) - 0.13, max(xs + [xv]) + 0.13, y)
        stack(xv, y)
for net in ("vb", "dump"):
    track(SWITCH_X["d4"], switch_right, Y_SWITCH + SW_TRACK[net], STEER_TRACK)
    junction(SPINE[net], Y_SWITCH + SW_TRACK[net])
    spine(SPINE[net], Y_PLATE[0] + 0.25, Y_SWITCH + SW_TRACK[net], STEER_SPINE)
label(top, "Metal3", SPINE["vb"], Y_DIODE + 4.0, "vb")

# ---- n-taps: the drivers' vdd rail, which also serves the switches -----------------------
tap("ntap1", 0.5, Y_NTAP_DRV, switch_right - 0.5, 1.0)
stack(SPINE["vdd"], Y_NTAP_DRV + 0.5)
VDD_DROPS = [Y_NTAP_DRV + 0.5]
label(top, "Metal4", SPINE["vdd"], Y_NTAP_DRV + 3.0, "vdd")
label(top, "Metal1", SPINE["vss_left"] + 3.0, Y_TAPS[0] + 0.39, "vss")

# ---- PMOS array: 41 unit sources and the reference diode's 8 units, 7 x 7 --------------
# Each group is point-symmetric about the centre unit (bit 0). The ring of dummies around it
# has gate, source and drain at vdd.
MAP = ["G8BRB8G",
       "RG4G2GR",
       "BG8R8GB",
       "GB414BG",
       "BG8R8GB",
       "RG2G4GR",
       "G8BRB8G"]
CODE = {"G": "d4", "8": "d3", "4": "d2", "2": "d1", "1": "d0", "B": "dbase", "R": "vgp"}
for net, count in units.items():
    assert sum(row.count(k) for row in MAP for k in CODE if CODE[k] == net) == count, net
for r in range(7):
    for c in range(7):
        assert MAP[r][c] == MAP[6 - r][6 - c], "not common-centroid"

ARRAY_TRACK = {"vdd": 0.6, "dbase": 1.5, "d0": 2.4, "d1": 3.3, "d2": 4.2, "d3": 5.1, "d4": 6.0, "vgp": 6.9}
array_right = AX + 8 * ARRAY_PITCH_X + 0.3 + UNIT_L + 0.38
ntap_left, ntap_right = AX - 2.0, array_right + 2.0      # outer edges of the side ntaps
array_top = Y_ARRAY + 8 * ARRAY_PITCH_Y + UNIT_W
for r in range(9):
    y0 = Y_ARRAY + r * ARRAY_PITCH_Y
    nets, gates = {"vdd"}, []
    for c in range(9):
        m = Mos("pmos", UNIT_W, UNIT_L, 1, AX + c * ARRAY_PITCH_X, y0)
        inner = 0 < r < 8 and 0 < c < 8
        net = CODE[MAP[r - 1][c - 1]] if inner else "vdd"
        via1(m.strip(0), y0 + ARRAY_TRACK["vdd"])
        via1(m.strip(1), y0 + ARRAY_TRACK[net])
        nets.add(net)
        if inner:
            head(m.gate(0), m.top, UNIT_L, "top")
            gates.append(m.gate(0))
        else:
            dummy_tie(m)
    for net in nets:
        x2 = max(array_right, SPINE.get(net, 0) + 0.15)
        if net == "vdd":
            track(ntap_left + 0.2, ntap_right - 0.2, y0 + ARRAY_TRACK[net])
            via1(ntap_left + 0.5, y0 + ARRAY_TRACK[net])
            via1(ntap_right - 0.5, y0 + ARRAY_TRACK[net])
            via2(SPINE["vdd"], y0 + ARRAY_TRACK[net])
            VDD_DROPS.append(y0 + ARRAY_TRACK[net])
        else:
            track(AX, x2, y0 + ARRAY_TRACK[net])
            via2(SPINE[net], y0 + ARRAY_TRACK[net])
    if gates:
        line(gates[0] - 0.13, gates[-1] + 0.13, y0 + UNIT_W + 0.30)
        stack(SPINE["vgp"], y0 + UNIT_W + 0.30)
tap("ntap1", ntap_left, Y_ARRAY, 1.0, array_top - Y_ARRAY)
tap("ntap1", ntap_right - 1.0, Y_ARRAY, 1.0, array_top - Y_ARRAY)
spine(SPINE["vdd"], Y_NTAP_DRV + 0.5, Y_ARRAY + 8 * ARRAY_PITCH_Y + ARRAY_TRACK["vdd"])
box(top, "Metal4", SPINE["vdd"] - VDD_STRAP / 2, VDD_DROPS[0] - 0.5, SPINE["vdd"] + VDD_STRAP / 2, VDD_DROPS[-1] + 0.5)
for y in VDD_DROPS:
    box(top, "Via3", SPINE["vdd"] - 0.095, y - 0.095, SPINE["vdd"] + 0.095, y + 0.095)
top_vgp = Y_ARRAY + 7 * ARRAY_PITCH_Y + UNIT_W + 0.30
spine(SPINE["vgp"], Y_MIRROR["B"] + MIRROR_TRACK["vgp"], top_vgp)
for net in ("d4", "d3", "d2", "d1", "d0", "dbase"):
    rows = [r for r in range(1, 8) if any(CODE[k] == net for k in MAP[r - 1])]
    spine(SPINE[net], Y_SWITCH + SW_TRACK["d"], Y_ARRAY + rows[-1] * ARRAY_PITCH_Y + ARRAY_TRACK[net])

# ---- vbn and vbp PMOS diodes, left of the array ------------------------------------------
P_TRACK = {"vdd": ARRAY_TRACK["vdd"], "vbp": 3.0, "vbn": 5.0}
pw, pl = finger("XMVBP")
assert finger("XMPN") == (pw, pl)
gates = []
for name, net, x in (("XMVBP", "vbp", 6.0), ("XMPN", "vbn", 9.6)):
    m = Mos("pmos", pw, pl, int(dev[name].params["ng"]), x, Y_ARRAY)
    via1(m.strip(0), Y_ARRAY + P_TRACK["vdd"])
    via1(m.strip(1), Y_ARRAY + P_TRACK[net])
    head(m.gate(0), m.top, pl, "top")
    gates.append(m.gate(0))
    p_right = x + m.width
line(gates[0] - 0.13, gates[-1] + 0.13, Y_ARRAY + pw + 0.30)
stack(SPINE["vbp"], Y_ARRAY + pw + 0.30)
track(6.0, ntap_left + 0.7, Y_ARRAY + P_TRACK["vdd"])
via1(ntap_left + 0.5, Y_ARRAY + P_TRACK["vdd"])
for net in ("vbp", "vbn"):
    track(6.0, p_right, Y_ARRAY + P_TRACK[net])
    via2(SPINE[net], Y_ARRAY + P_TRACK[net])
spine(SPINE["vbp"], Y_MIRROR["B"] + MIRROR_TRACK["vbp"], Y_ARRAY + pw + 0.30)
spine(SPINE["vbn"], Y_DIODE + 1.5, Y_ARRAY + P_TRACK["vbn"])
label(top, "Metal3", SPINE["vbp"], Y_DIODE + 4.0, "vbp")
label(top, "Metal3", SPINE["vbn"], Y_DIODE + 4.0, "vbn")

# ---- one NWell over every PMOS and n-tap ---------------------------------------------------
box(top, "NWell", 5.5, Y_DRV_P - 0.31, max(switch_right, ntap_right) + 0.5, array_top + 0.31)

# ---- every port labelled once, then written ----------------------------------------------
labels = sorted(shape.text_string for number in (8, 30, 50)
                for shape in top.shapes(layout.layer(number, 25)).each() if shape.is_text())
assert labels == sorted(ports), (labels, ports)
print(write(layout, top, "build/gds/bias_dac.gds"))

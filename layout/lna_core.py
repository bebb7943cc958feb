# ---------------------------------------------------------------------------------------
# lna_core.py  layout of the cascode LNA core
# ---------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
from draw import box, cuts, label, pcell, place, stack  # noqa: E402

CELL = "lna_core"
NETLIST = draw.ROOT / "ip/lna_core.sp"
OUTPUT = "build/gds/lna_core.gds"
MIM_AREA_MAX = 5625.0   # um2 a cap_cmim (MIM.g)
PLATES = {}             # MIM box -> its top plate (TopMetal1) box
DRAWN, LABELLED = set(), set()
GAP = 0.6               # um between wide metals of different nets (M1.f-M5.f)
GATE_M1 = 1.6           # um from the activ edge to the far side of a gate's Metal1 bar
GATE_ZONE = 3.6         # um from the activ edge to the far side of a gate's Metal2 strap
POST_W = 2.6            # um: a post takes two columns of TopVia1 (0.42 um cuts, 0.42 enclosure)
POST_PITCH = 9.0        # um between lg2's posts along M1's gate; ls's ribbons fill the rest
RFIN_W = 10.0           # um between Cdc and the rfin array's far side

ports, params, devices = draw.read_subckt(NETLIST, CELL)
layout, top = draw.new_layout(CELL)


def micron(value):
    return value * 1e6


def port(layer_name, x, y, name):
    label(top, layer_name, x, y, name)
    LABELLED.add(name)


def mim_side(name):
    device = devices[name]
    width, length = micron(device.params["w"]), micron(device.params["l"])
    if width * length > MIM_AREA_MAX:
        raise SystemExit(f"{name}: {width * length:.0f} um2 exceeds one MIM ({MIM_AREA_MAX:g} um2); split it in the netlist")
    return draw.snap(width, 0.01), draw.snap(length, 0.01)


def mim(name, x, y):
    """cap_cmim with its MIM's lower left corner at (x, y); returns the MIM box."""
    width, length = mim_side(name)
    DRAWN.add(name)
    cell = pcell(layout, "cmim", w=draw.um(width), l=draw.um(length))
    place(top, cell, x, y)
    plate = cell.dbbox_per_layer(draw.layer(layout, "TopMetal1"))
    PLATES[(x, y, x + width, y + length)] = (x + plate.left, y + plate.bottom, x + plate.right, y + plate.top)
    return x, y, x + width, y + length


def rppd(name, x, y):
    """Upright rppd with its body's lower left corner at (x, y); returns the body box."""
    device = devices[name]
    width, length = draw.snap(micron(device.params["w"]), 0.01), draw.snap(micron(device.params["l"]), 0.01)
    DRAWN.add(name)
    place(top, pcell(layout, "rppd", w=draw.um(width), l=draw.um(length)), x, y)
    return x, y, x + width, y + length


def via_pad(bottom, topmost, x, y):
    """Kit via stack centred at (x, y): small lower metals, full-width top metals."""
    place(top, pcell(layout, "via_stack", b_layer=bottom, t_layer=topmost, vn_columns=2, vn_rows=2), x, y)


def plate_vias(mim_box, x1, y1, x2, y2):
    """TopVia2 from a MIM's top plate to TopMetal2 over the overlap of a box and the plate."""
    plate = PLATES[mim_box]
    left, bottom = max(x1, plate[0]) + 0.5, max(y1, plate[1]) + 0.5
    right, upper = min(x2, plate[2]) - 0.5, min(y2, plate[3]) - 0.5
    cuts(top, "TopVia2", left, bottom, right, upper)


def finger_count(name):
    """Fingers of a device written as ng fingers, or as m copies of ng fingers."""
    params = devices[name].params
    return int(round(params["ng"] * params.get("m", 1)))


def mos(name, x, y, dummies):
    """One row of fingers with its activ's lower left corner at (x, y).
    Returns the finger width, the strips' and the gates' x centres."""
    device = devices[name]
    fingers = finger_count(name)
    finger = draw.snap(micron(device.params["w"]) / device.params["ng"], 0.01)
    total = fingers + 2 * dummies
    DRAWN.add(name)
    cell = pcell(layout, "nmos", w=draw.um(finger * total), l=draw.um(micron(device.params["l"])),
                 ng=total, model="sg13_lv_nmos")
    place(top, cell, x, y)
    strips = sorted({(s.bbox().left + s.bbox().right) / 2 * layout.dbu
                     for s in cell.shapes(draw.layer(layout, "Metal1")).each()})
    gates = sorted({(s.bbox().left + s.bbox().right) / 2 * layout.dbu
                    for s in cell.shapes(draw.layer(layout, "GatPoly")).each()})
    if len(strips) != total + 1 or len(gates) != total:
        raise SystemExit(f"{name}: the nmos PCell drew {len(strips)} strips and {len(gates)} gates for ng={total}")
    return finger, [x + s for s in strips], [x + g for g in gates]


def gate_bar(gates, y, x_left, x_right, side=1, metal2=True):
    """Poly bar beyond the activ edge at y (side 1 above, -1 below), contacted every finger
    and strapped on Metal1 (and Metal2) from x_left to x_right."""
    box(top, "GatPoly", gates[0] - 0.15, y + side * 0.18, gates[-1] + 0.15, y + side * 0.65)
    for gate in gates:
        box(top, "Cont", gate - 0.08, y + side * 0.37, gate + 0.08, y + side * 0.53)
    box(top, "Metal1", x_left, y + side * 0.27, x_right, y + side * 0.65)
    if metal2:
        box(top, "Metal2", x_left, y + side * 0.27, x_right, y + side * 0.65)
        cuts(top, "Via1", gates[0], min(y + side * 0.27, y + side * 0.65), gates[-1], max(y + side * 0.27, y + side * 0.65))


def strip_vias(strips, y, height):
    """Via1 down each strip, widened to enclose it."""
    for strip in strips:
        box(top, "Metal1", strip - 0.105, y, strip + 0.105, y + height)
        cuts(top, "Via1", strip - 0.095, y + 0.1, strip + 0.095, y + height - 0.1)


def drain_bus(strips, y, height):
    """Via1 down each strip, a Metal2 bus over the activ and Via2 up to Metal3."""
    strip_vias(strips, y, height)
    box(top, "Metal2", strips[0] - 0.3, y + 0.05, strips[-1] + 0.3, y + height - 0.05)
    box(top, "Metal3", strips[0] - 0.3, y + 0.05, strips[-1] + 0.3, y + height - 0.05)
    cuts(top, "Via2", strips[0], y + 0.1, strips[-1], y + height - 0.1)


def strips_down(strips, y, depth):
    for strip in strips:
        box(top, "Metal1", strip - 0.08, y - depth, strip + 0.08, y + 0.1)


def strips_up(strips, y, height):
    for strip in strips:
        box(top, "Metal1", strip - 0.08, y - 0.1, strip + 0.08, y + height)


def ptap(x1, y1, x2, y2):
    place(top, pcell(layout, "ptap1", w=draw.um(x2 - x1), l=draw.um(y2 - y1)), x1, y1)


def strap(bottom, topmost, metal_box, cut_box):
    """Metal from bottom to topmost over metal_box, with cut arrays only inside cut_box
    (so that straps which meet other straps put no cut beside another's)."""
    names = draw.METALS[draw.METALS.index(bottom):draw.METALS.index(topmost) + 1]
    for name in names:
        box(top, name, *metal_box)
    x1, y1, x2, y2 = cut_box
    for lower, upper in zip(names, names[1:]):
        cut = draw.CUT_BETWEEN[(lower, upper)]
        margin = max(draw.CUTS[cut][2:])
        cuts(top, cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin)


def gate_strap(gates, y, side, x_left, x_right):
    """Poly bar beyond the activ edge at y (side 1 above, -1 below), contacted every finger,
    under a Metal1 bar 1.3 um deep and a Metal2 strap from 0.6 to 3.6 um out, joined by
    two rows of Via1 along the whole bar: the fingers see the strap, not the bar's ends."""
    box(top, "GatPoly", gates[0] - 0.15, y + side * 0.18, gates[-1] + 0.15, y + side * 0.65)
    for gate in gates:
        box(top, "Cont", gate - 0.08, y + side * 0.37, gate + 0.08, y + side * 0.53)
    box(top, "Metal1", x_left, y + side * 0.27, x_right, y + side * GATE_M1)
    box(top, "Metal2", x_left, y + side * GAP, x_right, y + side * GATE_ZONE)
    cuts(top, "Via1", gates[0], y + side * (GAP + 0.05), gates[-1], y + side * (GATE_M1 - 0.05))


# ---- transistor rows -------------------------------------------------------------------
# M1 (matched): one row, a dummy finger at each end, source strips at both ends.
# M2 (cascode): one row of wide fingers, no dummies.
if finger_count("XM1") % 2:
    raise SystemExit("XM1: an odd finger count leaves the row without a source strip at one end")
pitch = 0.51
length1 = (finger_count("XM1") + 2) * pitch + 0.3
length2 = finger_count("XM2") * pitch + 0.3
centre = draw.snap(max(length1 / 2 + 1.95, length2 / 2) + 2.5)

# Below M1, from the ring up: the ls strap (over a ptap row that ties M1's body on its gate
# side), then the gate zone, where lg2's posts and ls's ribbons alternate, then the row.
y_ptap_low, y_strap, h_strap = 0.0, 2.0, 4.0
y_tie = y_strap + 1.5
y_zone = y_strap + h_strap + GAP
y1 = y_zone + GATE_ZONE
finger1, strips1, gates1 = mos("XM1", draw.snap(centre - length1 / 2), y1, dummies=1)
top1 = y1 + finger1
y_bar2 = top1 + 0.9
y2 = y_bar2 + 1.8
finger2, strips2, gates2 = mos("XM2", draw.snap(centre - length2 / 2), y2, dummies=0)
top2 = y2 + finger2
y_ptap_high = top2 + GATE_ZONE + GAP

x1_left, x1_right = strips1[0] - 0.15, strips1[-1] + 0.15
x2_left, x2_right = strips2[0] - 0.15, strips2[-1] + 0.15
ring_left = 0.0
ring_right = draw.snap(max(x1_right, x2_right) + 1.95 + 2.5)

# M1 nets: strip 0 and the two outer strips are ls, inner strips alternate ls, d1
source1 = [s for i, s in enumerate(strips1) if i == 0 or i == len(strips1) - 1 or i % 2 == 1]
drain1 = [s for i, s in enumerate(strips1) if 0 < i < len(strips1) - 1 and i % 2 == 0]
real1 = gates1[1:-1]
source2 = strips2[0::2]
drain2 = strips2[1::2]

# ---- M1: gate strap below the row, on the source side, so that lg2 wiring couples to ls
# (in parallel with Cex) and not to d1 (Miller). Design review E2: the gate was a Metal1 bar
# fed by one via stack at each end (7.3 ohm from lg2's pin to the fingers in Magic's rc
# extraction); now posts of Metal2-TopMetal1 every ~9 um take the Metal2 strap up to a
# TopMetal1/TopMetal2 bar along the whole row, each post's cuts in arrays (0.66 ohm, same
# extraction; runs/extraction-rc.md). A 6 um pitch read 0.52 ohm but 5 fF more lg2-ls and
# narrower ls ribbons.
gate_strap(real1, y1, -1, x1_left, x1_right)
zone = (y_zone, y_zone + GATE_ZONE - GAP)
span = x1_right - x1_left
posts = max(2, int(span // POST_PITCH))
post_x = [x1_left + (i + 0.5) * span / posts for i in range(posts)]
for x in post_x:
    strap("Metal2", "TopMetal1", (x - POST_W / 2, zone[0], x + POST_W / 2, zone[1]),
          (x - POST_W / 2, zone[0], x + POST_W / 2, zone[1]))
box(top, "TopMetal1", x1_left, zone[0], x1_right, zone[1])
box(top, "TopMetal2", x1_left, zone[0], x1_right, zone[1])
cuts(top, "TopVia2", x1_left + 0.5, zone[0] + 0.5, x1_right - 0.5, zone[1] - 0.5)

# ---- M1: sources up on Via1 to a Metal2-Metal5 plane over the row; ribbons of Metal3-Metal5
# between lg2's posts take it down to the ls strap (Metal2-Metal5)
strip_vias(source1, y1, finger1)
stack(top, "Metal2", "Metal5", x1_left - 0.5, y1, x1_right + 0.5, top1 - 0.05)
edges = [x1_left - 0.5] + [e for x in post_x for e in (x - POST_W / 2 - GAP, x + POST_W / 2 + GAP)] + [x1_right + 0.5]
for left, right in zip(edges[0::2], edges[1::2]):
    for name in ("Metal3", "Metal4", "Metal5"):
        box(top, name, left, y_strap + h_strap - 0.5, right, y1 + 0.5)
stack(top, "Metal2", "Metal5", x1_left - 0.5, y_strap, x1_right + 0.5, y_strap + h_strap)

# ---- M1: dummies tied to their outer source strips above the row
for dummy, outer, inner in ((gates1[0], strips1[0], strips1[1]), (gates1[-1], strips1[-2], strips1[-1])):
    box(top, "GatPoly", dummy - 0.15, top1 + 0.18, dummy + 0.15, top1 + 0.7)
    box(top, "Cont", dummy - 0.08, top1 + 0.37, dummy + 0.08, top1 + 0.53)
    box(top, "Metal1", outer - 0.08, top1 - 0.3, inner + 0.08, top1 + 0.63)

# ---- d1: M1's drain strips up to a bar that M2's source strips reach from above
strips_up(drain1, top1, y_bar2 - top1 + 0.1)
stack(top, "Metal1", "Metal2", min(x1_left, x2_left), y_bar2, max(x1_right, x2_right), y_bar2 + 1.2)
strips_down(source2, y2, y2 - (y_bar2 + 1.1))

# ---- M2: drain bus (ld); gate strap above the row, taken up to TopMetal2 in two arrays, one
# each side of ld's Metal3 riser, and on along TopMetal2 to Cg2's top plates (g2)
drain_bus(drain2, y2, finger2)
gate_strap(gates2, top2, 1, x2_left, x2_right)
g2_zone = (top2 + GAP, top2 + GATE_ZONE)
g2_end = ring_right - 1.0 - GAP
for left, right in ((x2_left, centre - 5.0 - GAP), (centre + 5.0 + GAP, g2_end)):
    strap("Metal2", "TopMetal2", (left, g2_zone[0], right, g2_zone[1]), (left, g2_zone[0], right, g2_zone[1]))
box(top, "Metal2", x2_left, g2_zone[0], g2_end, g2_zone[1])

# ---- substrate ring: ptap rows and columns, and a ptap row under the ls strap that ties
# M1's body on its gate side. Straps of Metal1-Metal5 on the columns and Metal1-Metal4 or
# Metal5 on the rows, broken only where Cex's Metal5 and ld's Metal3 cross; a vss pin on each
# column, so that Cg2's return (right) and Csh's (left) each have their own.
ptap(ring_left + 1.5, y_ptap_low, ring_right - 1.5, y_ptap_low + 1.0)
ptap(ring_left + 1.5, y_ptap_high, ring_right - 1.5, y_ptap_high + 1.0)
ptap(ring_left + 1.5, y_tie, ring_right - 1.5, y_tie + 1.0)
ptap(ring_left, y_ptap_low, ring_left + 1.0, y_ptap_high + 1.0)
ptap(ring_right - 1.0, y_ptap_low, ring_right, y_ptap_high + 1.0)
box(top, "Metal1", ring_left, y_tie + 0.1, ring_right, y_tie + 0.9)
for x in (ring_left, ring_right - 1.0):
    strap("Metal1", "Metal5", (x, y_ptap_low, x + 1.0, y_ptap_high + 1.0),
          (x, y_ptap_low, x + 1.0, y_ptap_high + 1.0))
inner = (ring_left + 1.3, ring_right - 1.3)
cex_half, ld_half = 4.0, 5.0
row_low = (y_ptap_low + 0.1, y_ptap_low + 0.9)
strap("Metal1", "Metal4", (ring_left, row_low[0], ring_right, row_low[1]), (inner[0], row_low[0], inner[1], row_low[1]))
for left, right in ((ring_left, centre - cex_half - GAP), (centre + cex_half + GAP, ring_right)):
    box(top, "Metal5", left, row_low[0], right, row_low[1])
    cuts(top, "Via4", max(left, inner[0]) + 0.05, row_low[0] + 0.05, min(right, inner[1]) - 0.05, row_low[1] - 0.05)
row_high = (y_ptap_high + 0.1, y_ptap_high + 0.9)
strap("Metal1", "Metal2", (ring_left, row_high[0], ring_right, row_high[1]), (inner[0], row_high[0], inner[1], row_high[1]))
box(top, "Metal4", ring_left, row_high[0], ring_right, row_high[1])
box(top, "Metal5", ring_left, row_high[0], ring_right, row_high[1])
cuts(top, "Via4", inner[0] + 0.05, row_high[0] + 0.05, inner[1] - 0.05, row_high[1] - 0.05)
for left, right in ((ring_left, centre - ld_half - GAP), (centre + ld_half + GAP, ring_right)):
    box(top, "Metal3", left, row_high[0], right, row_high[1])
    for cut in ("Via2", "Via3"):
        cuts(top, cut, max(left, inner[0]) + 0.05, row_high[0] + 0.05, min(right, inner[1]) - 0.05, row_high[1] - 0.05)
y_pin = (y_ptap_low + y_ptap_high + 1.0) / 2
port("Metal5", ring_left + 0.5, y_pin, "vss")
label(top, "Metal5", ring_right - 0.5, y_pin, "vss")

# ---- ld: M2's drain up to TopMetal2 above the ring
ld_y = y_ptap_high + 3.0
box(top, "Metal3", centre - ld_half, y2 + 0.05, centre + ld_half, ld_y + 1.0)
stack(top, "Metal3", "TopMetal2", centre - ld_half, ld_y - 1.0, centre + ld_half, ld_y + 1.0)

# ---- Cex below the ring: bottom plate on the ls strap, top plate on lg2
cex_side = mim_side("XCex")[0]
cex = mim("XCex", draw.snap(centre - cex_side / 2), y_ptap_low - 2.5 - cex_side)
box(top, "Metal5", centre - cex_half, cex[3], centre + cex_half, y_strap + 0.5)
port("Metal5", centre, y_strap + h_strap / 2, "ls")

# ---- lg2: TopMetal2 from the gate bar's middle down to Cex; the pin on the bar's middle
box(top, "TopMetal2", centre - cex_half, cex[1], centre + cex_half, zone[1])
plate_vias(cex, centre - cex_half, cex[1], centre + cex_half, cex[3])
port("TopMetal2", centre, (zone[0] + zone[1]) / 2, "lg2")

# ---- input network left of the ring: Csh, Cdc, Rfeed. rfin enters on TopMetal2 over an
# array of TopVia2 and TopVia1 onto a Metal5 plate that overlaps Cdc's bottom plate along
# its side (design review E2: a single stack here put 3.5 ohm in series with the source)
csh_side = mim_side("XCsh")[0]
csh = mim("XCsh", -6.0 - csh_side, y_strap)
box(top, "Metal5", csh[2], y_strap, ring_left + 1.0, y_strap + h_strap)
cdc_side = mim_side("XCdc")[0]
cdc = mim("XCdc", csh[0] - 4.0 - RFIN_W - cdc_side, y_strap - 8.0)
rfin_box = (cdc[2] + 2.0, y_strap - 3.0, cdc[2] + 2.0 + RFIN_W - 2.0, y_strap + 5.0)
strap("Metal5", "TopMetal2", rfin_box, rfin_box)
box(top, "Metal5", cdc[2] - 0.5, rfin_box[1], rfin_box[2], rfin_box[3])
box(top, "TopMetal2", rfin_box[0], min(rfin_box[1], csh[1]), csh[2], max(rfin_box[3], csh[3]))
plate_vias(csh, csh[0], csh[1], csh[2], csh[3])
port("TopMetal2", (rfin_box[0] + rfin_box[2]) / 2, (rfin_box[1] + rfin_box[3]) / 2, "rfin")

feed = rppd("XRfeed", csh[0] + 1.0, csh[3] + 6.0)
lg1_y = feed[1] - 1.2
box(top, "Metal1", feed[0] + 0.1, lg1_y, feed[2] - 0.1, feed[1] - 0.13)
via_pad("Metal1", "TopMetal2", (feed[0] + feed[2]) / 2, lg1_y)
box(top, "TopMetal2", cdc[0] + 2.0, lg1_y - 1.0, (feed[0] + feed[2]) / 2 + 1.0, lg1_y + 1.0)
box(top, "TopMetal2", cdc[0] + 2.0, cdc[1] + 2.0, cdc[2] - 2.0, cdc[3] - 2.0)
plate_vias(cdc, cdc[0] + 2.0, cdc[1] + 2.0, cdc[2] - 2.0, cdc[3] - 2.0)
port("TopMetal2", cdc[0] + 4.0, lg1_y, "lg1")
port("Metal1", (feed[0] + feed[2]) / 2, feed[3] + 0.28, "vb")

# ---- Cg2 right of the ring: bottom plates on vss through Metal5 as tall as the ring's
# column, top plates on g2
cg2a = mim("XCg2a", ring_right + 4.0, y_ptap_low + 0.6)
cg2b = mim("XCg2b", cg2a[2] + 2.0, y_ptap_low + 0.6)
box(top, "Metal5", ring_right - 1.0, y_ptap_low, cg2a[0], y_ptap_high + 1.0)
box(top, "Metal5", cg2a[2], cg2a[1], cg2b[0], cg2a[3])
g2_y = g2_zone[0] + 1.0
box(top, "TopMetal2", x2_left, g2_zone[0], cg2b[2] - 1.0, g2_zone[1])
box(top, "TopMetal2", ring_right, g2_zone[0], cg2b[2] - 1.0, g2_zone[0] + 6.0)
plate_vias(cg2a, cg2a[0], g2_zone[0], cg2a[2], g2_zone[0] + 6.0)
plate_vias(cg2b, cg2b[0], g2_zone[0], cg2b[2] - 1.0, g2_zone[0] + 6.0)
# ---- Ctap above the ring: top plate ld, bottom plate rfout
ctap_side = mim_side("XCtap")[0]
# kept clear of Cg2's bottom plates on the right, and still under ld's riser at the centre
ctap_x = min(centre - ctap_side / 2, cg2a[0] - 5.0 - ctap_side)
if ctap_x + ctap_side < centre + 6.0:
    raise SystemExit(f"{CELL}: Ctap ({ctap_side:.1f} um) no longer fits between the centre and Cg2")
ctap = mim("XCtap", draw.snap(ctap_x), ld_y + 3.0)
box(top, "TopMetal2", centre - 5.0, ld_y - 1.0, centre + 5.0, ctap[3] - 1.0)
plate_vias(ctap, centre - 5.0, ctap[1], centre + 5.0, ctap[3] - 1.0)
box(top, "Metal5", ctap[0] - 4.0, ctap[1] + 20.0, ctap[0] - 0.5, ctap[1] + 24.0)
port("Metal5", ctap[0] - 2.0, ctap[1] + 22.0, "rfout")

# ---- tank above Cg2: Ct (ld to vdd), Rt (ld to vdd), Rg2 (vdd to g2)
tank_y = cg2a[3] + 8.0
ct = mim("XCt", cg2a[0], tank_y)
rt = rppd("XRt", ct[2] + 5.0, tank_y)
rg2 = rppd("XRg2", cg2b[2] - 4.0, tank_y)
ld_bar = tank_y - 4.0
box(top, "TopMetal2", centre + 3.0, ld_bar - 1.0, (rt[0] + rt[2]) / 2 + 1.0, ld_bar + 1.0)
box(top, "TopMetal2", centre + 3.0, ld_bar - 1.0, centre + 5.0, ctap[3] - 1.0)
box(top, "TopMetal2", ct[0] + 1.0, ld_bar - 1.0, ct[2] - 1.0, ct[3] - 1.0)
plate_vias(ct, ct[0] + 1.0, ct[1], ct[2] - 1.0, ct[3] - 1.0)
box(top, "Metal1", rt[0] + 0.1, ld_bar, rt[2] - 0.1, rt[1] - 0.13)
via_pad("Metal1", "TopMetal2", (rt[0] + rt[2]) / 2, ld_bar)
port("TopMetal2", ct[0] + 2.0, ld_bar, "ld")

vdd_y = max(rt[3], rg2[3], ct[3]) + 2.0
box(top, "Metal1", rt[0] + 0.1, rt[3] + 0.13, rt[2] - 0.1, vdd_y + 1.0)
box(top, "Metal1", rg2[0] + 0.1, rg2[3] + 0.13, rg2[2] - 0.1, vdd_y + 1.0)
stack(top, "Metal1", "Metal5", rt[0] + 0.1, vdd_y - 1.0, rt[2] - 0.1, vdd_y + 1.0)
stack(top, "Metal1", "Metal5", rg2[0] - 0.5, vdd_y - 1.0, rg2[2] + 0.5, vdd_y + 1.0)
box(top, "Metal5", ct[0], vdd_y - 1.0, rg2[2] + 0.5, vdd_y + 1.0)
box(top, "Metal5", ct[0] - 0.6, ct[3], ct[2] + 0.6, vdd_y)
port("Metal5", (ct[2] + rt[0]) / 2, vdd_y, "vdd")

g2_riser = (rg2[0] + rg2[2]) / 2
box(top, "Metal1", rg2[0] + 0.1, tank_y - 1.6, rg2[2] - 0.1, rg2[1] - 0.13)
via_pad("Metal1", "TopMetal2", g2_riser, tank_y - 1.6)
box(top, "TopMetal2", g2_riser - 1.0, g2_y - 1.0, g2_riser + 1.0, tank_y - 1.6)

# ---- every device drawn, every port labelled
if DRAWN != set(devices) or LABELLED != set(ports):
    raise SystemExit(f"{CELL}: not drawn {sorted(set(devices) - DRAWN)}, not labelled {sorted(set(ports) - LABELLED)}")
print(f"{CELL}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um -> {draw.write(layout, top, OUTPUT)}")

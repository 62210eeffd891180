# ============================================================================
# boglpf_erramp.py  two-stage Miller error amplifier from SG13G2 PCells
# ============================================================================
# Run as: klayout -zz -r layout/boglpf_erramp.py -rd out=FILE.gds, with
# KLAYOUT_PATH pointing at the kit's klayout folder so that SG13_dev loads.

import pya

OUT = globals().get("out", "build/layout/boglpf_erramp.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "Metal2.label": (10, 25), "Metal3.label": (30, 25), "TopMetal2.label": (134, 25),
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}

top = layout.create_cell("boglpf_erramp")


def rect(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def place(master, x, y):
    top.insert(pya.DCellInstArray(master.cell_index(), pya.DTrans(x, y)))


def label(layer, net, x, y):
    top.shapes(LAYER[layer + ".label"]).insert(pya.DText(net, pya.DTrans(x, y)))


# ----------------------------------------------------------------------------
# Via stacks
# ----------------------------------------------------------------------------
def via1(x, y):
    rect("Metal1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)
    square("Via1", x, y, 0.095)
    square("Metal2", x, y, 0.2)


def via2(x, y):
    square("Metal2", x, y, 0.2)
    square("Via2", x, y, 0.095)
    square("Metal3", x, y, 0.2)


def via3(x, y):
    square("Metal3", x, y, 0.2)
    square("Via3", x, y, 0.095)
    square("Metal4", x, y, 0.2)


def gate_contact(x, y):
    square("GatPoly", x, y, 0.15)
    square("Cont", x, y, 0.08)
    square("Metal1", x, y, 0.17)


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
# Contact columns and poly fingers of the kit's hv MOS PCells sit at a pitch
# of L + 0.38 um. Even columns are the sources, odd columns the drains.
class Mos:
    def __init__(self, kind, w, l, ng, x, y):
        place(layout.create_cell(kind, "SG13_dev", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": ng}), x, y)
        pitch = l + 0.38
        self.x, self.y, self.l = x, y, l
        self.top = y + w / ng
        self.right = x + 0.30 + ng * pitch
        self.columns = [x + 0.15 + pitch * k for k in range(ng + 1)]
        self.fingers = [x + 0.34 + pitch * k for k in range(ng)]

    @property
    def sources(self):
        return self.columns[0::2]

    @property
    def drains(self):
        return self.columns[1::2]

    def centres(self):
        return [left + self.l / 2 for left in self.fingers]

    def bar(self, side, contacts, left=None):
        """Poly bar joining every finger beyond the Activ, contacted at x."""
        y = self.top + 0.37 if side == "top" else self.y - 0.37
        x1 = self.fingers[0] if left is None else left
        rect("GatPoly", x1, y - 0.19, self.fingers[-1] + self.l, y + 0.19)
        for x in contacts:
            gate_contact(x, y)
        return y


def strap(columns, y):
    for x in columns:
        via1(x, y)


def track(net_y, x1, x2, width=1.0):
    rect("Metal2", x1, net_y - width / 2, x2, net_y + width / 2)


# ----------------------------------------------------------------------------
# Mirror load: 2 x 2 common-centroid quad
# ----------------------------------------------------------------------------
# Each side is a two-device stack, and the quad crosses the sides, so the
# mirror side (xnmt over xnmb) and the stage side (xnst over xnsb) share one
# centroid. The four gates are all on the mirror node, so both poly bars face
# the channel between the rows under one Metal1 band.
N2_Y, N1_Y = 1.8, 11.0
N_LEFT, N_RIGHT = 0.0, 49.0
xnsb = Mos("nmosHV", 28, 11.2, 4, N_LEFT, N2_Y)
xnmb = Mos("nmosHV", 28, 11.2, 4, N_RIGHT, N2_Y)
xnmt = Mos("nmosHV", 28, 11.2, 4, N_LEFT, N1_Y)
xnst = Mos("nmosHV", 28, 11.2, 4, N_RIGHT, N1_Y)
QUAD_RIGHT = xnmb.right

for device in (xnsb, xnmb):
    device.bar("top", device.centres())
for device in (xnmt, xnst):
    device.bar("bottom", device.centres())
BAND_Y = (N2_Y + 7.2, N1_Y - 0.2)
rect("Metal1", N_LEFT, BAND_Y[0], QUAD_RIGHT, BAND_Y[1])

# lower row: sources on the VSS bus, the stack midpoints on two tracks so
# that they can cross over to the upper row
STGMID_LOW, MIRMID_LOW = N2_Y + 3.5, N2_Y + 6.0
strap(xnsb.sources + xnmb.sources, N2_Y + 1.0)
strap(xnsb.drains, STGMID_LOW)
strap(xnmb.drains, MIRMID_LOW)
track(STGMID_LOW, xnsb.drains[0] - 0.3, 48.5, 0.8)
track(MIRMID_LOW, 47.1, xnmb.drains[-1] + 0.3, 0.8)

# upper row: midpoints below, the mirror and stage drains above
MID_HIGH, DRAIN_HIGH = N1_Y + 1.5, N1_Y + 5.5
strap(xnmt.sources + xnst.sources, MID_HIGH)
strap(xnmt.drains + xnst.drains, DRAIN_HIGH)
track(MID_HIGH, N_LEFT - 0.2, 47.5)
track(MID_HIGH, 48.1, QUAD_RIGHT + 0.2)
for x, y_low in ((47.3, MIRMID_LOW), (48.3, STGMID_LOW)):
    via2(x, y_low)
    rect("Metal3", x - 0.2, y_low, x + 0.2, MID_HIGH)
    via2(x, MID_HIGH)

# ----------------------------------------------------------------------------
# Input pair: ABBA over BAAB, A = xpn (INN, mirror), B = xpp (INP, stage)
# ----------------------------------------------------------------------------
# The lower row's gate bars face up and the upper row's down, onto the INN
# and INP lines in the channel between them. Each row carries the tail,
# mirror and stage tracks over its devices, with vias only where a device
# belongs.
P2_Y, P1_Y = 23.1, 36.5
P_X = [16.0 + 16.0 * index for index in range(4)]
NTAP_LOW = P2_Y - 2.1                    # keeps the lower row within 20 um of a well tie (LU.a)
MID_PTAP = N1_Y + 7.6
INN_Y, INP_Y = P2_Y + 11.3, P2_Y + 12.1
ROWS = [(P1_Y, "ABBA", "bottom"), (P2_Y, "BAAB", "top")]
pair_right = 0

for y0, order, side in ROWS:
    tail_y, mirror_y, stage_y = y0 + 1.5, y0 + 5.0, y0 + 8.5
    for x, kind in zip(P_X, order):
        device = Mos("pmosHV", 60, 2.0, 6, x, y0)
        pair_right = device.right
        strap(device.sources, tail_y)
        strap(device.drains, mirror_y if kind == "A" else stage_y)
        contact = device.centres()[0 if side == "bottom" else -1]
        gate_y = device.bar(side, [contact])
        line_y = INN_Y if kind == "A" else INP_Y
        rect("Metal1", contact - 0.13, min(gate_y, line_y), contact + 0.13, max(gate_y, line_y))
        via1(contact, line_y)
    track(tail_y, 13.2, pair_right + 0.2)
    track(mirror_y, 10.7, pair_right + 0.2)
    track(stage_y, P_X[0], 81.8)

for net, y in (("INN", INN_Y), ("INP", INP_Y)):
    track(y, 15.0, pair_right + 0.2, 0.4)
    label("Metal2", net, 15.3, y)

# ----------------------------------------------------------------------------
# Bias row: xpt, xpb and xpl from IBIAS, sources up to the ntap strip
# ----------------------------------------------------------------------------
B_Y = P1_Y + 10.0 + 1.5
NTAP_Y = B_Y + 4.8
xpt = Mos("pmosHV", 16, 2.0, 4, 16.0, B_Y)
xpb = Mos("pmosHV", 8, 2.0, 2, 27.5, B_Y)
xpl = Mos("pmosHV", 40, 2.0, 10, 34.0, B_Y)
for device in (xpt, xpb, xpl):
    device.bar("bottom", device.centres())
    for x in device.sources:
        rect("Metal1", x - 0.08, device.top - 0.1, x + 0.08, NTAP_Y + 0.3)
rect("Metal1", 15.0, B_Y - 1.3, xpl.right + 0.2, B_Y - 0.2)
for x in xpb.drains:
    rect("Metal1", x - 0.08, B_Y - 0.3, x + 0.08, B_Y + 0.1)
via1(15.3, B_Y - 0.75)
label("Metal2", "IBIAS", 15.3, B_Y - 0.75)

BIAS_DRAIN = B_Y + 2.0
strap(xpt.drains + xpl.drains, BIAS_DRAIN)
track(BIAS_DRAIN, 13.2, xpt.right - 1.5)
track(BIAS_DRAIN, xpl.x + 2.0, 101.3)

# ----------------------------------------------------------------------------
# Spines between the rows
# ----------------------------------------------------------------------------
SPINES = {
    "mirror": (11.0, [BAND_Y[0] + 0.9, N1_Y + 5.5, P2_Y + 5.0, P1_Y + 5.0]),
    "tail":   (13.5, [P2_Y + 1.5, P1_Y + 1.5, BIAS_DRAIN]),
    "stage":  (81.5, [N1_Y + 5.5, P2_Y + 8.5, P1_Y + 8.5]),
}
for net, (x, stops) in SPINES.items():
    rect("Metal3", x - 0.3, min(stops) - 0.2, x + 0.3, max(stops) + 0.2)
    for y in stops:
        via2(x, y)
via1(11.0, BAND_Y[0] + 0.9)
track(N1_Y + 5.5, 10.6, 46.0)            # mirror drains of xnmt
track(N1_Y + 5.5, 60.4, 104.0)           # stage drains of xnst, on to xno and xrz

# ----------------------------------------------------------------------------
# Second stage, park and Miller compensation
# ----------------------------------------------------------------------------
# The output stage and the park devices sit in a column right of the quad,
# xrz beside them and the Miller cmim beyond. The stage track runs straight
# from xnst to the gate of xno and on to the bottom head of xrz, and the top
# head of xrz climbs to the cmim's top plate, so the zero node is only the
# resistor head and one via stack.
R_X = 98.0
OUT_X = 101.0
VSS_X = 97.0

xno = Mos("nmosHV", 10, 0.5, 2, R_X, N1_Y)
xno.bar("top", [xno.drains[0]])
via1(xno.drains[0], xno.top + 0.37)
strap(xno.sources, N1_Y + 1.0)
strap(xno.drains, N1_Y + 3.5)
track(N1_Y + 1.0, VSS_X - 0.4, xno.right + 0.05, 0.8)
track(N1_Y + 3.5, xno.drains[0] - 0.2, OUT_X + 0.3, 0.8)

xpark = Mos("nmosHV", 2, 0.45, 1, R_X, 20.0)
xin = Mos("nmosHV", 1, 0.45, 1, R_X, 25.0)
xip = Mos("pmosHV", 1, 0.45, 1, R_X, 30.0)
GATE_X = R_X + 0.5
park_gate = xpark.bar("top", [GATE_X], left=R_X + 0.3)
enh_low = xin.bar("top", [GATE_X], left=R_X + 0.3)
enh_high = xip.bar("bottom", [GATE_X], left=R_X + 0.3)
for y, net in ((20.5, "VSS"), (25.5, "VSS")):
    via1(R_X + 0.15, y)
    track(y, VSS_X - 0.4, R_X + 0.35, 0.4)
via1(xpark.drains[0], 21.5)
track(21.5, R_X + 0.7, OUT_X + 0.3, 0.4)

# enh_n: drains of xip and xin down to the gate of xpark
drain = xin.drains[0]
rect("Metal1", drain - 0.08, park_gate - 0.17, drain + 0.08, xip.y + 0.1)
rect("Metal1", GATE_X - 0.17, park_gate - 0.17, drain + 0.08, park_gate + 0.17)

# ENH: gates of xin and xip
rect("Metal1", GATE_X - 0.08, enh_low, GATE_X + 0.08, enh_high)
via1(GATE_X, enh_low)
label("Metal2", "ENH", GATE_X, enh_low)

# xip's own well and tap, tied to the main ntap strip by Metal3
place(layout.create_cell("ntap1", "SG13_dev", {"w": "2.4u", "l": "1.0u"}), R_X - 0.6, 32.0)
rect("Metal1", xip.sources[0] - 0.08, xip.top - 0.1, xip.sources[0] + 0.08, 32.2)
rect("NWell", R_X - 1.3, 29.2, R_X + 2.5, 33.7)
for y in (32.5, NTAP_Y + 0.5):
    via1(99.3, y)
    via2(99.3, y)
rect("Metal3", 99.1, 32.5, 99.5, NTAP_Y + 0.5)
label("Metal2", "VDD", 99.3, NTAP_Y + 0.5)

# OUT riser from xno to xpl, with the cmim's bottom plate on it
rect("Metal3", OUT_X - 0.3, N1_Y + 3.3, OUT_X + 0.3, BIAS_DRAIN + 0.2)
for y in (N1_Y + 3.5, 21.5, BIAS_DRAIN):
    via2(OUT_X, y)
label("Metal3", "OUT", OUT_X, 40.0)

# xcc and xrz
CMIM_X, CMIM_Y = 106.0, 7.2
cmim = layout.create_cell("cmim", "SG13_dev", {"w": "42u", "l": "42u"})
place(cmim, CMIM_X, CMIM_Y)
plate = cmim.dbbox_per_layer(LAYER["TopMetal1"]).moved(pya.DVector(CMIM_X, CMIM_Y))
strap_y = plate.top - 1.0
RZ_X = 103.0
place(layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "31u"}), RZ_X, strap_y - 31.28)
for x in (RZ_X + 0.3, RZ_X + 0.71):
    square("Via1", x, strap_y - 31.56, 0.095)

x = RZ_X + 0.5
via1(x, strap_y)
via2(x, strap_y)
via3(x, strap_y)
rect("Metal4", x - 0.25, strap_y - 0.5, x + 0.25, strap_y + 0.5)
rect("Metal5", x - 0.31, strap_y - 0.45, x + 0.31, strap_y + 0.45)
for dy in (-0.25, 0.25):
    square("Via4", x, strap_y + dy, 0.095)
square("TopVia1", x, strap_y, 0.21)
rect("TopMetal1", x - 0.9, strap_y - 1.0, plate.left + 1.0, plate.top)

rect("Metal5", OUT_X - 0.3, 29.5, CMIM_X, 30.5)
rect("Metal4", OUT_X - 0.25, 29.5, OUT_X + 0.25, 30.5)
for dy in (-0.25, 0.25):
    square("Via4", OUT_X, 30.0 + dy, 0.095)
via3(OUT_X, 30.0)

# ----------------------------------------------------------------------------
# Taps, wells and VSS
# ----------------------------------------------------------------------------
place(layout.create_cell("ptap1", "SG13_dev", {"w": "97.4u", "l": "0.78u"}), 0, 0)
place(layout.create_cell("ptap1", "SG13_dev", {"w": "97.3u", "l": "0.78u"}), 0, MID_PTAP)
place(layout.create_cell("ntap1", "SG13_dev", {"w": "85.0u", "l": "1.0u"}), 15.0, NTAP_Y)
place(layout.create_cell("ntap1", "SG13_dev", {"w": f"{pair_right - 15.0:.3f}u", "l": "1.0u"}), 15.0, NTAP_LOW)
rect("NWell", 14.38, NTAP_LOW - 0.62, pair_right + 0.62, NTAP_Y + 1.62)
rect("NWell", 14.38, NTAP_Y - 0.62, 100.62, NTAP_Y + 1.62)
rect("ThickGateOx", -0.6, -0.6, 101.0, NTAP_Y + 2.0)

# VSS: star at the label on a TopMetal2 plate (0.011 ohm/sq), 8 um tall
# under the quad and widened at xno, with a via stack straight down onto
# every source column that carries current. The mirror's outer columns lie
# 6.0 squares from the star on either side, 0.066 ohm. The 50 uA of xno
# crosses 7.1 squares of plate and leg and 0.6 square of TopMetal1
# (0.018 ohm/sq) to its second column, 0.089 ohm.
def stack(x, y, top_via=True):
    via2(x, y)
    via3(x, y)
    square("Metal5", x, y, 0.31)
    square("Via4", x, y, 0.095)
    square("TopVia1", x, y, 0.21)
    if top_via:
        square("TopVia2", x, y, 0.45)


rect("Metal2", 0, 0.2, VSS_X + 0.4, 3.3)
for index in range(48):
    via1(1.0 + 2.0 * index, 0.39)
rect("Metal3", VSS_X - 0.5, 1.5, VSS_X + 0.5, 25.7)
for y in (1.75, MID_PTAP + 0.39, 20.5, 25.5):
    via2(VSS_X, y)
via1(VSS_X, MID_PTAP + 0.39)

low = xnsb.sources + xnmb.sources
for x in low:
    stack(x, N2_Y + 1.0)
for index, x in enumerate(xno.sources):
    stack(x, N1_Y + 1.0, top_via=index == 0)
TM1_PADS = [(low[0], low[0]), (low[1], low[1]), (low[2], low[3]), (low[4], low[4]),
            (low[5], low[5])]
for left, right in TM1_PADS:
    rect("TopMetal1", left - 0.95, N2_Y + 0.05, right + 0.95, N2_Y + 1.95)
rect("TopMetal1", xno.sources[0] - 0.95, N1_Y - 0.5, xno.sources[-1] + 0.95, N1_Y + 2.5)
rect("TopMetal2", low[0] - 0.95, 0, VSS_X + 4.5, 8.0)
rect("TopMetal2", VSS_X - 2.0, 0, VSS_X + 4.5, N1_Y + 2.5)
label("TopMetal2", "VSS", (low[2] + low[3]) / 2, 4.0)

layout.write(OUT)
box = top.dbbox()
print(f"boglpf_erramp: {box.width():.2f} x {box.height():.2f} um, written to {OUT}")

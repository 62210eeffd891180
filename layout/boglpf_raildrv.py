# ============================================================================
# boglpf_raildrv.py  rail driver drawn from SG13G2 PCells
# ============================================================================
# Run as: klayout -zz -r layout/boglpf_raildrv.py -rd out=FILE.gds, with
# KLAYOUT_PATH pointing at the kit's klayout folder so that SG13_dev loads.

import math
import pya

OUT = globals().get("out", "build/layout/boglpf_raildrv.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("boglpf_raildrv")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "Metal3.label": (30, 25), "TopMetal1.label": (126, 25), "TopMetal2.label": (134, 25),
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def place(master, x, y):
    top.insert(pya.DCellInstArray(master.cell_index(), pya.DTrans(x, y)))


def device(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def um(value):
    return f"{value:.3f}u"


# ----------------------------------------------------------------------------
# Via stacks
# ----------------------------------------------------------------------------
# A pin is a Metal2 pad. Signal pins rise to Metal4 and drop to their track
# on Metal3; VSS pins go up to the TopMetal1 straps and VRAIL pins on up to
# the TopMetal2 straps.
def stack_up(x, y, upto):
    square("Metal2", x, y, 0.2)
    square("Via2", x, y, 0.095)
    square("Metal3", x, y, 0.2)
    square("Via3", x, y, 0.095)
    square("Metal4", x, y, 0.2)
    if upto == "Metal4":
        return
    square("Via4", x, y, 0.095)
    square("Metal5", x, y, 0.35)
    square("TopVia1", x, y, 0.21)
    if upto == "TopMetal1":
        return
    square("TopMetal1", x, y, 1.0)
    square("TopVia2", x, y, 0.45)


def via1(x, y):
    rect("Metal1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)
    square("Via1", x, y, 0.095)
    square("Metal2", x, y, 0.2)


PINS = []          # (net, x, y) of every signal pin, joined to its track later


def pin(net, x, y):
    if net == "VSS":
        stack_up(x, y, "TopMetal1")
    elif net == "VRAIL":
        stack_up(x, y, "TopMetal2")
        RAIL_TM1.append((x - 1.0, x + 1.0))
    else:
        stack_up(x, y, "Metal4")
        PINS.append((net, x, y))


# ----------------------------------------------------------------------------
# Device row
# ----------------------------------------------------------------------------
# Every device stands on Y_DEV. Its even diffusion columns meet on a Metal2
# strap below it, its odd columns on one above it, and its gates on a poly
# bar below, contacted left of the device. Tracks run below the row.
Y_DEV = 40.0
MD_L, MD_NG = 10.0, 100
ARRAY_RIGHT = (MD_L + 0.38) * MD_NG + 0.3
STRAP_PITCH = ARRAY_RIGHT / 40
STRAP_X = [round(STRAP_PITCH * (index + 0.5), 2) for index in range(40)]
RAIL_TM1 = []      # x spans of VRAIL pads on TopMetal1 in the row
TAP_LOW, TAP_HIGH = Y_DEV - 2.8, Y_DEV - 2.0
cursor = 4.0
groups = {}


def mos(kind, w, l, ng, top_net, gate_net, bottom_net, power=False):
    global cursor
    x0 = cursor + 0.8
    finger = w / ng
    pitch = l + 0.38
    place(device(kind, w=um(w), l=um(l), ng=ng), x0, Y_DEV)
    columns = [x0 + 0.15 + pitch * index for index in range(ng + 1)]
    right = x0 + pitch * ng + 0.3
    top_y, bottom_y = Y_DEV + finger + 1.0, Y_DEV - 1.0

    # gates
    gate_x = x0 - 0.55
    rect("GatPoly", gate_x - 0.15, Y_DEV - 0.56, x0 + 0.34 + pitch * (ng - 1) + l, Y_DEV - 0.18)
    square("Cont", gate_x, Y_DEV - 0.41, 0.08)
    square("Metal1", gate_x, Y_DEV - 0.41, 0.17)
    square("Via1", gate_x, Y_DEV - 0.41, 0.095)
    pin(gate_net, gate_x, Y_DEV - 0.41)

    # diffusion straps
    for index, x in enumerate(columns):
        if index % 2 == 0:
            rect("Metal1", x - 0.08, Y_DEV, x + 0.08, bottom_y - 0.2)
            via1(x, bottom_y)
        else:
            rect("Metal1", x - 0.08, Y_DEV + finger, x + 0.08, top_y + 0.2)
            via1(x, top_y)
    end_x = columns[-1] + 0.65
    rect("Metal2", columns[0] - 0.2, bottom_y - 0.2, end_x + 0.2, bottom_y + 0.2)
    odd = columns[1::2]
    rect("Metal2", odd[0] - 0.2, top_y - 0.2, odd[-1] + 0.2, top_y + 0.2)

    if power:
        # the pass device's supply side takes a riser every fourth column
        for x in columns[2:-1:4]:
            pin(bottom_net, x, bottom_y)
    pin(bottom_net, end_x, bottom_y)

    if top_net == "VRAIL":
        rail_bar(odd[0], odd[-1], top_y)
    elif top_net == bottom_net:
        rect("Metal2", end_x - 0.2, bottom_y, end_x + 0.2, top_y + 0.2)
        rect("Metal2", odd[-1], top_y - 0.2, end_x + 0.2, top_y + 0.2)
    else:
        pin(top_net, odd[0], top_y)
    cursor = max(right, end_x + 0.2)


def rail_bar(left, right, y):
    """VRAIL from a Metal2 strap straight up to the TopMetal2 straps."""
    RAIL_TM1.append((left - 1.0, right + 1.0))
    for layer, half in (("Metal3", 0.5), ("Metal4", 0.5), ("Metal5", 0.5), ("TopMetal1", 1.0)):
        rect(layer, left - half, y - half, right + half, y + half)
    steps = max(1, int((right - left) / 2.0))
    for index in range(steps + 1):
        x = round(left + (right - left) * index / steps, 2)
        for layer in ("Via2", "Via3", "Via4"):
            square(layer, x, y, 0.095)
        square("TopVia1", x, y, 0.21)
        if index % 2 == 0:
            square("TopVia2", x, y, 0.45)


def gap(width):
    global cursor
    cursor += width


def group(name, build):
    start = cursor
    build()
    groups[name] = (start, cursor)


# ----------------------------------------------------------------------------
# Resistors, in straight segments of at most 28 um in series
# ----------------------------------------------------------------------------
# The segments of one resistor join head to head on Metal1. LVS merges them
# back into the one resistor of the schematic.
SEGMENT = 28.0


def resistor(w, l, first_net, last_net):
    global cursor
    count = math.ceil(l / SEGMENT - 1e-9)
    length = round(l / count / 0.005) * 0.005
    lengths = [length] * (count - 1) + [round((l - length * (count - 1)) / 0.005) * 0.005]
    x = cursor + 0.6
    heads = []
    for index, segment in enumerate(lengths):
        place(device("rppd", w=um(w), l=um(segment)), x, Y_DEV)
        heads.append((x + w / 2, Y_DEV - 0.28, Y_DEV + segment + 0.28))
        x += w + 1.0
    for index in range(count - 1):
        y = heads[index][2] if index % 2 == 0 else heads[index][1]
        rect("Metal1", heads[index][0] - w / 2 + 0.02, y - 0.15, heads[index + 1][0] + w / 2 - 0.02, y + 0.15)
    via1(heads[0][0], heads[0][1])
    pin(first_net, heads[0][0], heads[0][1])
    last_x, low, high = heads[-1]
    last_y = high if count % 2 == 1 else low
    via1(last_x, last_y)
    pin(last_net, last_x, last_y)
    cursor = x


# ----------------------------------------------------------------------------
# HBTs
# ----------------------------------------------------------------------------
# Collector and base strips are taken out above and below on Metal1, the
# emitter from its own Metal2, each at its own x so that the risers pass.
def npn(nx, collector, base, emitter):
    global cursor
    x0, y0 = cursor + 3.6, Y_DEV + 3.4
    place(device("npn13G2", Nx=nx), x0, y0)
    rect("Metal1", x0 - 0.88, y0 + 1.1, x0 - 0.62, y0 + 1.77)
    via1(x0 - 0.75, y0 + 1.6)
    pin(collector, x0 - 0.75, y0 + 1.6)
    rect("Metal1", x0 - 0.23, y0 - 1.77, x0 + 0.03, y0 - 1.1)
    via1(x0 - 0.1, y0 - 1.6)
    pin(base, x0 - 0.1, y0 - 1.6)
    square("Metal2", x0 + 0.6, y0, 0.2)
    pin(emitter, x0 + 0.6, y0)
    if emitter == "VSS":
        rect("TopMetal1", x0 - 0.4, Y_DEV, x0 + 1.6, y0 + 1.0)
    cursor = x0 + 1.85 * (nx - 1) + 3.6


# ----------------------------------------------------------------------------
# Row, left to right
# ----------------------------------------------------------------------------
def resistors():
    resistor(1.0, 588.0, "VSS", "qmb")       # xrb
    gap(1.0)
    resistor(1.0, 170.0, "qmb", "qm")        # xra
    gap(1.0)
    resistor(1.0, 100.0, "ctrip", "qm")      # xr2
    gap(1.0)
    resistor(1.0, 140.0, "VSS", "qe")        # xr1
    gap(1.0)
    resistor(1.0, 440.0, "VSS", "pb")        # xpbr
    gap(1.0)
    resistor(1.0, 36.0, "VDD", "DRIVE")      # xrg
    gap(1.0)
    resistor(4.0, 8.0, "VSS", "VRAIL")       # xbl


def hbts():
    npn(1, "qb", "qb", "VSS")                # xq1
    npn(8, "qc", "qb", "qe")                 # xq2
    npn(1, "qm", "qmb", "VSS")               # xq3


def nmos_hv():
    rows = [
        (4.0, 0.45, 1, "lvl_n", "EN", "VSS"),             # xlsn1
        (4.0, 0.45, 1, "lvl", "en_n", "VSS"),             # xlsn2
        (1.0, 0.45, 1, "run", "lvl_n", "VSS"),            # xnrn1
        (2.0, 0.45, 1, "run", "IDET", "VSS"),             # xnrn2
        (0.5, 0.45, 1, "park", "run", "VSS"),             # xpkn
        (2.0, 0.45, 1, "ENH", "park", "VSS"),             # xohn
        (2.0, 0.45, 1, "REF", "park", "VSS"),             # xrpk
        (8.0, 0.45, 1, "VRAIL", "park", "VSS"),           # xdis
        (1.0, 2.0, 1, "qd", "qd", "qb"),                  # xqd
        (2.0, 1.0, 1, "pm", "qd", "qc"),                  # xcas
        (2.0, 2.0, 1, "kd", "kd", "VSS"),                 # xkd
        (2.8, 2.0, 1, "ctrip", "kd", "VSS"),              # xks
        (8.0, 0.45, 1, "vclamp", "vclamp", "ctrip"),      # xclr
        (80.0, 0.7, 16, "DRIVE", "REF", "senm"),          # xsen
        (450.0, 0.45, 90, "VRAIL", "vclamp", "senm"),     # xclg
    ]
    for w, l, ng, top_net, gate_net, bottom_net in rows:
        mos("nmosHV", w, l, ng, top_net, gate_net, bottom_net)
        gap(1.2)


def clamp_caps():
    for _ in range(2):                                    # xcm1, xcm2
        mos("nmosHV", 100.0, 20.0, 10, "VSS", "vclamp", "VSS")
        gap(1.2)


def pmos_hv():
    rows = [
        (450.0, 0.45, 90, "VRAIL", "GATE", "VDD"),        # xpass
        (2.0, 0.45, 1, "pb", "pb", "VDD"),                # xpbd
        (20.0, 0.45, 4, "DRIVE", "pb", "VDD"),            # xpcs
        (0.3, 10.0, 1, "dw1", "VSS", "VDD"),              # xdw1
        (0.3, 10.0, 1, "dw2", "VSS", "dw1"),              # xdw2
        (0.3, 10.0, 1, "dw3", "VSS", "dw2"),              # xdw3
        (0.3, 10.0, 1, "dw4", "VSS", "dw3"),              # xdw4
        (0.3, 10.0, 1, "dw5", "VSS", "dw4"),              # xdw5
        (0.3, 10.0, 1, "IDET", "VSS", "dw5"),             # xdw6
        (0.5, 1.0, 1, "lvl_n", "lvl", "VDD"),             # xlsp1
        (0.5, 1.0, 1, "lvl", "lvl_n", "VDD"),             # xlsp2
        (0.3, 10.0, 1, "lvl_n", "VSS", "VDD"),            # xlsw
        (1.0, 0.45, 1, "nrm", "lvl_n", "VDD"),            # xnrp1
        (1.0, 0.45, 1, "run", "IDET", "nrm"),             # xnrp2
        (2.0, 0.45, 1, "park", "run", "VDD"),             # xpkp
        (2.0, 0.45, 1, "ENH", "park", "VDD"),             # xohp
        (4.0, 0.45, 1, "DRIVE", "run", "VDD"),            # xpark
        (8.0, 2.0, 2, "qd", "IBIAS", "VDD"),              # xcpq
        (6.0, 6.0, 1, "pm", "pm", "VDD"),                 # xpm
        (48.0, 6.0, 8, "vclamp", "pm", "VDD"),            # xpo
        (4.0, 2.0, 1, "kd", "IBIAS", "VDD"),              # xkp
    ]
    for index, (w, l, ng, top_net, gate_net, bottom_net) in enumerate(rows):
        mos("pmosHV", w, l, ng, top_net, gate_net, bottom_net, power=index == 0)
        gap(1.2)


def inverter():
    global cursor
    left = cursor
    place(device("ntap1", w="1u", l="2u"), left + 0.8, Y_DEV)
    via1(left + 1.3, Y_DEV + 1.0)
    pin("DVDD", left + 1.3, Y_DEV + 1.0)
    cursor += 2.6
    mos("pmos", 1.0, 0.13, 1, "en_n", "EN", "DVDD")       # xeip
    rect("NWell", left + 0.3, Y_DEV - 0.31, cursor + 0.1, Y_DEV + 2.3)
    gap(4.0)
    mos("nmos", 0.5, 0.13, 1, "en_n", "EN", "VSS")        # xein


group("resistors", resistors)
gap(4.0)
group("hbts", hbts)
gap(4.0)
group("nmos", nmos_hv)
gap(3.0)
group("pmos", pmos_hv)
gap(3.0)
group("caps", clamp_caps)
gap(4.0)

# detect capacitor xcdet, then the column left free for the vclamp drop
CDET = 8.0
cdet_x = cursor + 3.0
place(device("cmim", w=um(CDET), l=um(CDET)), cdet_x, Y_DEV + 2.5)
rect("TopMetal1", cdet_x + CDET - 1.0, Y_DEV + 2.72, cdet_x + CDET + 2.4, Y_DEV + 4.72)
square("TopVia1", cdet_x + CDET + 1.6, Y_DEV + 3.5, 0.21)
square("Metal5", cdet_x + CDET + 1.6, Y_DEV + 3.5, 0.35)
square("Via4", cdet_x + CDET + 1.6, Y_DEV + 3.5, 0.095)
square("Metal4", cdet_x + CDET + 1.6, Y_DEV + 3.5, 0.2)
PINS.append(("VDD", cdet_x + CDET + 1.6, Y_DEV + 3.5))
rect("Metal5", cdet_x - 2.0, Y_DEV + 1.9, cdet_x - 0.6, Y_DEV + 4.0)
square("Via4", cdet_x - 1.4, Y_DEV + 3.0, 0.095)
square("Metal4", cdet_x - 1.4, Y_DEV + 3.0, 0.2)
PINS.append(("IDET", cdet_x - 1.4, Y_DEV + 3.0))
cursor = cdet_x + CDET + 4.0
CLAMP_DROP = cursor + 1.0
while min(abs(CLAMP_DROP - x) for x in STRAP_X) < 1.5:
    CLAMP_DROP += 0.5
cursor = CLAMP_DROP + 3.0

group("lv", inverter)
ROW_RIGHT = cursor + 2.0

# ----------------------------------------------------------------------------
# Wells, thick oxide and taps
# ----------------------------------------------------------------------------
TALLEST = 11.5            # the clamp's gate capacitors and their top strap
nmos_left, nmos_right = groups["nmos"]
pmos_left, pmos_right = groups["pmos"]
lv_left, lv_right = groups["lv"]
caps_left, caps_right = groups["caps"]
rect("ThickGateOx", nmos_left, TAP_LOW - 1.5, caps_right + 0.5, Y_DEV + TALLEST)
rect("NWell", pmos_left - 0.2, TAP_LOW - 1.0, pmos_right + 0.3, Y_DEV + TALLEST - 0.2)
place(device("ntap1", w=um(pmos_right - pmos_left - 1.0), l="1u"), pmos_left + 0.5, TAP_LOW - 0.2)

inverter_well = (lv_left, lv_left + 6.0)
for left, right in ((0.0, pmos_left - 2.0), (pmos_right + 2.0, lv_left - 1.0),
                    (inverter_well[1] + 1.5, ROW_RIGHT)):
    place(device("ptap1", w=um(right - left - 0.4), l="0.8u"), left + 0.2, TAP_LOW)


def free(x, taken, clear=0.8):
    return all(abs(x - other) > clear for other in taken)


riser_x = [x for _, x, _ in PINS]
for x in [1.2 + 3.0 * index for index in range(int(ROW_RIGHT / 3.0) - 1)]:
    if not free(x, riser_x, 1.0) or pmos_left - 2.5 < x < pmos_right + 2.5 \
            or lv_left - 1.5 < x < inverter_well[1] + 2.0:
        continue
    if cdet_x - 3.0 < x < CLAMP_DROP + 2.0:
        continue
    via1(x, (TAP_LOW + TAP_HIGH) / 2)
    stack_up(x, (TAP_LOW + TAP_HIGH) / 2, "TopMetal1")
left, right = pmos_left + 0.7, pmos_right - 0.7
well_taps = [x for x in [left + 2.0 * index for index in range(int((right - left) / 2.0) + 1)]
             if free(x, riser_x, 1.0)][::3]
for x in well_taps:
    via1(x, TAP_LOW + 0.3)
    square("Metal2", x, TAP_LOW + 0.3, 0.2)
    pin("VDD", x, TAP_LOW + 0.3)

# ----------------------------------------------------------------------------
# Tracks below the row
# ----------------------------------------------------------------------------
# One Metal3 track per net, with Metal4 risers from the pins. VDD carries
# the pass current, so its track is wide and its port is labelled under the
# pass device, where that current leaves it.
WIDE = {"VDD": 6.0}
nets = sorted({net for net, _, _ in PINS} | {"vclamp"}, key=lambda net: (net not in WIDE, net))
track_y = {}
y = TAP_LOW - 2.0
for net in nets:
    width = WIDE.get(net, 0.3)
    y -= width / 2 + 0.25
    track_y[net] = y
    y -= width / 2 + 0.25
CHANNEL_LOW = y - 1.0
PINS.append(("vclamp", CLAMP_DROP, Y_DEV + 2.0))
square("Via4", CLAMP_DROP, Y_DEV + 2.0, 0.095)
square("Metal4", CLAMP_DROP, Y_DEV + 2.0, 0.2)

for net in nets:
    xs = [x for name, x, _ in PINS if name == net]
    half = WIDE.get(net, 0.3) / 2
    rect("Metal3", min(xs) - 0.2, track_y[net] - half, max(xs + [min(xs) + 3.0]) + 0.2, track_y[net] + half)
    label_x = groups["pmos"][0] + 38.0 if net == "VDD" else min(xs)
    top.shapes(LAYER["Metal3.label"]).insert(pya.DText(net, pya.DTrans(label_x, track_y[net])))
for net, x, y in PINS:
    rect("Metal4", x - 0.1, track_y[net], x + 0.1, y)
    square("Via3", x, track_y[net], 0.095)
    square("Metal4", x, track_y[net], 0.2)
    square("Metal3", x, track_y[net], 0.2)

# ----------------------------------------------------------------------------
# MOS decoupling, xmd1 to xmd24, one row each
# ----------------------------------------------------------------------------
# Gates on VRAIL through a contacted poly bar along the top of each row, every
# diffusion column down to the row's substrate strip on VSS.
MD_W = 1000.0
MD_PITCH = 12.4
MD_ROWS = 24
Y_ARRAY = Y_DEV + 34.0
md_pitch = MD_L + 0.38
md = device("nmos", w=um(MD_W), l=um(MD_L), ng=MD_NG)
tap = device("ptap1", w=um(ARRAY_RIGHT), l="0.8u")
for row in range(MD_ROWS):
    y0 = Y_ARRAY + MD_PITCH * row
    place(md, 0, y0)
    place(tap, 0, y0 - 1.55)
    for index in range(MD_NG + 1):
        x = 0.15 + md_pitch * index
        rect("Metal1", x - 0.08, y0, x + 0.08, y0 - 1.0)
    rect("GatPoly", 0.34, y0 + 10.18, ARRAY_RIGHT - 0.34, y0 + 10.56)
    for index in range(int(ARRAY_RIGHT - 1.2)):
        square("Cont", 0.6 + index, y0 + 10.37, 0.08)
    rect("Metal1", 0.3, y0 + 10.20, ARRAY_RIGHT - 0.3, y0 + 10.54)
    rect("Metal1", 0.07, y0 - 1.5, ARRAY_RIGHT - 0.07, y0 - 0.8)
ARRAY_TOP = Y_ARRAY + MD_PITCH * MD_ROWS - 1.5

# ----------------------------------------------------------------------------
# Decoupling mesh
# ----------------------------------------------------------------------------
# Forty straps of Metal2, 3 and 4 in parallel, 2 um wide, VSS and VRAIL in
# turn, cross every row, at 29 mohm/sq for the three layers. Every VSS strap
# is fed from TopMetal1 at most 20 um from any row, 0.29 ohm for one strap
# and 0.015 ohm for the twenty of the net. VRAIL reaches every row through
# at most 50 um of strap, except the six rows under the capacitors, which
# take their gates from the straps right of each xcd, fed every 10 um,
# along at most 52 um of row strip. Spread over those rows, the 480 row
# segments add about 0.05 ohm.
strap_x = STRAP_X
strap_net = ["VSS" if index % 2 == 0 else "VRAIL" for index in range(40)]
for x, net in zip(strap_x, strap_net):
    for layer in ("Metal2", "Metal3", "Metal4"):
        rect(layer, x - 1.0, Y_ARRAY - 1.6, x + 1.0, ARRAY_TOP)
    for row in range(MD_ROWS):
        y0 = Y_ARRAY + MD_PITCH * row
        y = y0 - 1.15 if net == "VSS" else y0 + 10.37
        for dx in (-0.9, -0.45, 0.0, 0.45, 0.9):
            square("Via1", x + dx, y, 0.095)
            for layer in ("Via2", "Via3"):
                square(layer, x + dx, y0 + 5.0, 0.095)
                square(layer, x + dx, y0 + 2.0, 0.095)

# ----------------------------------------------------------------------------
# Rail capacitors in the metal stack over the decoupling
# ----------------------------------------------------------------------------
# Each cmim stands right of a VSS strap and takes its bottom plate there
# through a Metal5 tab. xccl1 and xccl2 are the last two and join their top
# plates below them, on to a Metal5 drop to the vclamp track.
CAPS = [65.0] * 8 + [75.0, 75.0]
CAP_Y = ARRAY_TOP - 80.0
cap_boxes = []
for index, side in enumerate(CAPS):
    x = strap_x[4 * index] + 2.5
    place(device("cmim", w=um(side), l=um(side)), x, CAP_Y)
    cap_boxes.append((x, CAP_Y, x + side, CAP_Y + side))
    tab = strap_x[4 * index] - (6.0 if index < 9 else 1.0)
    rect("Metal5", tab, CAP_Y - 0.6, x, CAP_Y + side + 0.6)
    for step in range(int(side / 1.0)):
        for dx in (-0.5, 0.0, 0.5):
            square("Via4", strap_x[4 * index] + dx, CAP_Y + 0.5 + step, 0.095)
            square("Via4", strap_x[4 * index + 2] + dx, CAP_Y + 0.5 + step, 0.095)

# TopMetal1 VSS strips left of the capacitors take the bottom plates and
# the strap mesh under them up to the VSS straps below
cap_strips = []
for index in range(9):
    x = strap_x[4 * index]
    cap_strips.append((x - 12.0, x + 0.2))
    for step in range(int(CAPS[index] / 2.0)):
        square("TopVia1", x - 3.0, CAP_Y + 1.0 + 2.0 * step, 0.21)

clamp_left, clamp_right = cap_boxes[8], cap_boxes[9]
link_y = CAP_Y - 3.0
rect("TopMetal1", clamp_left[2] - 2.0, link_y - 1.0, clamp_left[2], CAP_Y + 1.0)
rect("TopMetal1", clamp_right[0], link_y - 1.0, clamp_right[0] + 2.0, CAP_Y + 1.0)
drop_x = (clamp_left[2] + clamp_right[0]) / 2
rect("TopMetal1", clamp_left[2] - 2.0, link_y - 1.0, clamp_right[0] + 2.0, link_y + 1.0)
square("TopVia1", drop_x, link_y, 0.21)
rect("Metal5", min(drop_x, CLAMP_DROP) - 0.5, link_y - 0.5, max(drop_x, CLAMP_DROP) + 0.5, link_y + 0.5)
rect("Metal5", CLAMP_DROP - 0.5, link_y + 0.5, CLAMP_DROP + 0.5, Y_DEV + 1.6)

# ----------------------------------------------------------------------------
# TopMetal straps: VSS on TopMetal1, VRAIL on TopMetal2
# ----------------------------------------------------------------------------
# Straps of 28 um, under the 30 um at which the kit asks for slits, with 6 um
# gaps. The VRAIL stacks rise through the TopMetal1 gaps, and each
# TopMetal2 strap lies over one gap. Spines of 20 um join the straps of a net.
STRAP, SPACE = 28.0, 6.0
vss_straps = [(Y_DEV - 27.5, Y_DEV + 0.5)]
low = Y_DEV + 13.0
while low + STRAP <= CAP_Y - 5.7:
    vss_straps.append((low, low + STRAP))
    low += STRAP + SPACE
rail_gaps = [(vss_straps[index][1], vss_straps[index + 1][0]) for index in range(len(vss_straps) - 1)]
rail_straps = [((a + b) / 2 - STRAP / 2, (a + b) / 2 + STRAP / 2) for a, b in rail_gaps]
while rail_straps[-1][1] + SPACE + STRAP <= ARRAY_TOP + 2.0:
    rail_straps.append((rail_straps[-1][1] + SPACE, rail_straps[-1][1] + SPACE + STRAP))

BLOCK_RIGHT = max(ARRAY_RIGHT, ROW_RIGHT)
for low, high in vss_straps:
    rect("TopMetal1", 0, low, BLOCK_RIGHT, high)
for left, right in cap_strips:
    rect("TopMetal1", max(left, 0.0), vss_straps[-1][0], right, CAP_Y + 76.0)
for low, high in rail_straps:
    rect("TopMetal2", 0, low, BLOCK_RIGHT, high)

# VSS spines wherever the row leaves a column clear of VRAIL pads
SPINE = 20.0
vss_spines = []
for x in strap_x[::2]:
    left, right = x - SPINE / 2, x + SPINE / 2
    if left < 0 or right > BLOCK_RIGHT:
        continue
    if all(right + 1.7 < a or left - 1.7 > b for a, b in RAIL_TM1) and \
            not (cdet_x - 4.0 < right and left < cdet_x + CDET + 4.0):
        vss_spines.append(x)
        rect("TopMetal1", left, vss_straps[0][0], right, vss_straps[1][1])
    if right <= ARRAY_RIGHT:
        rect("TopMetal1", left, vss_straps[1][0], right, vss_straps[-1][1])
pass_left, pass_right = groups["pmos"][0], groups["pmos"][0] + 76.0
STAR_X = (pass_left + pass_right) / 2
rail_spines = [STAR_X] + [x for x in strap_x[1::2] if abs(x - STAR_X) > SPINE + SPACE + 5.0]
for x in rail_spines:
    rect("TopMetal2", x - SPINE / 2, rail_straps[0][0], x + SPINE / 2, rail_straps[-1][1])

# mesh stacks: VSS to TopMetal1 in each strap, VRAIL through each gap
for x, net in zip(strap_x, strap_net):
    if net == "VSS":
        spots = [y for low, high in vss_straps[1:] for y in (low + 4.0, (low + high) / 2, high - 4.0)
                 if y > Y_ARRAY]
        for y in spots:
            square("Via4", x, y, 0.095)
            square("Metal5", x, y, 0.35)
            square("TopVia1", x, y, 0.21)
    else:
        for low, high in rail_gaps[1:]:
            y = (low + high) / 2
            square("Via4", x, y, 0.095)
            square("Metal5", x, y, 0.35)
            square("TopVia1", x, y, 0.21)
            square("TopMetal1", x, y, 1.0)
            square("TopVia2", x, y, 0.45)

# VRAIL stacks above the last TopMetal1 strap, and right of each xcd
upper = [(x, y) for x, net in zip(strap_x, strap_net) if net == "VRAIL"
         and not clamp_left[0] - 5.0 < x < clamp_right[2] + 5.0
         for y in (vss_straps[-1][1] + 10.0, vss_straps[-1][1] + 20.0)]
upper += [(strap_x[4 * index + 3], CAP_Y + 5.0 + 10.0 * step) for index in range(8) for step in range(7)]
for x, y in upper:
    if not any(low + 1.0 < y < high - 1.0 for low, high in rail_straps) and \
            not any(abs(x - spine) < SPINE / 2 - 1.0 for spine in rail_spines):
        continue
    square("Via4", x, y, 0.095)
    square("Metal5", x, y, 0.35)
    square("TopVia1", x, y, 0.21)
    square("TopMetal1", x, y, 1.0)
    square("TopVia2", x, y, 0.45)

# xcd1 to xcd8 top plates up to the TopMetal2 straps
for box in cap_boxes[:8]:
    for low, high in rail_straps:
        y_low, y_high = max(low + 1.0, box[1] + 1.5), min(high - 1.0, box[3] - 1.5)
        if y_high <= y_low:
            continue
        for y in [y_low + 2.0 * step for step in range(int((y_high - y_low) / 2.0) + 1)]:
            for x in [box[0] + 1.5 + 2.0 * step for step in range(int((box[2] - box[0] - 3.0) / 2.0) + 1)]:
                square("TopVia2", x, y, 0.45)

# ----------------------------------------------------------------------------
# Supply labels at the star point, over the pass device
# ----------------------------------------------------------------------------
# The pass device's drain bar lies under the star, which is joined to it by
# one TopVia2 every 4 um. Resistances from the star, solved on 1 um cells of
# the drawn TopMetal straps and spines at the kit's 11 and 18 mohm/sq, with
# the decoupling current spread evenly over the array as the rows draw it:
# VRAIL (TopMetal2) 0.012 ohm on average and 0.017 ohm at the farthest row,
# 0.080 ohm into one 1 um spot at the far corner; VSS (TopMetal1) 0.043 ohm
# on average and 0.052 ohm at the farthest row. The strap mesh adds about
# 0.015 ohm on VSS and 0.05 ohm on VRAIL, each spread over the rows.
top.shapes(LAYER["TopMetal2.label"]).insert(pya.DText("VRAIL", pya.DTrans(STAR_X, rail_straps[0][0] + 1.0)))
top.shapes(LAYER["TopMetal1.label"]).insert(pya.DText("VSS", pya.DTrans(STAR_X, vss_straps[0][0] + 1.0)))

layout.write(OUT)
box = top.dbbox()
print(f"boglpf_raildrv: {box.width():.2f} x {box.height():.2f} um, {box.area() * 1e-6:.4f} mm2, written to {OUT}")

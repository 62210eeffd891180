# ============================================================================
# boglpf_tapsel.py  rppd tap string and tap gates from SG13G2 PCells
# ============================================================================
# Run as: klayout -zz -r layout/boglpf_tapsel.py -rd out=FILE.gds, with
# KLAYOUT_PATH pointing at the kit's klayout folder so that SG13_dev loads.

import pya

OUT = globals().get("out", "build/layout/boglpf_tapsel.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Metal2.label": (10, 25), "Metal3.label": (30, 25), "Metal4.label": (50, 25),
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}

top = layout.create_cell("boglpf_tapsel")


def rect(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def place(master, x, y):
    top.insert(pya.DCellInstArray(master.cell_index(), pya.DTrans(x, y)))


def device(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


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
# String: one W = 10 um rppd body per segment, tops aligned at y = 0
# ----------------------------------------------------------------------------
# Each body keeps its schematic length and its own pair of contact heads,
# so every segment has the 7 ohm of heads that the cell's taps allow for.
# The dummies at both ends take the length of their neighbours.
WIDTH   = 10.0
R_PITCH = 11.0
HEAD    = (0.13, 0.43)       # head Metal1 beyond the body, in um

BODIES = [
    ("dummy", 104.875), ("xr1", 104.875), ("xr7", 2.15), ("xr5", 0.5), ("xr6", 8.97),
    ("xr4", 2.48), ("xr2", 2.54), ("xr0", 2.58), ("dummy", 2.58),
]

# head (column, end) of each node, in the order of the string
NODES = {
    "BOT": [(1, "bottom")],
    "t1":  [(1, "top"), (2, "top")],
    "t7":  [(2, "bottom"), (3, "bottom")],
    "t5":  [(3, "top"), (4, "top")],
    "t6":  [(4, "bottom"), (5, "bottom")],
    "t4":  [(5, "top"), (6, "top")],
    "t2":  [(6, "bottom"), (7, "bottom")],
    "TOP": [(7, "top")],
    "VSS": [(0, "top"), (0, "bottom"), (8, "top"), (8, "bottom")],
}


def head_y(column, end):
    """Centre of a head's Metal1 strip."""
    length = BODIES[column][1]
    return sum(HEAD) / 2 if end == "top" else -length - sum(HEAD) / 2


for column, (_, length) in enumerate(BODIES):
    place(device("rppd", w=f"{WIDTH:.3f}u", l=f"{length:.3f}u"), R_PITCH * column, -length)

# every used head gets a row of Via1 and a Metal2 strip of its own size
for heads in NODES.values():
    for column, end in heads:
        x0, y = R_PITCH * column, head_y(column, end)
        rect("Metal2", x0 + 0.02, y - 0.15, x0 + WIDTH - 0.02, y + 0.15)
        for index in range(19):
            square("Via1", x0 + 0.5 + 0.5 * index, y, 0.095)

# joints between neighbouring heads, across the gap between bodies
for net, heads in NODES.items():
    if net == "VSS" or len(heads) < 2:
        continue
    (left, end), (_, _) = heads
    y_left, y_right = head_y(left, end), head_y(left + 1, end)
    gap = R_PITCH * left + WIDTH + (R_PITCH - WIDTH) / 2
    rect("Metal2", gap - 1.0, min(y_left, y_right) - 0.15, gap + 1.0, max(y_left, y_right) + 0.15)

# BOT pad for the level above, which takes it to the replica's SB sense
# point. SB: the pad spans the whole 10 um head, so the 22 uA of the string
# crosses about 0.1 square of Metal2 (0.088 ohm/sq), about 0.01 ohm.
bot_y = head_y(1, "bottom")
rect("Metal2", R_PITCH + 0.02, bot_y - 2.15, R_PITCH + WIDTH - 0.02, bot_y + 0.15)
label("Metal2", "BOT", R_PITCH + WIDTH / 2, bot_y - 1.2)
label("Metal2", "TOP", R_PITCH * 7 + WIDTH / 2, head_y(7, "top"))

# ----------------------------------------------------------------------------
# Gate row: eight tap gates, then the matched gate among seven off dummies
# ----------------------------------------------------------------------------
# Each gate is an nmos below a pmos, one finger each, with side A (left
# column) on the string and side B (right column) on TAP or SENSE_OUT. Both
# gate contacts sit right of the device in the gap between them, and rise
# on Metal3 to the top edge.
G_PITCH = 3.0
G_X0    = 25.0
PTAP_Y  = 6.2
N_ROW   = 7.6
GATE_N  = N_ROW + 2.0 + 0.40         # nmos gate contact
BUS_B   = GATE_N + 0.65              # TAP and SENSE_OUT
BUS_A   = BUS_B + 0.65               # SENSE, and the tap gates' string side
GATE_P  = BUS_A + 0.65               # pmos gate contact
P_ROW   = GATE_P + 0.40
NTAP_Y  = P_ROW + 4.0 + 1.05
DVDD_Y  = NTAP_Y + 0.5               # Metal4 bar over the ntap strip
VSS_Y   = NTAP_Y + 2.05              # Metal4 bar above it
TOP_Y   = VSS_Y + 0.8

# (string node, nmos gate, pmos gate), left to right
GATES = [
    ("t1", "SEL1", "SEL_N1"), ("t7", "SEL3", "SEL_N3"), ("t7", "SEL7", "SEL_N7"),
    ("t5", "SEL5", "SEL_N5"), ("t6", "SEL6", "SEL_N6"), ("t4", "SEL4", "SEL_N4"),
    ("t2", "SEL2", "SEL_N2"), ("TOP", "SEL0", "SEL_N0"),
] + [("SENSE", "VSS", "DVDD")] * 3 + [("SENSE", "DVDD", "VSS")] + [("SENSE", "VSS", "DVDD")] * 4

nmos = device("nmos", w="2u", l="0.13u", ng=1)
pmos = device("pmos", w="4u", l="0.13u", ng=1)
gate_x = [G_X0 + G_PITCH * index for index in range(len(GATES))]

for x, (node, gate_n, gate_p) in zip(gate_x, GATES):
    place(nmos, x, N_ROW)
    place(pmos, x, P_ROW)
    side_a, side_b = x + 0.15, x + 0.66

    # sides A and B joined across the gap
    for column in (side_a, side_b):
        rect("Metal1", column - 0.08, N_ROW + 1.9, column + 0.08, P_ROW + 0.1)
    via1(side_b, BUS_B)
    via1(side_a, BUS_A)

    # gates out to the right of the device
    rect("GatPoly", x + 0.34, N_ROW + 1.9, x + 0.47, GATE_N + 0.15)
    rect("GatPoly", x + 0.34, GATE_N - 0.15, x + 1.40, GATE_N + 0.15)
    rect("GatPoly", x + 0.34, GATE_P - 0.15, x + 0.47, P_ROW + 0.1)
    rect("GatPoly", x + 0.34, GATE_P - 0.15, x + 2.10, GATE_P + 0.15)
    for gate_net, gx, gy in ((gate_n, x + 1.25, GATE_N), (gate_p, x + 1.95, GATE_P)):
        gate_contact(gx, gy)
        via1(gx, gy)
        via2(gx, gy)
        if gate_net in ("DVDD", "VSS"):
            bar = DVDD_Y if gate_net == "DVDD" else VSS_Y
            rect("Metal3", gx - 0.2, gy, gx + 0.2, bar + 0.2)
            via3(gx, bar)
        else:
            rect("Metal3", gx - 0.2, gy, gx + 0.2, TOP_Y)
            label("Metal3", gate_net, gx, TOP_Y - 0.2)

tap_x = gate_x[:8]
matched_x = gate_x[8:]
rect("Metal2", tap_x[0] + 0.46, BUS_B - 0.15, tap_x[-1] + 0.86, BUS_B + 0.15)
rect("Metal2", matched_x[0] + 0.46, BUS_B - 0.15, matched_x[-1] + 0.86, BUS_B + 0.15)
rect("Metal2", matched_x[0] - 0.05, BUS_A - 0.15, matched_x[-1] + 0.35, BUS_A + 0.15)
label("Metal2", "TAP", (tap_x[3] + tap_x[4]) / 2 + 0.66, BUS_B)

# SA: SENSE is labelled on the always-on gate's own column, so no wiring
# lies between the sense point and the gate. The off dummies on the bus
# carry no current.
label("Metal2", "SENSE", matched_x[3] + 0.15, BUS_A)
label("Metal2", "SENSE_OUT", matched_x[3] + 0.66, BUS_B)

# ----------------------------------------------------------------------------
# Channel: each string node on its own Metal4 track up to its gates
# ----------------------------------------------------------------------------
# Each riser stands on its node's upper head, or on the joint between its
# two heads, midway between the gates' own risers.
RISER = {"t1": 21.5, "t7": 32.5, "t5": 38.65, "t6": 54.5, "t4": 65.5, "t2": 76.5, "TOP": 84.0}
TRACK = {net: 1.2 + 0.7 * index for index, net in enumerate(RISER)}

for net, x in RISER.items():
    y_head = max(head_y(column, end) for column, end in NODES[net])
    via2(x, y_head)
    rect("Metal3", x - 0.2, y_head, x + 0.2, TRACK[net] + 0.2)
    via3(x, TRACK[net])
    ends = [x]
    for gx, (node, _, _) in zip(tap_x, GATES):
        if node == net:
            via3(gx + 0.15, TRACK[net])
            rect("Metal3", gx - 0.05, TRACK[net], gx + 0.35, BUS_A)
            via2(gx + 0.15, BUS_A)
            ends.append(gx + 0.15)
    rect("Metal4", min(ends) - 0.2, TRACK[net] - 0.15, max(ends) + 0.2, TRACK[net] + 0.15)

# ----------------------------------------------------------------------------
# Taps, well and supplies
# ----------------------------------------------------------------------------
ROW_LEFT, ROW_RIGHT = G_X0 - 0.6, gate_x[-1] + 3.5
place(device("ptap1", w=f"{R_PITCH * 8 + WIDTH:.3f}u", l="0.78u"), 0, PTAP_Y)
place(device("ntap1", w=f"{ROW_RIGHT - ROW_LEFT:.3f}u", l="1.0u"), ROW_LEFT, NTAP_Y)
rect("NWell", ROW_LEFT - 0.24, P_ROW - 0.60, ROW_RIGHT + 0.24, NTAP_Y + 1.24)

# DVDD: ntap strip up to its bar at the right end of the row
rect("Metal4", ROW_LEFT, DVDD_Y - 0.25, ROW_RIGHT, DVDD_Y + 0.25)
via1(ROW_RIGHT - 0.5, DVDD_Y)
via2(ROW_RIGHT - 0.5, DVDD_Y)
via3(ROW_RIGHT - 0.5, DVDD_Y)
label("Metal4", "DVDD", ROW_RIGHT - 0.5, DVDD_Y)

# VSS carries no DC current in this block: it holds the substrate, the
# dummy bodies and the gate ties. The star is the label at the right end.
# The plate from it to the ptap strip is Metal2 (0.088 ohm/sq), 22 um wide
# and 13 um tall, 0.6 squares or 0.05 ohm, with via rows at both ends.
ptap_mid = PTAP_Y + 0.39
for x_riser, y_low in ((1.5, head_y(0, "bottom")), (R_PITCH * 8 + 8.5, head_y(8, "bottom"))):
    rect("Metal2", x_riser - 0.5, y_low - 0.15, x_riser + 0.5, ptap_mid + 0.2)
    for dx in (-0.25, 0.25):
        square("Via1", x_riser + dx, ptap_mid, 0.095)
x_vss = R_PITCH * 8 + 8.5
plate_left = ROW_RIGHT + 1.0
rect("Metal2", plate_left, ptap_mid - 0.2, x_vss + 0.5, VSS_Y + 0.25)
rect("Metal3", plate_left, VSS_Y - 0.25, x_vss + 0.5, VSS_Y + 0.25)
for step in range(int((x_vss - plate_left - 0.9) / 0.5) + 1):
    x = plate_left + 0.3 + 0.5 * step
    square("Via1", x, ptap_mid, 0.095)
    square("Via2", x, VSS_Y, 0.095)
    square("Via3", x, VSS_Y, 0.095)
rect("Metal1", plate_left, ptap_mid - 0.17, x_vss + 0.5, ptap_mid + 0.17)
rect("Metal4", matched_x[0], VSS_Y - 0.25, x_vss + 0.5, VSS_Y + 0.25)
label("Metal4", "VSS", x_vss, VSS_Y)

layout.write(OUT)
box = top.dbbox()
print(f"boglpf_tapsel: {box.width():.2f} x {box.height():.2f} um, written to {OUT}")

# ============================================================================
# boglpf_ladder.py  ladder core drawn from SG13G2 PCells
# ============================================================================
# Run as: klayout -zz -r layout/boglpf_ladder.py -rd out=FILE.gds, with
# KLAYOUT_PATH pointing at the kit's klayout folder so that SG13_dev loads.

import pya

OUT = globals().get("out", "build/layout/boglpf_ladder.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal4.label": (50, 25), "Metal5.label": (67, 25),
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def place(cell, master, x, y):
    cell.insert(pya.DCellInstArray(master.cell_index(), pya.DTrans(x, y)))


def device(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


# ----------------------------------------------------------------------------
# Tile rows, in um from the tile's lower left corner
# ----------------------------------------------------------------------------
PTAP_HEIGHT = 0.78
N_ROW       = 1.40      # nmos Activ bottom
P_ROW       = 9.30      # pmos Activ bottom
NTAP_ROW    = 14.34
NTAP_HEIGHT = 1.00      # an ntap1 1 um wide passes NBL.a
ROW_PITCH   = 16.30
STRAP_RISE  = 0.40      # local rail straps above each row's Activ bottom
TRACK       = 0.28

# Only the node tracks cross the gap between the nmos and the pmos, on
# Metal3 at a 1 um pitch. Closer tracks would couple the halves of each node
# more, and wider ones would lengthen every gate and drain on the nodes. The
# bank lines run on Metal4 over the footers and headers that they drive.
NODE_TRACK = {"OUTP": 4.90, "OUTN": 5.90, "INP": 6.90, "INN": 7.90}
FOOT_TRACK = {"VRAIL": 1.00, "BANK0": 1.70, "BANK1": 2.40, "BANK2": 3.10}
HEAD_TRACK = {"VSS": 10.10, "BANK_N0": 10.80, "BANK_N1": 11.50, "BANK_N2": 12.20}


# ----------------------------------------------------------------------------
# Via stacks
# ----------------------------------------------------------------------------
def via1(cell, x, y):
    rect(cell, "Metal1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)
    square(cell, "Via1", x, y, 0.095)
    square(cell, "Metal2", x, y, 0.2)


def via2(cell, x, y):
    square(cell, "Metal2", x, y, 0.2)
    square(cell, "Via2", x, y, 0.095)


def gate_contact(cell, x, y):
    square(cell, "GatPoly", x, y, 0.15)
    square(cell, "Cont", x, y, 0.08)
    square(cell, "Metal1", x, y, 0.17)


def riser(cell, x, y_from, y_to):
    """Gate contact at y_from up or down on Metal3 to a Metal4 bank line at y_to."""
    square(cell, "Via1", x, y_from, 0.095)
    square(cell, "Metal2", x, y_from, 0.2)
    square(cell, "Via2", x, y_from, 0.095)
    low, high = min(y_from, y_to), max(y_from, y_to)
    rect(cell, "Metal3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
    square(cell, "Via3", x, y_to, 0.095)


# ----------------------------------------------------------------------------
# Tile: two or four inverters round a header over a footer
# ----------------------------------------------------------------------------
# Each inverter is an nmos below a pmos of L = 0.3 um, one finger, with its
# drain column on the outer side. The header and footer have L = 0.13 um.
COLUMN = (0.15, 0.83)    # contact columns of a one-finger L = 0.3 um device
GATE   = (0.34, 0.64)
ACTIV  = 0.98
FINGER = 0.51            # column pitch of an L = 0.13 um device
EAR    = 0.40            # gate contact clear of the Activ edge


def inverter(cell, x0, wn, wp, drain_side, gate_net, drain_net, dummy):
    nmos = device("nmos", w=f"{wn:.3f}u", l="0.3u", ng=1)
    pmos = device("pmos", w=f"{wp:.3f}u", l="0.3u", ng=1)
    place(cell, nmos, x0, N_ROW)
    place(cell, pmos, x0, P_ROW)
    drain, source = (COLUMN if drain_side == "left" else COLUMN[::-1])
    drain, source = x0 + drain, x0 + source
    gate_left, gate_right = x0 + GATE[0], x0 + GATE[1]
    ear = gate_right + 0.21 if drain_side == "left" else gate_left - 0.21

    def ear_at(y):
        rect(cell, "GatPoly", min(ear - 0.15, gate_left), y - 0.15, max(ear + 0.15, gate_right), y + 0.15)
        gate_contact(cell, ear, y)

    if dummy:
        # every terminal on its own rail, so the device is a shorted dummy
        low, high = N_ROW + wn + EAR, P_ROW - EAR
        rect(cell, "GatPoly", gate_left, N_ROW + wn, gate_right, low)
        rect(cell, "GatPoly", gate_left, high, gate_right, P_ROW)
        ear_at(low)
        ear_at(high)
        rect(cell, "Metal1", source - 0.08, N_ROW + wn - 0.1, source + 0.08, low)
        rect(cell, "Metal1", source - 0.08, high, source + 0.08, P_ROW + 0.1)
        for x in (drain, source):
            rect(cell, "Metal1", x - 0.08, PTAP_HEIGHT / 2, x + 0.08, N_ROW + 0.1)
            rect(cell, "Metal1", x - 0.08, P_ROW + wp - 0.1, x + 0.08, NTAP_ROW + 0.5)
        return

    rect(cell, "GatPoly", gate_left, N_ROW + wn, gate_right, P_ROW)
    ear_at(NODE_TRACK[gate_net])
    via1(cell, ear, NODE_TRACK[gate_net])
    via2(cell, ear, NODE_TRACK[gate_net])
    rect(cell, "Metal1", drain - 0.08, N_ROW + wn - 0.1, drain + 0.08, P_ROW + 0.1)
    via1(cell, drain, NODE_TRACK[drain_net])
    via2(cell, drain, NODE_TRACK[drain_net])
    via1(cell, source, N_ROW + STRAP_RISE)
    via1(cell, source, P_ROW + STRAP_RISE)
    return source


def switches(cell, x0, wh, ngh, wf, ngf, head_net, foot_net, dummy):
    """Header over footer, gates contacted on bars facing the gap."""
    head = device("pmos", w=f"{wh:.3f}u", l="0.13u", ng=ngh)
    foot = device("nmos", w=f"{wf:.3f}u", l="0.13u", ng=ngf)
    place(cell, head, x0, P_ROW)
    place(cell, foot, x0, N_ROW)
    width = 0.30 + FINGER * ngh
    middle = x0 + width / 2
    head_x, foot_x = (middle, middle) if dummy else (middle - 0.30, middle + 0.30)
    head_top, foot_top = P_ROW + wh / ngh, N_ROW + wf / ngf
    polys = (x0 + 0.34, x0 + 0.34 + FINGER * (ngh - 1) + 0.13)

    # gate bars and contacts
    rect(cell, "GatPoly", min(polys[0], head_x - 0.15), P_ROW - 0.56, max(polys[1], head_x + 0.15), P_ROW - 0.18)
    rect(cell, "GatPoly", min(polys[0], foot_x - 0.15), foot_top + 0.18, max(polys[1], foot_x + 0.15), foot_top + 0.56)
    gate_contact(cell, head_x, P_ROW - 0.41)
    gate_contact(cell, foot_x, foot_top + 0.41)
    if dummy:
        # gates tied to the middle column, which is on the rail
        rect(cell, "Metal1", middle - 0.08, P_ROW - 0.41, middle + 0.08, P_ROW + 0.1)
        rect(cell, "Metal1", middle - 0.08, foot_top - 0.1, middle + 0.08, foot_top + 0.41)
    else:
        riser(cell, head_x, P_ROW - 0.41, HEAD_TRACK[head_net])
        riser(cell, foot_x, foot_top + 0.41, FOOT_TRACK[foot_net])

    # sources to the taps, drains to the local rails
    for finger in range(ngh + 1):
        x = x0 + 0.15 + FINGER * finger
        if finger % 2 == 0 or dummy:
            rect(cell, "Metal1", x - 0.08, head_top - 0.1, x + 0.08, NTAP_ROW + 0.5)
            rect(cell, "Metal1", x - 0.08, PTAP_HEIGHT / 2, x + 0.08, N_ROW + 0.1)
        else:
            via1(cell, x, P_ROW + STRAP_RISE)
            via1(cell, x, N_ROW + STRAP_RISE)
    return x0 + width


def taps(cell, width):
    place(cell, device("ptap1", w=f"{width - 0.4:.3f}u", l=f"{PTAP_HEIGHT:.2f}u"), 0.2, 0)
    place(cell, device("ntap1", w=f"{width - 0.4:.3f}u", l=f"{NTAP_HEIGHT:.2f}u"), 0.2, NTAP_ROW)


def straps(cell, left, right):
    for y in (N_ROW + STRAP_RISE, P_ROW + STRAP_RISE):
        rect(cell, "Metal2", left - 0.2, y - TRACK / 2, right + 0.2, y + TRACK / 2)


GAP = 0.82               # Activ to Activ inside a tile


def gm_tile(name, wn, wp, wh, wf, bank, dummy=False):
    """One boglpf_gm sub-unit: inverter 1, header over footer, inverter 2."""
    cell = layout.create_cell(name)
    x = 0.60
    left = inverter(cell, x, wn, wp, "left", "INP", "OUTN", dummy)
    x += ACTIV + GAP
    x = switches(cell, x, wh, 2, wf, 2, *bank, dummy) + GAP
    right = inverter(cell, x, wn, wp, "right", "INN", "OUTP", dummy)
    width = x + ACTIV + 0.68
    if not dummy:
        straps(cell, left, right)
    taps(cell, width)
    return cell, width


def ring_tile(name, wnd, wpd, wnc, wpc, bank, dummy=False):
    """One boglpf_ring sub-unit: Inv4 and Inv6 drive OUTP, Inv3 and Inv5 OUTN."""
    cell = layout.create_cell(name)
    x = 0.60
    left = inverter(cell, x, wnd, wpd, "left", "OUTP", "OUTP", dummy)
    x += ACTIV + GAP
    inverter(cell, x, wnc, wpc, "left", "OUTN", "OUTP", dummy)
    x += ACTIV + GAP
    x = switches(cell, x, 16, 4, 8, 4, *bank, dummy) + GAP
    inverter(cell, x, wnc, wpc, "right", "OUTP", "OUTN", dummy)
    x += ACTIV + GAP
    right = inverter(cell, x, wnd, wpd, "right", "OUTN", "OUTN", dummy)
    width = x + ACTIV + 0.66
    if not dummy:
        straps(cell, left, right)
    taps(cell, width)
    return cell, width


# ----------------------------------------------------------------------------
# Rows: eleven sub-units between two dummy tiles
# ----------------------------------------------------------------------------
# Sub-units 0 to 4 are always on (header gate at VSS, footer gate at VRAIL),
# 5 and 6 follow bank 0, 7 and 8 bank 1, 9 and 10 bank 2, in every row.
BANKS = [("VSS", "VRAIL")] * 5 + [("BANK_N0", "BANK0")] * 2 + [("BANK_N1", "BANK1")] * 2 \
    + [("BANK_N2", "BANK2")] * 2


def row_cell(name, build, sizes):
    cell = layout.create_cell(name)
    tiles = {}
    for bank in sorted(set(BANKS)):
        tiles[bank] = build(f"{name}_{bank[1].lower()}", *sizes, bank)
    dummy, width = build(f"{name}_dummy", *sizes, ("VRAIL", "VSS"), dummy=True)
    place(cell, dummy, 0, 0)
    for index, bank in enumerate(BANKS):
        place(cell, tiles[bank][0], width * (index + 1), 0)
    place(cell, dummy, width * 12, 0)
    return cell, width * 13


ROWS = {
    "input": row_cell("boglpf_ladder_input", gm_tile, (0.835, 2.11, 8.88, 4.44)),
    "unit":  row_cell("boglpf_ladder_unit", gm_tile, (0.75, 1.9, 8.0, 4.0)),
    "ring1": row_cell("boglpf_ladder_ring1", ring_tile, (1.425, 3.61, 0.75, 1.9)),
    "ring2": row_cell("boglpf_ladder_ring2", ring_tile, (0.375, 0.95, 0.46, 1.16)),
    "ring3": row_cell("boglpf_ladder_ring3", ring_tile, (1.48, 3.745, 0.75, 1.9)),
}

# Bottom to top, with each row's tracks as the ladder nodes that they carry.
# The order is symmetric about ring 2, so both input units, both forward and
# both backward gyrator units see the same kind of neighbour.
STACK = [
    ("ring3", {"OUTP": "OUTP", "OUTN": "OUTN"}),
    ("input", {"INP": "INP", "INN": "INN", "OUTP": "n1p", "OUTN": "n1n"}),            # xin2
    ("unit",  {"INP": "n2p", "INN": "n2n", "OUTP": "OUTP", "OUTN": "OUTN"}),          # x23
    ("unit",  {"INP": "OUTP", "INN": "OUTN", "OUTP": "n2n", "OUTN": "n2p"}),          # x32
    ("ring2", {"OUTP": "n2p", "OUTN": "n2n"}),
    ("unit",  {"INP": "n2p", "INN": "n2n", "OUTP": "n1n", "OUTN": "n1p"}),            # x21
    ("unit",  {"INP": "n1p", "INN": "n1n", "OUTP": "n2p", "OUTN": "n2n"}),            # x12
    ("input", {"INP": "INP", "INN": "INN", "OUTP": "n1p", "OUTN": "n1n"}),            # xin1
    ("ring1", {"OUTP": "n1p", "OUTN": "n1n"}),
]

# ----------------------------------------------------------------------------
# Core: bank and rail spines left, node spines right, capacitors beyond
# ----------------------------------------------------------------------------
# The rows are aligned on the right, so that no node track runs further than
# its own row. The bank and rail spines are on Metal5 over the Metal4 bank
# lines, the node spines on Metal4 over the Metal3 node tracks.
top = layout.create_cell("boglpf_ladder")

CONTROL = ["VSS", "VRAIL", "BANK0", "BANK_N0", "BANK1", "BANK_N1", "BANK2", "BANK_N2"]
NODES   = ["INP", "INN", "n1p", "n1n", "n2p", "n2n", "OUTP", "OUTN"]
SPINE   = {"VSS": 1.0, "VRAIL": 1.0}        # widths, 0.5 um elsewhere
SPINE_PITCH = 1.6

spine_x = {net: 0.8 + SPINE_PITCH * index for index, net in enumerate(CONTROL)}
ARRAY_X = spine_x[CONTROL[-1]] + 2.0
ARRAY_RIGHT = ARRAY_X + max(width for _, width in ROWS.values())
node_x0 = ARRAY_RIGHT + 2.0
spine_x.update({net: node_x0 + SPINE_PITCH * index for index, net in enumerate(NODES)})
HEIGHT = ROW_PITCH * len(STACK)
node_span = {}


def via(layer, x, y):
    below, above = {"Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}[layer]
    square(top, below, x, y, 0.2)
    square(top, layer, x, y, 0.095)
    square(top, above, x, y, 0.2)


for index, (kind, nodes) in enumerate(STACK):
    cell, width = ROWS[kind]
    y0 = ROW_PITCH * index
    x0 = ARRAY_RIGHT - width
    place(top, cell, x0, y0)

    # node tracks out to the node spines
    for net, y in NODE_TRACK.items():
        if net in nodes:
            x = spine_x[nodes[net]]
            rect(top, "Metal3", x0, y0 + y - TRACK / 2, x + 0.2, y0 + y + TRACK / 2)
            via("Via3", x, y0 + y)
            low, high = node_span.get(nodes[net], (y0 + y, y0 + y))
            node_span[nodes[net]] = (min(low, y0 + y), max(high, y0 + y))

    # bank lines out to the bank spines
    for net, y in list(FOOT_TRACK.items()) + list(HEAD_TRACK.items()):
        x = spine_x[net]
        rect(top, "Metal4", x - 0.2, y0 + y - TRACK / 2, ARRAY_RIGHT, y0 + y + TRACK / 2)
        via("Via4", x, y0 + y)

    # tap strips to the rail spines
    for net, y in (("VSS", y0 + PTAP_HEIGHT / 2), ("VRAIL", y0 + NTAP_ROW + NTAP_HEIGHT / 2)):
        x = spine_x[net]
        rect(top, "Metal1", x - 0.4, y - 0.25, ARRAY_RIGHT, y + 0.25)
        for dx in (-0.25, 0.25):
            for layer in ("Via1", "Via2", "Via3", "Via4"):
                square(top, layer, x + dx, y, 0.095)
        for metal in ("Metal2", "Metal3", "Metal4"):
            rect(top, metal, x - 0.45, y - 0.2, x + 0.45, y + 0.2)

    # one well for the row's pmos and its ntap strip
    rect(top, "NWell", x0, y0 + P_ROW - 0.60, ARRAY_RIGHT, y0 + NTAP_ROW + NTAP_HEIGHT + 0.24)

for net in CONTROL:
    half = SPINE.get(net, 0.5) / 2
    rect(top, "Metal5", spine_x[net] - half, 0, spine_x[net] + half, HEIGHT)

# ----------------------------------------------------------------------------
# Node capacitors, each floating cmim as two halves in anti-parallel
# ----------------------------------------------------------------------------
# (top plate, bottom plate, side in um, lower edge in um), sides as in the
# schematic
CAPACITORS = [
    ("n1p",  "n1n",  9.925, HEIGHT - 16.0),
    ("n1n",  "n1p",  9.925, HEIGHT - 31.0),
    ("n2p",  "n2n",  3.56,  ROW_PITCH * 4.5 + 1.5),
    ("n2n",  "n2p",  3.56,  ROW_PITCH * 4.5 - 8.5),
    ("OUTP", "OUTN", 9.265, 19.0),
    ("OUTN", "OUTP", 9.265, 4.0),
]
CAP_X = spine_x[NODES[-1]] + 4.0


def reach(net, low, high):
    span = node_span[net]
    node_span[net] = (min(span[0], low), max(span[1], high))


for top_net, bottom_net, side, y in CAPACITORS:
    cmim = device("cmim", w=f"{side:.3f}u", l=f"{side:.3f}u")
    place(top, cmim, CAP_X, y)
    plate = cmim.dbbox_per_layer(LAYER["TopMetal1"]).moved(pya.DVector(CAP_X, y))

    # bottom plate out on Metal5 to its spine
    x = spine_x[bottom_net]
    reach(bottom_net, y, y + 1.0)
    rect(top, "Metal5", x - 0.25, y, CAP_X, y + 1.0)
    for dy in (0.25, 0.75):
        square(top, "Via4", x, y + dy, 0.095)

    # top plate out on TopMetal1, flush with the plate's top edge, down
    # through Metal5 to its spine
    x = spine_x[top_net]
    y_strap = plate.top - 1.0
    reach(top_net, y_strap - 0.45, y_strap + 0.45)
    rect(top, "TopMetal1", x - 0.9, y_strap - 1.0, plate.left + 1.0, plate.top)
    square(top, "TopVia1", x, y_strap, 0.21)
    rect(top, "Metal5", x - 0.31, y_strap - 0.45, x + 0.31, y_strap + 0.45)
    for dy in (-0.25, 0.25):
        square(top, "Via4", x, y_strap + dy, 0.095)

for net in NODES:
    low, high = node_span[net]
    rect(top, "Metal4", spine_x[net] - 0.25, low - 0.5, spine_x[net] + 0.25, high + 0.5)

# ----------------------------------------------------------------------------
# Port and node labels on the spines
# ----------------------------------------------------------------------------
for net in CONTROL:
    top.shapes(LAYER["Metal5.label"]).insert(pya.DText(net, pya.DTrans(spine_x[net], HEIGHT - 0.5)))
for net in NODES:
    top.shapes(LAYER["Metal4.label"]).insert(pya.DText(net, pya.DTrans(spine_x[net], node_span[net][1])))

layout.write(OUT)
box = top.dbbox()
print(f"boglpf_ladder: {box.width():.2f} x {box.height():.2f} um, written to {OUT}")

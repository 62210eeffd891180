# ============================================================================
# boglpf_replica.py  replica array and mirror arrays from SG13G2 PCells
# ============================================================================
# Run as: klayout -zz -r layout/boglpf_replica.py -rd out=FILE.gds, with
# KLAYOUT_PATH pointing at the kit's klayout folder so that SG13_dev loads.

import os
import pya

OUT = globals().get("out", "build/layout/boglpf_replica.gds")
LADDER = os.path.join(os.path.dirname(OUT) or ".", "boglpf_ladder.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "pSD": (14, 0), "ThickGateOx": (44, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "Metal3.label": (30, 25), "Metal5.label": (67, 25), "TopMetal2.label": (134, 25),
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}

top = layout.create_cell("boglpf_replica")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    cell.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, half):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - half, y - half, x + half, y + half)


def place(cell, master, x, y):
    cell.insert(pya.DCellInstArray(master.cell_index(), pya.DTrans(snap(x), snap(y))))


def label(layer, net, x, y):
    top.shapes(LAYER[layer]).insert(pya.DText(net, pya.DTrans(x, y)))


# ----------------------------------------------------------------------------
# Sub-unit tiles, read from the drawn ladder core
# ----------------------------------------------------------------------------
# The tiles are copied with their PCell variants into this layout, so that
# the replica's sub-units are the ladder's sub-units as drawn.
ladder = pya.Layout()
ladder.read(LADDER)


def tile(name):
    cell = layout.create_cell(name)
    cell.copy_tree(ladder.cell(name))
    return cell


TILE = {
    "base":  tile("boglpf_ladder_unit_vrail"),
    1:       tile("boglpf_ladder_unit_bank0"),
    2:       tile("boglpf_ladder_unit_bank1"),
    3:       tile("boglpf_ladder_unit_bank2"),
    "dummy": tile("boglpf_ladder_unit_dummy"),
}
TILE_WIDTH  = 6.20
ROW_PITCH   = 16.30
PTAP_Y      = 0.39
NTAP_Y      = 14.84
P_ROW       = 9.30
TRACK       = 0.28

# Footer and header gate tracks in the tile, by switch position. Position 0
# is the always-on tile, whose footer goes to DVDD and header to VSS.
FOOT_Y = [1.00, 1.70, 2.40, 3.10]
HEAD_Y = [10.10, 10.80, 11.50, 12.20]

# Node bands on Metal3 over the tile's node tracks (4.90 inverter 2 drain,
# 5.90 inverter 1 drain, 6.90 inverter 1 gate, 7.90 inverter 2 gate), each
# doubled on Metal4. They stay clear of the switch risers below 4.01 and
# above 8.69 um.
MAIN_BANDS = [("SB", 4.25, 5.10), ("SA", 5.40, 7.40), ("SB", 7.76, 8.40)]
CROSS_BANDS = [("SB", 4.25, 5.10), ("SA", 5.60, 6.20), ("SB", 6.60, 7.20), ("SA", 7.60, 8.40)]
BAND_M4_LOW = 3.50       # the SB drain band is wider on Metal4, which has no risers

# ----------------------------------------------------------------------------
# Array plan: 20 x 9 sub-units inside a ring of dummies
# ----------------------------------------------------------------------------
# Main rows 0 to 7 hold the 96 base sub-units and the trim sub-units. Each
# segment and bank is split between a row and its mirror row, with reversed
# columns, so every group is centred on the array. Three trim groups at most
# share a row, one on each free switch position.
COLUMNS = 20
ROW_GROUPS = [
    [("TRIM_SEG0", 4), ("TRIM_SEG4", 4), ("TRIM_BANK0", 1)],
    [("TRIM_SEG1", 4), ("TRIM_SEG5", 4), ("TRIM_BANK1", 2)],
    [("TRIM_SEG2", 4), ("TRIM_SEG6", 4)],
    [("TRIM_SEG3", 4), ("spare", 1)],
]
COMPLEMENT = {
    "TRIM_BANK0": "TRIM_BANK_N0", "TRIM_BANK1": "TRIM_BANK_N1",
    **{f"TRIM_SEG{index}": f"TRIM_SEG_N{index}" for index in range(7)},
}


def spread(groups):
    """Columns of a row, each group spread evenly among the base tiles."""
    counts = dict(groups)
    counts["base"] = COLUMNS - sum(counts.values())
    placed = {name: 0 for name in counts}
    row = []
    for column in range(COLUMNS):
        name = max(counts, key=lambda g: (column + 1) * counts[g] / COLUMNS - placed[g])
        placed[name] += 1
        row.append(name)
    return row


ROWS = []
for groups in ROW_GROUPS:
    ROWS.append((spread(groups), [name for name, _ in groups if name != "spare"]))
ROWS = ROWS + [("cross", None)] + [(columns[::-1], names) for columns, names in ROWS[::-1]]

# the gds cancelling sub-units sit in the middle row, the VCM sub-unit at its end
CROSS_COLUMNS = range(7, 12)
VCM_COLUMN = COLUMNS - 1

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
CONTROL = ["DVDD", "VSS", "TRIM_BANK0", "TRIM_BANK_N0", "TRIM_BANK1", "TRIM_BANK_N1"] + \
    [f"TRIM_SEG{index}" for index in range(7)] + [f"TRIM_SEG_N{index}" for index in range(7)]
CONTROL_PITCH = 1.6
control_x = {net: 1.0 + CONTROL_PITCH * index for index, net in enumerate(CONTROL)}

ARRAY_X = control_x[CONTROL[-1]] + 2.5
ARRAY_WIDTH = TILE_WIDTH * (COLUMNS + 2)
ARRAY_RIGHT = ARRAY_X + ARRAY_WIDTH

# Rail, ground and sense spines on TopMetal2 over the array's middle
# columns, 6 um wide at the 5 um spacing that TopMetal2 asks of wide lines.
SPINE_WIDTH = 6.0
SPINE_PITCH = 11.2
spine_x = {net: ARRAY_X + ARRAY_WIDTH / 2 + SPINE_PITCH * (index - 1.5)
           for index, net in enumerate(["VSS", "SB", "SA", "VRAIL"])}


# ----------------------------------------------------------------------------
# Via stacks
# ----------------------------------------------------------------------------
def via(layer, x, y):
    below, above = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
                    "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}[layer]
    square(top, below, x, y, 0.2)
    square(top, layer, x, y, 0.095)
    square(top, above, x, y, 0.2)


def top_stack(x, y):
    """A Metal3 spine's end up to TopMetal1, with a few vias of each kind."""
    for layer in ("Metal3", "Metal4", "Metal5"):
        square(top, layer, x, y, 0.8)
    for dx in (-0.5, 0.0, 0.5):
        for dy in (-0.5, 0.0, 0.5):
            square(top, "Via3", x + dx, y + dy, 0.095)
            square(top, "Via4", x + dx, y + dy, 0.095)
    for dx in (-0.42, 0.42):
        for dy in (-0.42, 0.42):
            square(top, "TopVia1", x + dx, y + dy, 0.21)
    square(top, "TopMetal1", x, y, 1.3)


# ----------------------------------------------------------------------------
# Mirror, cascode and sink arrays
# ----------------------------------------------------------------------------
# Every device is a one-finger PCell placed on its own, so that the unit
# mirrors can be interleaved. Each row runs a Metal2 track for every net it
# uses above the devices, and each track runs left to that net's Metal3
# spine. The sources, drains and gates rise on Metal1 to their tracks.
GAP = 0.60               # Activ to Activ between units
TRACK_PITCH = 0.90
TRACK_WIDTH = 0.50
TRACK_WIDTH_OF = {"VDD": 1.5, "VSS": 1.5}   # supply tracks carry a row's current along it
NET_SPINES = ["VDD", "VSS", "pb", "pc", "samid", "skmid", "fdmid", "pmid", "SA", "sk", "FEED",
              "SB", "IREF", "pbm", "ncas", "ncasm", "IBIAS", "IDET"]
SPINE_WIDTH_OF = {"VDD": 2.0, "VSS": 2.0}
net_x = {}
x = 1.0
for net in NET_SPINES:
    net_x[net] = x + SPINE_WIDTH_OF.get(net, 0.5) / 2
    x += SPINE_WIDTH_OF.get(net, 0.5) + 0.6
DEVICE_X = x + 2.0
net_span = {}


def reach(net, y):
    low, high = net_span.get(net, (y, y))
    net_span[net] = (min(low, y), max(high, y))


def device_row(y0, kind, units, bulk):
    """Units (w, l, source, gate, drain) left to right; returns the row top."""
    tracks = []
    for unit in units:
        for net in unit[2:]:
            if net not in tracks:
                tracks.append(net)
    track_y = {}
    y = y0 + max(u[0] for u in units) + 0.95
    for net in tracks:
        width = TRACK_WIDTH_OF.get(net, TRACK_WIDTH)
        track_y[net] = y + width / 2
        y += width + TRACK_PITCH - TRACK_WIDTH

    x = DEVICE_X
    for w, l, source, gate, drain in units:
        pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": 1})
        place(top, pcell, x, y0)
        columns = ((x + 0.15, source), (x + l + 0.53, drain))
        for cx, net in columns:
            rect(top, "Metal1", cx - 0.08, y0 + w - 0.1, cx + 0.08, track_y[net])
            via("Via1", cx, track_y[net])
        gx = x + 0.34 + l / 2
        gy = y0 + w + 0.41
        rect(top, "GatPoly", x + 0.34, y0 + w, x + 0.34 + l, gy + 0.15)
        square(top, "Cont", gx, gy, 0.08)
        square(top, "Metal1", gx, gy, 0.17)
        rect(top, "Metal1", gx - 0.08, gy, gx + 0.08, track_y[gate])
        via("Via1", gx, track_y[gate])
        x += l + 0.68 + GAP
    right = x - GAP

    for net, y in track_y.items():
        half = TRACK_WIDTH_OF.get(net, TRACK_WIDTH) / 2
        rect(top, "Metal2", net_x[net] - 0.25, y - half, right + 0.2, y + half)
        via("Via2", net_x[net], y)
        reach(net, y)

    # one thick-oxide region for the row, and one pSD for a pmos row, so that
    # the units' own layers leave no gaps below the minimum space
    height = max(u[0] for u in units)
    rect(top, "ThickGateOx", DEVICE_X - 0.7, y0 - 0.6, right + 0.7, y0 + height + 0.7)
    if kind.startswith("pmos"):
        rect(top, "pSD", DEVICE_X - 0.2, y0 - 0.4, right + 0.2, y0 + height + 0.4)

    # bulk strip below the devices
    tap_y = y0 - 1.9
    if kind.startswith("pmos"):
        place(top, layout.create_cell("ntap1", "SG13_dev", {"w": f"{right - DEVICE_X:.3f}u", "l": "1u"}),
              DEVICE_X, tap_y)
        rect(top, "NWell", DEVICE_X - 1.0, tap_y - 0.6, right + 1.0, y0 + max(u[0] for u in units) + 0.8)
        strip = (tap_y + 0.25, tap_y + 0.75)
    else:
        place(top, layout.create_cell("ptap1", "SG13_dev", {"w": f"{right - DEVICE_X:.3f}u", "l": "0.78u"}),
              DEVICE_X, tap_y)
        strip = (tap_y + 0.14, tap_y + 0.64)
    rect(top, "Metal1", net_x[bulk] - 0.2, strip[0], right, strip[1])
    via("Via1", net_x[bulk], sum(strip) / 2)
    via("Via2", net_x[bulk], sum(strip) / 2)
    reach(bulk, sum(strip) / 2)
    return max(track_y.values()) + 1.4


def centroid(slots, groups):
    """Point-symmetric assignment of groups (name, count) to slots, the odd
    group on the centre slot."""
    order = [None] * slots
    odd = [name for name, count in groups if count % 2]
    if odd:
        order[slots // 2] = odd[0]
    pairs = {name: count // 2 for name, count in groups}
    total = sum(pairs.values())
    placed = {name: 0 for name in pairs}
    for index in range(slots // 2):
        name = max(pairs, key=lambda g: (index + 1) * pairs[g] / total - placed[g])
        placed[name] += 1
        order[index] = order[slots - 1 - index] = name
    return order


# PMOS units of 5.5u/2u: 128 sense, 33 sink reference, 4 feed, 4 reference,
# and 6 spares, 5 rows of 35 with a dummy at each end
MIRROR_ROWS, MIRROR_COLUMNS = 5, 35
MIRROR = centroid(MIRROR_ROWS * MIRROR_COLUMNS,
                  [("sk", 33), ("sa", 128), ("fd", 4), ("ref", 4), ("spare", 6)])
MID = {"sa": ("samid", "SA"), "sk": ("skmid", "sk"), "fd": ("fdmid", "FEED"), "ref": ("pmid", "pb"),
       "spare": ("VDD", "VDD")}

# NMOS units of 2.75u/2u: the sk diode's 33 and SB's 132, 5 rows of 33
SINK_ROWS, SINK_COLUMNS = 5, 33
SINK = centroid(SINK_ROWS * SINK_COLUMNS, [("diode", 33), ("out", 132)])

y = 4.0

# IREF mirrors and the cascode bias
small_nmos = [(2.0, 2.0, "VSS", "IREF", "IREF")] * 5 + [(2.2, 2.0, "VSS", "IREF", "pbm")] * 5 + \
    [(2.2, 2.0, "pbm", "ncas", "pb")] * 5 + [(2.0, 2.0, "VSS", "IREF", "pc")] + \
    [(2.5, 2.0, "VSS", "IREF", "IBIAS")] * 2 + [(1.0, 2.0, "VSS", "IREF", "IDET")] + \
    [(1.0, 2.0, "ncasm", "ncas", "ncas"), (1.0, 2.0, "VSS", "ncasm", "ncasm")]
y = device_row(y, "nmosHV", small_nmos, "VSS") + 2.5

# SB sink
for row in range(SINK_ROWS):
    units = [(2.75, 2.0, "VSS", "VSS", "VSS")]
    for name in SINK[row * SINK_COLUMNS:(row + 1) * SINK_COLUMNS]:
        units.append((2.75, 2.0, "VSS", "sk", "sk" if name == "diode" else "SB"))
    units.append((2.75, 2.0, "VSS", "VSS", "VSS"))
    y = device_row(y, "nmosHV", units, "VSS") + 1.0
y += 4.0

# cascode bias leg and the leak bias of the NMOS cascode
y = device_row(y, "pmosHV", [(1.0, 2.0, "VDD", "pc", "pc"), (1.0, 20.0, "VDD", "VSS", "ncas")], "VDD") + 1.0

# unit mirrors and their cascodes, row by row in the same order
for row in range(MIRROR_ROWS):
    names = MIRROR[row * MIRROR_COLUMNS:(row + 1) * MIRROR_COLUMNS]
    dummy = (5.5, 2.0, "VDD", "VDD", "VDD")
    mirror = [dummy] + [(5.5, 2.0, "VDD", "VDD" if n == "spare" else "pb", MID[n][0]) for n in names] + [dummy]
    cascode = [dummy] + [(5.5, 2.0, MID[n][0], "VDD" if n == "spare" else "pc", MID[n][1]) for n in names] + [dummy]
    y = device_row(y, "pmosHV", mirror, "VDD") + 1.0
    y = device_row(y, "pmosHV", cascode, "VDD") + 1.0
MIRROR_TOP = y

for net, (low, high) in net_span.items():
    half = SPINE_WIDTH_OF.get(net, 0.5) / 2
    rect(top, "Metal3", net_x[net] - half, low - 0.3, net_x[net] + half, high + 0.3)

for net in ("IREF", "IBIAS", "IDET", "FEED", "VDD"):
    label("Metal3.label", net, net_x[net], net_span[net][0])

# ----------------------------------------------------------------------------
# Force wiring from the mirrors to the spines
# ----------------------------------------------------------------------------
# SA and SB force currents enter their spines at the lower end, and the
# mirror's ground joins the VSS spine there too. Each runs on TopMetal1 from
# its Metal3 net spine, at its own height above the mirror array.
LINK_Y = {"VSS": MIRROR_TOP + 4.0, "SB": MIRROR_TOP + 10.0, "SA": MIRROR_TOP + 16.0}
for net, y in LINK_Y.items():
    half = SPINE_WIDTH_OF.get(net, 0.5) / 2
    rect(top, "Metal3", net_x[net] - half, net_span[net][1], net_x[net] + half, y + 0.3)
    top_stack(net_x[net], y)
    rect(top, "TopMetal1", net_x[net] - 1.0, y - 1.0, spine_x[net] + 2.95, y + 1.0)
    for dx in (-1.96, 0.0, 1.96):
        square(top, "TopVia2", spine_x[net] + dx, y, 0.45)

ARRAY_Y = LINK_Y["SA"] + 10.0
ARRAY_TOP = ARRAY_Y + ROW_PITCH * (len(ROWS) + 2)
CENTRE_Y = (ARRAY_Y + ARRAY_TOP) / 2

# ----------------------------------------------------------------------------
# Replica array
# ----------------------------------------------------------------------------
# Metal1 centre and Metal2 to Metal4 spans of the tap strips, and the rows of
# Via2 and Via3 between them. They stay 0.24 um from the tile's own Metal2,
# risers and bank lines, and from the next row's strip.
STRIPS = {
    "VSS":   {"Metal1": PTAP_Y, "Metal2": (-0.80, 1.35), "Metal3": (-0.80, 0.55),
              "Metal4": (-0.80, 0.60), "vias": (-0.50, 0.10)},
    "VRAIL": {"Metal1": NTAP_Y, "Metal2": (10.15, 15.24), "Metal3": (12.65, 15.24),
              "Metal4": (12.60, 15.24), "vias": (12.90, 13.50, 14.10, 14.70)},
}


# The highest tap pad on each spine. The top dummy row's VRAIL tap reaches
# past the array, and the spine runs on over it so that its TopVia2 lie
# inside TopMetal2 with the 0.5 um enclosure of TV2.d.
spine_reach = {}


def spine_tap(net, bands):
    """Metal4 bands up to the net's TopMetal2 spine through via arrays."""
    sx = spine_x[net]
    centre = snap((min(low for low, _ in bands) + max(high for _, high in bands)) / 2)
    rect(top, "Metal5", sx - 5.0, min(centre - 4.0, bands[0][0]), sx + 5.0, max(centre + 4.0, bands[-1][1]))
    for low, high in bands:
        y = low + 0.2
        while y <= high - 0.2:
            for column in range(19):
                square(top, "Via4", sx - 4.5 + 0.5 * column, y, 0.095)
            y += 0.41
    rect(top, "TopMetal1", sx - 4.0, centre - 4.0, sx + 4.0, centre + 4.0)
    spine_reach[net] = max(spine_reach.get(net, 0.0), centre + 4.0)
    for column in range(9):
        for row in range(9):
            square(top, "TopVia1", sx - 3.36 + 0.84 * column, centre - 3.36 + 0.84 * row, 0.21)
    for column in range(3):
        for row in range(4):
            square(top, "TopVia2", sx - 1.96 + 1.96 * column, centre - 2.94 + 1.96 * row, 0.45)


def tile_row(index, y0, columns, trims):
    """One row: tiles, bands, control lines, rails, and its spine taps."""
    position = {name: slot + 1 for slot, name in enumerate(trims or [])}
    for column in range(COLUMNS + 2):
        x = ARRAY_X + TILE_WIDTH * column
        kind = "dummy"
        if columns == "cross":
            if column - 1 in CROSS_COLUMNS or column - 1 == VCM_COLUMN:
                kind = "base"
        elif columns is not None and 1 <= column <= COLUMNS:
            name = columns[column - 1]
            kind = "base" if name == "base" else position.get(name, "dummy")
        place(top, TILE[kind], x, y0)

    # one well for the row's pmos and its ntap strip
    rect(top, "NWell", ARRAY_X, y0 + P_ROW - 0.60, ARRAY_RIGHT, y0 + NTAP_Y + 0.74)

    # tap strips, Metal1 under Metal2 to Metal4, to the rail spines
    for net, strip in STRIPS.items():
        y = y0 + strip["Metal1"]
        rect(top, "Metal1", ARRAY_X, y - 0.25, ARRAY_RIGHT, y + 0.25)
        for metal in ("Metal2", "Metal3", "Metal4"):
            rect(top, metal, ARRAY_X, y0 + strip[metal][0], ARRAY_RIGHT, y0 + strip[metal][1])
        x = ARRAY_X + 0.5
        while x < ARRAY_RIGHT - 0.4:
            square(top, "Via1", x, y, 0.095)
            if round(x - ARRAY_X, 3) % 1.0 == 0.5:
                for via_y in strip["vias"]:
                    square(top, "Via2", x, y0 + via_y, 0.095)
                    square(top, "Via3", x, y0 + via_y, 0.095)
            x += 0.5
        low, high = strip["Metal4"]
        spine_tap(net, [(y0 + low, y0 + high)])

    if columns is None:
        return

    # node bands, doubled on Metal4 and stitched to it along their length
    first, last = ARRAY_X + TILE_WIDTH, ARRAY_X + TILE_WIDTH * (COLUMNS + 1)
    if columns == "cross":
        bands = CROSS_BANDS
        band_right = ARRAY_X + TILE_WIDTH * (VCM_COLUMN + 1) - 0.3
    else:
        bands = MAIN_BANDS
        band_right = last
    taps = {"SA": [], "SB": []}
    for net, low, high in bands:
        m4_low = BAND_M4_LOW if (net, low) == ("SB", 4.25) else low
        rect(top, "Metal3", first, y0 + low, band_right, y0 + high)
        rect(top, "Metal4", first, y0 + m4_low, band_right, y0 + high)
        taps[net].append((y0 + m4_low, y0 + high))
        y = low + 0.2
        while y <= high - 0.2:
            x = first + 0.3
            while x < band_right - 0.3:
                square(top, "Via3", x, y0 + y, 0.095)
                x += 0.5
            y += 0.41

    # bands to the sense spines; SB joins its drain and gate bands on Metal5
    for net, spans in taps.items():
        spine_tap(net, spans)

    # the VCM sub-unit, its four tracks joined
    if columns == "cross":
        x = ARRAY_X + TILE_WIDTH * (VCM_COLUMN + 1)
        rect(top, "Metal3", x + 0.1, y0 + 4.25, ARRAY_RIGHT, y0 + 8.40)
        label("Metal3.label", "VCM", ARRAY_RIGHT - 1.0, y0 + 6.3)

    # control lines out to the control spines
    lines = [(FOOT_Y[0], "DVDD"), (HEAD_Y[0], "VSS")]
    if columns != "cross":
        for name, slot in position.items():
            lines += [(FOOT_Y[slot], name), (HEAD_Y[slot], COMPLEMENT[name])]
    for y, net in lines:
        x = control_x[net]
        rect(top, "Metal4", x - 0.2, y0 + y - TRACK / 2, ARRAY_RIGHT, y0 + y + TRACK / 2)
        via("Via4", x, y0 + y)


for row in range(len(ROWS) + 2):
    y0 = ARRAY_Y + ROW_PITCH * row
    if row in (0, len(ROWS) + 1):
        tile_row(row, y0, None, None)
    else:
        columns, trims = ROWS[row - 1]
        tile_row(row, y0, columns, trims)

for net in CONTROL:
    rect(top, "Metal5", control_x[net] - 0.25, ARRAY_Y, control_x[net] + 0.25, ARRAY_TOP)
    label("Metal5.label", net, control_x[net], ARRAY_TOP - 0.5)


# The header gates' VSS spine on Metal5 drops to the VSS link.
rect(top, "Metal5", control_x["VSS"] - 0.25, LINK_Y["VSS"] - 0.4, control_x["VSS"] + 0.25, ARRAY_Y)
square(top, "TopVia1", control_x["VSS"], LINK_Y["VSS"], 0.21)
square(top, "Metal5", control_x["VSS"], LINK_Y["VSS"], 0.4)
rect(top, "TopMetal1", control_x["VSS"] - 1.0, LINK_Y["VSS"] - 1.0, net_x["VSS"], LINK_Y["VSS"] + 1.0)

# ----------------------------------------------------------------------------
# Rail, ground and sense spines, with the ports at the array's centre
# ----------------------------------------------------------------------------
# Resistance from the star point (VRAIL, VSS) or the sense point (SA, SB) to
# the sub-units, as the mean drop over the array divided by the net's
# current, at the kit's typical sheet resistance (0.110 ohm/sq on Metal1,
# 0.088 on Metal2 to Metal4, 0.011 on TopMetal2). For SA and SB only the
# drain band counts, since the gate band carries no current.
#   spine     TopMetal2, 6 um, rows 16.3 um apart up to 65 um either side
#             of the centre                                     0.022 ohm
#   rows      each row joins its spine off centre, with halves of 45 to
#             79 um loaded evenly, and 8 full rows share the current:
#             SA     Metal3 and Metal4 2.0 um each              0.029 ohm
#             SB     Metal3 0.85 um, Metal4 1.60 um             0.048 ohm
#             VSS    Metal1 0.5 um, Metal2 to Metal4 4.9 um     0.026 ohm
#             VRAIL  Metal1 0.5 um, Metal2 to Metal4 10.3 um    0.013 ohm
#   total     SA 0.051, SB 0.070, VSS 0.048, VRAIL 0.035 ohm
# The vias from each row to its spine (76 to 114 Via4, 81 TopVia1, 12
# TopVia2) add 0.022 to 0.031 ohm more at the kit's via resistances, which
# keeps every net below 0.1 ohm.
for net, x in spine_x.items():
    low = LINK_Y.get(net, ARRAY_Y) - 1.5 if net in LINK_Y else ARRAY_Y
    high = max(ARRAY_TOP, spine_reach.get(net, ARRAY_TOP))
    rect(top, "TopMetal2", x - SPINE_WIDTH / 2, min(low, ARRAY_Y), x + SPINE_WIDTH / 2, high)
    label("TopMetal2.label", net, x, CENTRE_Y)

layout.write(OUT)
box = top.dbbox()
print(f"boglpf_replica: {box.width():.2f} x {box.height():.2f} um, written to {OUT}")

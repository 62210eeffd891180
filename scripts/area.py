# ============================================================================
# area.py  block areas, drawn layouts and device estimates
# ============================================================================
# Run as: klayout -zz -r scripts/area.py -rd layouts=FOLDER -rd out=FILE

import math
import re
import sys
from pathlib import Path

import pya

LAYOUTS  = Path(globals().get("layouts", "build/layout"))
OUT      = globals().get("out", "build/datasheet/area.md")
PDK_ROOT = globals().get("pdk_root", "/opt/pdk")
CELLS    = Path("cells")
CTRL     = Path("build/ctrl/boglpf_ctrl.spice")
FLOW     = Path("flow/boglpf_ctrl/config.mk")
LIBERTY  = Path(PDK_ROOT) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# ----------------------------------------------------------------------------
# Footprint allowances, in um
# ----------------------------------------------------------------------------
# A MOS finger takes its gate length plus one contacted diffusion along the
# row, and its width plus the poly end and gate contact across it. A resistor
# gets its two contact heads and a side margin, a MIM its plate enclosure.
MOS_DIFFUSION  = 0.60
MOS_GATE_ENDS  = 0.60
RPPD_HEADS     = 2.00
RPPD_SIDES     = 0.80
CMIM_ENCLOSURE = 1.20

# The kit's npn13G2 PCell, as drawn by KLayout: 6.70 um wide at Nx = 1 and
# 19.65 um at Nx = 8, 7.11 um tall.
HBT_BASE_WIDTH    = 4.85
HBT_EMITTER_PITCH = 1.85
HBT_HEIGHT        = 7.11

# Wells, guard rings, spacing and wiring, as a factor on each footprint.
# Large devices are drawn as dense arrays and get the smaller factor. The
# logic is placed at the usual row utilisation.
SMALL_FACTOR      = 2.0
LARGE_FACTOR      = 1.2
LARGE_FOOTPRINT   = 100.0     # um2
LOGIC_UTILISATION = 0.7

BLOCKS = (
    ("boglpf_ladder",  "ladder core"),
    ("boglpf_replica", "replica, 158 sub-units of which 96 to 158 are on, sense sources, string feed and IREF mirrors"),
    ("boglpf_tapsel",  "rppd string, tap gates and matched gate"),
    ("boglpf_erramp",  "error amplifier"),
    ("boglpf_raildrv", "rail driver, clamp and rail decoupling"),
)
LADDER = "boglpf_ladder"

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.I)


class AreaError(Exception):
    pass


# ============================================================================
# SPICE reading
# ============================================================================

def spice_value(text, parameters):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        name = text[1:-1].strip().lower()
        if name not in parameters:
            raise AreaError(f"parameter '{name}' is not defined here")
        return parameters[name]
    match = NUMBER.match(text)
    if not match:
        raise AreaError(f"can't read the value '{text}'")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def read_subcircuits(paths):
    """Every subcircuit in the files: its default parameters and its instances."""
    circuits = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise AreaError(f"{path}: continuation with nothing before it")
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1].lower()
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                current = circuits[name] = {"defaults": defaults, "instances": []}
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("."):
                continue
            elif current is not None:
                if not keyword.startswith("x"):
                    raise AreaError(f"{path}: element '{words[0]}' is not a kit device or "
                                    f"subcircuit, so its area is unknown")
                positional = [word for word in words[1:] if "=" not in word]
                settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current["instances"].append((words[0], positional[-1].lower(), settings))
    return circuits


def liberty_areas(path):
    areas, cell = {}, None
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*cell\s*\(\s*\"?([\w]+)\"?\s*\)", line)
        if match:
            cell = match.group(1).lower()
        match = re.match(r"\s*area\s*:\s*([\d.eE+-]+)\s*;", line)
        if match and cell and cell not in areas:
            areas[cell] = float(match.group(1))
    if not areas:
        raise AreaError(f"{path}: no cell areas found")
    return areas


# ============================================================================
# Device areas
# ============================================================================

def device_area(model, settings, parameters):
    """Drawn device area and its footprint with the allowances, both in um2."""
    def length_um(name):
        if name not in settings:
            raise AreaError(f"{model} has no {name}")
        return spice_value(settings[name], parameters) * 1e6

    def count(name, default):
        return spice_value(settings[name], parameters) if name in settings else default

    if re.match(r"sg13_(lv|hv)_[np]mos$", model):
        width, length = length_um("w"), length_um("l")
        fingers = count("ng", 1)
        drawn = width * length
        footprint = ((width / fingers + MOS_GATE_ENDS)
                     * (fingers * (length + MOS_DIFFUSION) + MOS_DIFFUSION))
        return drawn, footprint
    if model == "rppd":
        width, length = length_um("w"), length_um("l")
        segments = count("b", 0) + 1
        drawn = width * length * segments
        return drawn, (width + RPPD_SIDES) * (length * segments + RPPD_HEADS)
    if model == "cap_cmim":
        width, length = length_um("w"), length_um("l")
        return width * length, (width + CMIM_ENCLOSURE) * (length + CMIM_ENCLOSURE)
    if model == "npn13g2":
        emitters = count("Nx", 1)
        area = (HBT_BASE_WIDTH + HBT_EMITTER_PITCH * emitters) * HBT_HEIGHT
        return area, area
    return None


def block_sum(name, circuits, parameters=None, totals=None):
    """Drawn and estimated area by device class, over the hierarchy below name."""
    circuit = circuits[name]
    values = {key: spice_value(value, parameters or {})
              for key, value in circuit["defaults"].items()}
    values.update(parameters or {})
    totals = totals if totals is not None else {}

    for instance, model, settings in circuit["instances"]:
        if model in circuits:
            local = {key: spice_value(value, values) for key, value in settings.items()}
            block_sum(model, circuits, local, totals)
            continue
        areas = device_area(model, settings, values)
        if areas is None:
            raise AreaError(f"{name}.{instance}: no area rule for '{model}'")
        kind = "mos" if "mos" in model else model
        factor = LARGE_FACTOR if areas[1] >= LARGE_FOOTPRINT else SMALL_FACTOR
        drawn, estimated = totals.get(kind, (0.0, 0.0))
        totals[kind] = (drawn + areas[0], estimated + factor * areas[1])
    return totals


# ============================================================================
# Drawn blocks
# ============================================================================

def drawn_size(path):
    layout = pya.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AreaError(f"{path}: {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty():
        raise AreaError(f"{path}: the top cell is empty")
    return box.width(), box.height()


# ============================================================================
# Table
# ============================================================================

def estimate(totals):
    return sum(estimated for _, estimated in totals.values())


def row(block, contents, totals, area, source):
    drawn = [totals.get(kind, (0.0, 0.0))[0] for kind in ("mos", "rppd", "cap_cmim")]
    columns = " | ".join(f"{value:,.0f}" for value in drawn)
    return f"| {block} | {contents} | {columns} | {area:,.0f} | {source} |"


def main():
    # The core and top levels hold only the blocks and ideal wire estimates.
    leaves = [path for path in sorted(CELLS.glob("*.spice"))
              if path.stem not in ("boglpf_core", "boglpf_top")]
    circuits = read_subcircuits(leaves)
    lines = [
        "Generated by scripts/area.py from the drawn layouts, the block cells and the",
        "control logic netlist. Device areas are W x L, summed over the hierarchy.",
        "",
        "| block | contents | MOS W x L, um2 | rppd W x L, um2 | cmim W x L, um2 "
        "| area, um2 | source |",
        "|---|---|---|---|---|---|---|",
    ]

    # The ladder must be drawn, because the other layouts place its tile.
    if not (LAYOUTS / f"{LADDER}.gds").is_file():
        raise AreaError(f"{LAYOUTS / LADDER}.gds: no ladder layout, run make layout first")
    total, drawn, figures = 0.0, 0, []
    for name, contents in BLOCKS:
        totals = block_sum(name, circuits)
        path = LAYOUTS / f"{name}.gds"
        if path.is_file():
            width, height = drawn_size(path)
            area, source = width * height, f"layout, {width:.2f} x {height:.2f} um"
            drawn += 1
            figures.append(f"{name}_device_estimate_um2 = {estimate(totals):.0f}")
            figures.append(f"{name}_drawn_um2 = {area:.0f}")
        else:
            area, source = estimate(totals), "estimate"
        lines.append(row(name, contents, totals, area, source))
        total += area

    areas = liberty_areas(LIBERTY)
    ctrl = read_subcircuits([CTRL])["boglpf_ctrl"]
    cell_area = 0.0
    for instance, model, _ in ctrl["instances"]:
        if model not in areas:
            raise AreaError(f"{CTRL}: {instance} is '{model}', which the Liberty file lacks")
        cell_area += areas[model]
    # The flow places and routes the logic on a fixed die.
    die = re.search(r"^export\s+DIE_AREA\s*=\s*([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s*$",
                    FLOW.read_text(), re.M)
    if not die:
        raise AreaError(f"{FLOW}: no DIE_AREA of four numbers")
    x1, y1, x2, y2 = (float(value) for value in die.groups())
    logic = (x2 - x1) * (y2 - y1)
    lines.append(f"| boglpf_ctrl | control logic, {len(ctrl['instances'])} kit cells "
                 f"| - | - | - | {logic:,.0f} | routed die, {x2 - x1:.2f} x {y2 - y1:.2f} um |")
    drawn += 1
    total += logic
    lines.append(f"| total | | | | | {total:,.0f} | sum of {drawn} layouts and "
                 f"{len(BLOCKS) + 1 - drawn} estimates |")
    figures.append(f"logic_cells_at_utilisation_um2 = {cell_area / LOGIC_UTILISATION:.0f}")

    lines += [""] + figures + [
        f"logic_cell_area_um2 = {cell_area:.1f}",
        f"small_factor = {SMALL_FACTOR}",
        f"large_factor = {LARGE_FACTOR}",
    ]
    Path(OUT).parent.mkdir(parents=True, exist_ok=True)
    Path(OUT).write_text("\n".join(lines) + "\n")
    print(f"wrote {OUT}")


try:
    main()
except (AreaError, OSError) as error:
    print(f"area: {error}", file=sys.stderr)
    sys.exit(1)

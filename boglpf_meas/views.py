# ============================================================================
# views.py  netlist views of the blocks in one run
# ============================================================================

import re
from pathlib import Path

from .errors import MeasurementError

# signoff heads each block in a run's cells.spice with a comment line, and
# marks a block whose layout it extracted
HEADING = re.compile(r"^\* (?P<cell>boglpf_\w+)(?P<extracted>, extracted by Magic)?\s*$")


def block_views(cells_spice):
    """Map each boglpf block in a run's cells.spice to "extracted" or "schematic"."""
    path = Path(cells_spice)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")

    views = {}
    for line in path.read_text().splitlines():
        match = HEADING.match(line)
        if match:
            views[match["cell"]] = "extracted" if match["extracted"] else "schematic"
    if not views:
        raise MeasurementError(f"{path} names no boglpf block")
    return views


def views_tag(views):
    """Short tag of a run's views, such as "extracted ladder, rest schematic"."""
    extracted = sorted(cell.removeprefix("boglpf_") for cell, view in views.items()
                       if view == "extracted")
    schematic = [cell for cell, view in views.items() if view == "schematic"]
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted"
    return "extracted " + " ".join(extracted) + ", rest schematic"

# ============================================================================
# test_views.py  block views read from a run's cells
# ============================================================================

from pathlib import Path

import pytest

from boglpf_meas.errors import MeasurementError
from boglpf_meas.views import block_views, views_tag

CASES = Path(__file__).resolve().parent / "cases"


def test_extracted_ladder_among_schematics():
    views = block_views(CASES / "cells_ladder_extracted.spice")
    assert views == {"boglpf_ladder": "extracted", "boglpf_replica": "schematic",
                     "boglpf_tapsel": "schematic"}
    assert views_tag(views) == "extracted ladder, rest schematic"


def test_tags_all_one_view_in_both_orders():
    assert views_tag({"boglpf_ladder": "schematic", "boglpf_replica": "schematic"}) == "schematic"
    assert views_tag({"boglpf_replica": "extracted", "boglpf_ladder": "extracted"}) == "extracted"
    assert (views_tag({"boglpf_tapsel": "extracted", "boglpf_ladder": "extracted",
                       "boglpf_erramp": "schematic"})
            == "extracted ladder tapsel, rest schematic")


def test_no_block_fails():
    with pytest.raises(MeasurementError, match="names no boglpf block"):
        block_views(CASES / "cells_kit_only.spice")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        block_views(tmp_path / "cells.spice")

# ============================================================================
# conftest.py  shared fixtures of the boglpf tests
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

VARIABLE_TYPES = {"time": "time", "frequency": "frequency"}


def _variable_type(name):
    if name in VARIABLE_TYPES:
        return VARIABLE_TYPES[name]
    return "current" if name.startswith("i(") else "voltage"


def _write_raw(path, plots):
    """Write (plot name, {vector: array}) pairs as one binary raw file, ngspice's layout."""
    with open(path, "wb") as stream:
        for plot_name, vectors in plots:
            arrays = [np.asarray(vector) for vector in vectors.values()]
            is_complex = any(np.iscomplexobj(array) for array in arrays)
            points = arrays[0].size

            lines = [
                "Title: synthetic test data",
                "Date: none",
                f"Plotname: {plot_name}",
                f"Flags: {'complex' if is_complex else 'real'}",
                f"No. Variables: {len(arrays)}",
                f"No. Points: {points}",
                "Variables:",
            ]
            for index, name in enumerate(vectors):
                lines.append(f"\t{index}\t{name}\t{_variable_type(name)}")
            lines.append("Binary:")
            stream.write(("\n".join(lines) + "\n").encode("ascii"))

            table = np.column_stack(arrays).astype(complex if is_complex else float)
            if is_complex:
                table = np.stack([table.real, table.imag], axis=-1)
            stream.write(table.astype("<f8").tobytes())


@pytest.fixture
def write_raw():
    return _write_raw

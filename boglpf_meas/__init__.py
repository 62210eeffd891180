# ============================================================================
# __init__.py  boglpf measurement package
# ============================================================================

"""Figures of the boglpf benches, measured from ngspice raw files."""

from .errors import MeasurementError, RawFileError

__all__ = ["MeasurementError", "RawFileError"]

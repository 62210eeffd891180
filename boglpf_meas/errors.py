# ============================================================================
# errors.py  exceptions of the measurement package
# ============================================================================


class MeasurementError(Exception):
    """A figure that can't be measured from the data given."""


class RawFileError(MeasurementError):
    """A raw file that is missing, garbled, truncated or holds NaN."""

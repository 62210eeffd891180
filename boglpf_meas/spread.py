# ============================================================================
# spread.py  mean, sigma and worst of mismatch samples
# ============================================================================

import csv
import math
import re
from collections import defaultdict

from .errors import MeasurementError

SAMPLE = re.compile(r"^(?P<corner>\w+) code=(?P<code>\d+)(?:\.0)? sample (?P<sample>\d+)$")
WORST = {"max": max, "min": min, "abs": lambda values: max(values, key=abs)}


def spread(values, worst):
    """Mean, sample sigma and worst of a list of figures."""
    if worst not in WORST:
        raise ValueError(f"worst must be one of {', '.join(WORST)}, not '{worst}'")
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MeasurementError(f"a spread needs at least two samples, not {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("the samples hold NaN or infinity")

    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, WORST[worst](values)


def read_samples(path, row):
    """Figures of one row of a values.csv, grouped by corner and code."""
    groups = defaultdict(dict)
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error.strerror}") from None
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path} has no row, where and value columns")
        for record in reader:
            if record["row"] != row:
                continue
            match = SAMPLE.match(record["where"] or "")
            if not match:
                raise MeasurementError(f"{path}: '{record['where']}' names no sample")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}: '{record['value']}' is not a number") from None
            groups[(match["corner"], int(match["code"]))][int(match["sample"])] = value
    if not groups:
        raise MeasurementError(f"{path} holds no sample of row {row}")
    return {key: [samples[index] for index in sorted(samples)] for key, samples in groups.items()}

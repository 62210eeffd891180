# ============================================================================
# cputime.py  CPU time record of a command bench
# ============================================================================

import os
import resource
from pathlib import Path


def record_children(folder=None):
    """Append the user seconds of every finished child process to cpu_seconds.

    The file sits in the bench's run folder, where make check sums it with
    the records of the plain decks. Nothing is written outside signoff.
    """
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        return
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(Path(folder) / "cpu_seconds", "a") as stream:
        stream.write(f"{seconds:.2f}\n")

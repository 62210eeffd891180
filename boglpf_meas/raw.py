# ============================================================================
# raw.py  ngspice raw file reader
# ============================================================================

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .errors import RawFileError

__all__ = ["Plot", "RawFileError", "find_plot", "read_raw"]

# ----------------------------------------------------------------------------
# Header keys
# ----------------------------------------------------------------------------

HEADER_KEYS = {
    "title",
    "date",
    "command",
    "option",
    "plotname",
    "flags",
    "no. variables",
    "no. points",
    "dimensions",
    "variables",
    "binary",
    "values",
}

REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")

REAL_WIDTH    = 8
COMPLEX_WIDTH = 16


@dataclass
class Plot:
    """One plot of a raw file, its vectors keyed by lower-case name."""

    title: str
    name: str
    is_complex: bool
    variables: dict = field(default_factory=dict)
    types: dict = field(default_factory=dict)

    @property
    def scale(self):
        return next(iter(self.variables))

    def __contains__(self, name):
        return name.lower() in self.variables

    def __getitem__(self, name):
        try:
            return self.variables[name.lower()]
        except KeyError:
            raise RawFileError(
                f"plot '{self.name}' has no vector {name} "
                f"(it holds {', '.join(self.variables)})") from None


# ============================================================================
# Reader
# ============================================================================

def read_raw(path):
    """Read every plot of an ngspice raw file, binary or ASCII."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: can't read raw file ({error.strerror})") from None

    reader = _Reader(path, data)
    plots = []
    reader.skip_blank()
    while not reader.at_end():
        plots.append(reader.plot(plots[-1].name if plots else None))
        reader.skip_blank()

    if not plots:
        raise RawFileError(f"{path}: raw file holds no plot")
    return plots


def find_plot(plots, names):
    """The one plot that holds every vector named."""
    wanted = [name.lower() for name in names]
    matches = [plot for plot in plots if all(name in plot for name in wanted)]

    if not matches:
        held = "; ".join(f"{plot.name}: {', '.join(plot.variables)}" for plot in plots)
        raise RawFileError(f"no plot holds all of {', '.join(wanted)} ({held})")
    if len(matches) > 1:
        raise RawFileError(
            f"{len(matches)} plots hold all of {', '.join(wanted)}, so the choice is ambiguous")
    return matches[0]


class _Reader:

    def __init__(self, path, data):
        self.path = path
        self.data = data
        self.position = 0

    def fail(self, message):
        raise RawFileError(f"{self.path}: {message}")

    def at_end(self):
        return self.position >= len(self.data)

    def skip_blank(self):
        while self.position < len(self.data) and self.data[self.position] in b" \t\r\n":
            self.position += 1

    def line(self, where):
        end = self.data.find(b"\n", self.position)
        if end < 0:
            self.fail(f"file ends inside the {where}")
        raw_line = self.data[self.position:end]
        self.position = end + 1
        try:
            return raw_line.decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            self.fail(f"garbled {where} at byte {self.position}: not text")

    # ------------------------------------------------------------------------
    # Header
    # ------------------------------------------------------------------------

    def plot(self, previous):
        if self.data[self.position:self.position + 6].lower() != b"title:":
            after = f" after plot '{previous}'" if previous else ""
            self.fail(f"no plot header at byte {self.position}{after}")

        header = {}
        while True:
            text = self.line("header")
            key, colon, value = text.partition(":")
            key = key.strip().lower()
            if not colon or key not in HEADER_KEYS:
                self.fail(f"garbled header line '{text[:60]}'")
            if key == "variables":
                break
            if key in ("binary", "values"):
                self.fail("data section comes before the Variables list")
            if key in ("command", "option"):
                continue
            if key in header:
                self.fail(f"header repeats '{key}' within one plot")
            header[key] = value.strip()

        for key in REQUIRED_KEYS:
            if key not in header:
                self.fail(f"header of plot '{header.get('plotname', '?')}' lacks '{key}'")

        name = header["plotname"]
        is_complex = self.flags(name, header["flags"])
        count = self.count(name, header, "no. variables", minimum=1)
        points = self.count(name, header, "no. points", minimum=1)

        names, types = self.variable_list(name, count, value.strip())

        section = self.line("header").strip().lower()
        if section == "binary:":
            values = self.binary_values(name, count, points, is_complex)
        elif section == "values:":
            values = self.ascii_values(name, count, points, is_complex)
        else:
            self.fail(f"plot '{name}' has '{section[:60]}' where its data should begin, "
                      f"so it lists more variables than its No. Variables ({count})")

        return self.build(header, names, types, values, is_complex)

    def flags(self, name, text):
        words = text.lower().split()
        if "unpadded" in words:
            self.fail(f"plot '{name}' is unpadded, which this reader does not support")
        kinds = [word for word in words if word in ("real", "complex")]
        if len(kinds) != 1 or any(word not in ("real", "complex", "padded") for word in words):
            self.fail(f"plot '{name}' has garbled flags '{text}'")
        return kinds[0] == "complex"

    def count(self, name, header, key, minimum):
        text = header[key]
        try:
            number = int(text)
        except ValueError:
            self.fail(f"plot '{name}' has a garbled '{key}' value '{text}'")
        if number < minimum:
            self.fail(f"plot '{name}' has {key} {number}")
        return number

    def variable_list(self, name, count, rest):
        names, types = [], []
        for index in range(count):
            if index == 0 and rest:
                text = rest
            else:
                text = self.line("variable list")
            words = text.split()

            if words and words[0].lower().rstrip(":") in ("binary", "values"):
                self.fail(f"plot '{name}' lists {index} variables, "
                          f"but its No. Variables is {count}")
            if len(words) < 3 or words[0] != str(index):
                self.fail(f"plot '{name}' has a garbled variable line '{text.strip()[:60]}'")

            variable = words[1].lower()
            if variable in names:
                self.fail(f"plot '{name}' lists {variable} twice")
            names.append(variable)
            types.append(words[2].lower())
        return names, types

    # ------------------------------------------------------------------------
    # Data sections
    # ------------------------------------------------------------------------

    def binary_values(self, name, count, points, is_complex):
        width = COMPLEX_WIDTH if is_complex else REAL_WIDTH
        point_bytes = count * width
        available = len(self.data) - self.position
        needed = points * point_bytes

        if available < needed:
            whole, partial = divmod(available, point_bytes)
            tail = " and part of one more" if partial else ""
            self.fail(f"plot '{name}' is truncated: {whole} whole points{tail} "
                      f"of the {points} in its header")

        values = np.frombuffer(self.data, dtype="<f8", count=needed // REAL_WIDTH,
                               offset=self.position)
        self.position += needed

        if is_complex:
            values = values.reshape(points, count, 2)
            return values[:, :, 0] + 1j * values[:, :, 1]
        return values.reshape(points, count)

    def ascii_values(self, name, count, points, is_complex):
        values = np.empty((points, count), dtype=complex if is_complex else float)

        for point in range(points):
            for index in range(count):
                text = self.value_line(name, point, index, points)
                words = text.split()
                if index == 0:
                    if len(words) != 2 or words[0] != str(point):
                        self.fail(f"plot '{name}' has a garbled line at point {point}: "
                                  f"'{text.strip()[:60]}'")
                    word = words[1]
                else:
                    if len(words) != 1:
                        self.fail(f"plot '{name}' has a garbled line at point {point}: "
                                  f"'{text.strip()[:60]}'")
                    word = words[0]
                values[point, index] = self.number(name, point, word, is_complex)
        return values

    def value_line(self, name, point, index, points):
        self.skip_blank_lines()
        if self.at_end():
            tail = " and part of one more" if index else ""
            self.fail(f"plot '{name}' is truncated: {point} whole points{tail} "
                      f"of the {points} in its header")
        end = self.data.find(b"\n", self.position)
        if end < 0:
            self.fail(f"plot '{name}' is truncated: {point} whole points and part of "
                      f"one more of the {points} in its header")
        return self.line("data section")

    def skip_blank_lines(self):
        while not self.at_end():
            end = self.data.find(b"\n", self.position)
            stop = len(self.data) if end < 0 else end
            if self.data[self.position:stop].strip():
                return
            self.position = len(self.data) if end < 0 else end + 1

    def number(self, name, point, word, is_complex):
        try:
            if is_complex:
                real, comma, imaginary = word.partition(",")
                if not comma:
                    raise ValueError
                return complex(float(real), float(imaginary))
            return float(word)
        except ValueError:
            self.fail(f"plot '{name}' has a garbled value '{word}' at point {point}")

    # ------------------------------------------------------------------------
    # Plot assembly
    # ------------------------------------------------------------------------

    def build(self, header, names, types, values, is_complex):
        name = header["plotname"]
        plot = Plot(title=header.get("title", ""), name=name, is_complex=is_complex)

        for index, (variable, kind) in enumerate(zip(names, types)):
            vector = np.array(values[:, index])
            bad = ~np.isfinite(vector)
            if bad.any():
                point = int(np.argmax(bad))
                self.fail(f"plot '{name}' holds NaN or infinity in {variable} at point {point}")

            # ngspice stores the frequency of a complex plot as complex, with a zero imaginary part
            if is_complex and kind == "frequency" and not vector.imag.any():
                vector = vector.real.copy()

            plot.variables[variable] = vector
            plot.types[variable] = kind
        return plot

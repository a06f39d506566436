"""Reader for ngspice `wrdata` files, and the helpers every LIRA measurement shares.

The benches write data with
    set wr_singlescale
    set wr_vecnames
    wrdata FILE vec1 vec2 ...
which gives (ngspice 45) one header line of names separated by blanks, the scale first ("time" or
"frequency"), then one row of numbers per point. A real vector is one column. A complex vector (any
vector of an .ac analysis, except real ones such as mag(...)) is two columns, real then imaginary,
and its name is written twice, once over each:

     frequency       v(out)          v(out)          mag(v(out))
     9.00000000e+08  9.80405663e-01 -1.38601585e-01  9.90154363e-01

So in a frequency file two equal neighbouring names make one complex column. Anything else that
does not fit (a row with the wrong count, a word where a number belongs, NaN or inf, a scale that
runs backwards, no rows) is an error that names the file: a measurement never reads half a file.
"""

import math
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from its inputs. The commands exit 2 on it."""


class PartlyMeasured(MeasureError):
    """Some figures were measured and the rest cannot be: print those, then fail."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


SCALES = ("time", "frequency")


class Wrdata:
    """One wrdata file: the scale (time or frequency) and the named columns (float or complex)."""

    def __init__(self, path, scale_name, scale, columns):
        self.path = str(path)
        self.scale_name = scale_name
        self.scale = scale
        self.columns = columns  # lower-case name -> numpy array, complex for complex vectors

    def __len__(self):
        return len(self.scale)

    def names(self):
        return list(self.columns)

    def _key(self, name):
        key = name.strip().lower()
        if key in self.columns:
            return key
        if "(" not in key and f"v({key})" in self.columns:  # "rfout" finds v(rfout)
            return f"v({key})"
        raise MeasureError(f"{self.path}: no column {name!r} (columns: {', '.join(self.columns) or 'none'})")

    def has(self, name):
        try:
            self._key(name)
            return True
        except MeasureError:
            return False

    def column(self, name):
        return self.columns[self._key(name)]

    def real(self, name):
        """A real column; a complex one is an error (its imaginary part would be dropped)."""
        values = self.column(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column {name!r} is complex where a real one is needed")
        return values

    def complex(self, name):
        """A complex column, as written for an .ac vector; a real one is an error."""
        values = self.column(name)
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column {name!r} is real where a complex one (real and "
                               f"imaginary columns) is needed")
        return values

    def expect_scale(self, scale_name):
        if self.scale_name != scale_name:
            raise MeasureError(f"{self.path}: scale is {self.scale_name!r}, this measurement needs {scale_name!r}")
        return self.scale


def _number(word):
    try:
        return float(word)
    except ValueError:
        return None


def read(path):
    """Read one wrdata file; raise MeasureError naming the file on anything that does not fit."""
    path = str(path)
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None

    start = 0
    while start < len(lines) and not lines[start].strip():
        start += 1
    if start == len(lines):
        raise MeasureError(f"{path}: empty file")
    header = lines[start].split()
    if _number(header[0]) is not None:
        raise MeasureError(f"{path}: line {start + 1}: no header of names (the bench needs 'set wr_vecnames')")
    scale_name = header[0].lower()
    if scale_name not in SCALES:
        raise MeasureError(f"{path}: line {start + 1}: scale {header[0]!r} is neither time nor frequency")
    if len(header) < 2:
        raise MeasureError(f"{path}: line {start + 1}: only the scale, no vector")

    # Columns: (name, first column index, complex?)
    layout = []
    names = [word.lower() for word in header]
    index = 1
    while index < len(names):
        name = names[index]
        if _number(name) is not None:
            raise MeasureError(f"{path}: line {start + 1}: number {header[index]!r} among the names")
        pair = index + 1 < len(names) and names[index + 1] == name
        if pair and scale_name != "frequency":
            raise MeasureError(f"{path}: line {start + 1}: column {name!r} written twice in a {scale_name} file")
        if any(name == seen for seen, _, _ in layout):
            raise MeasureError(f"{path}: line {start + 1}: column {name!r} written twice")
        layout.append((name, index, pair))
        index += 2 if pair else 1

    rows = []
    blank_at = None
    for number, line in enumerate(lines[start + 1:], start + 2):
        words = line.split()
        if not words:
            blank_at = blank_at or number
            continue
        if blank_at:
            raise MeasureError(f"{path}: line {blank_at}: blank line inside the data (several plots "
                               f"or segments in one file are not read)")
        if len(words) != len(header):
            raise MeasureError(f"{path}: line {number}: {len(words)} numbers, the header names {len(header)}")
        row = [_number(word) for word in words]
        for word, value, name in zip(words, row, names):
            if value is None:
                raise MeasureError(f"{path}: line {number}: {word!r} is not a number (column {name})")
            if not math.isfinite(value):
                raise MeasureError(f"{path}: line {number}: {word} in column {name}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: header but no data")

    table = np.array(rows, dtype=float)
    scale = table[:, 0]
    if len(scale) > 1 and np.any(np.diff(scale) < 0):
        back = int(np.argmax(np.diff(scale) < 0))
        raise MeasureError(f"{path}: line {start + 3 + back}: the {scale_name} runs backwards")
    columns = {}
    for name, first, pair in layout:
        columns[name] = table[:, first] + 1j * table[:, first + 1] if pair else table[:, first].copy()
    return Wrdata(path, scale_name, scale, columns)


def nearest(data, target, tolerance, what="point"):
    """Index of the scale point nearest target; an error if it is farther than tolerance."""
    index = int(np.argmin(np.abs(data.scale - target)))
    if abs(data.scale[index] - target) > tolerance:
        raise MeasureError(f"{data.path}: no {what} within {tolerance:g} of {target:g} "
                           f"(nearest {data.scale[index]:g})")
    return index


def resolve(name, folder=None):
    """A data file's path: absolute as given, else under folder (default $SIGNOFF_DIR, else here)."""
    if os.path.isabs(name):
        return name
    folder = folder if folder is not None else os.environ.get("SIGNOFF_DIR", ".")
    return os.path.join(folder, name)


def value_arg(text, folder=None):
    """A number, or FILE:NAME = the last 'NAME = number' line in FILE (an ngspice log or print)."""
    number = _number(text)
    if number is not None:
        if not math.isfinite(number):
            raise MeasureError(f"value {text!r} is not finite")
        return number
    if ":" not in text:
        raise MeasureError(f"value {text!r} is neither a number nor FILE:NAME")
    path, name = text.rsplit(":", 1)
    path = resolve(path, folder)
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE)
    found = [match.group(1) for match in map(pattern.match, lines) if match]
    if not found:
        raise MeasureError(f"{path}: no line '{name} = number'")
    number = _number(found[-1])
    if number is None or not math.isfinite(number):
        raise MeasureError(f"{path}: {name} = {found[-1]} is not a finite number")
    return number


def format_figures(figures):
    """'name = number' lines; a figure that is not a finite number is an error, never printed."""
    lines = []
    for name, value in figures.items():
        if isinstance(value, (bool, np.bool_)):
            value = int(value)
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
            continue
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is {value}: not measured")
        lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)


def run(main, argv=None):
    """Run a command's main(argv) -> figures; print them, or the error on stderr and exit 2."""
    program = os.path.basename(sys.argv[0]) if argv is None else "measure"
    try:
        figures = main(argv)
        text = format_figures(figures)
    except PartlyMeasured as error:
        print(format_figures(error.figures))
        print(f"{program}: error: {error}", file=sys.stderr)
        return 2
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 2
    print(text)
    return 0

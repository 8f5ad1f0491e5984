# ============================================================================
# __init__.py    Shared reading of ngspice wrdata files
# ============================================================================
"""Measurements run as bench posts. Each reads what its deck wrote with
ngspice's wrdata into $SIGNOFF_DIR and prints ``name = number`` lines."""

import math
import os
import re
import sys
from pathlib import Path

SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<number>\d+)$")

# Messages that void a run. The first two come from the co-simulation.
VOIDING = re.compile(r"time reversal|XSPICE time is behind|^\s*error\b|"
                     r"timestep too small|simulation interrupted", re.I | re.M)


class MeasureError(Exception):
    """A waveform file that is missing, short or garbled."""


def data_path(name):
    """A file name taken in $SIGNOFF_DIR, or as given when that is unset."""
    path = Path(name)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    return path


def sample_folders(roots, bench):
    """(corner, number, folder) of every mismatch sample of a bench under
    signoff sim's run folders, sorted by corner and number."""
    found = []
    for root in roots:
        base = Path(root) / "spec" / bench
        if not base.is_dir():
            raise MeasureError("%s: no spec/%s folder" % (root, bench))
        for folder in sorted(base.iterdir()):
            match = SAMPLE.match(folder.name)
            if match:
                found.append((match["corner"], int(match["number"]), folder))
    if not found:
        raise MeasureError("no %s samples under %s" % (bench, ", ".join(map(str, roots))))
    return sorted(found, key=lambda entry: (entry[0], entry[1]))


def read_wrdata(path, vectors):
    """Columns of a wrdata file written without wr_singlescale.

    Every vector comes with its own copy of the scale, so a row holds
    2 x vectors numbers. Returns (scale, [vector, ...]) as lists. An optional
    wr_vecnames header line is skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError("%s: no such file" % path)

    scale = []
    columns = [[] for _ in range(vectors)]
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1 and not scale:
                continue
            raise MeasureError("%s:%d: not a number in %r" % (path, number, line))
        if len(values) != 2 * vectors:
            raise MeasureError("%s:%d: %d columns, expected %d"
                               % (path, number, len(values), 2 * vectors))
        if not all(math.isfinite(value) for value in values):
            raise MeasureError("%s:%d: value not finite" % (path, number))
        for index in range(1, vectors):
            if values[2 * index] != values[0]:
                raise MeasureError("%s:%d: scale columns differ" % (path, number))
        if scale and values[0] <= scale[-1]:
            raise MeasureError("%s:%d: scale does not increase" % (path, number))
        scale.append(values[0])
        for index in range(vectors):
            columns[index].append(values[2 * index + 1])

    if len(scale) < 2:
        raise MeasureError("%s: %d data rows" % (path, len(scale)))
    return scale, columns


def interpolate(xs, ys, x):
    """Linear interpolation of ys at x, inside the range of xs only."""
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError("%.6g lies outside the data (%.6g to %.6g)" % (x, xs[0], xs[-1]))
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    if xs[high] == xs[low]:
        return ys[low]
    weight = (x - xs[low]) / (xs[high] - xs[low])
    return ys[low] + weight * (ys[high] - ys[low])


def report(figures):
    for name, value in figures:
        print("%s = %.6g" % (name, value))


def run(main, argv=None):
    """Run main(argv) and turn a MeasureError into a message and exit 1."""
    try:
        figures = main(argv)
    except MeasureError as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    report(figures)
    return 0

#!/usr/bin/env python3
# ============================================================================
# loop.py    Phase margin of the differential offset loop
# ============================================================================
import math
import os
import sys

import numpy as np


class LoopDataError(ValueError):
    """The sweep is missing, garbled or never crosses unity gain."""


# ----------------------------------------------------------------------------
# Loop gain and margin
# ----------------------------------------------------------------------------
def differential_loop_gain(filter_p, filter_n, gate_p, gate_n):
    """Loop gain of a loop broken on both sides, probes in antiphase."""
    filter_p, filter_n = np.asarray(filter_p), np.asarray(filter_n)
    gate_p, gate_n = np.asarray(gate_p), np.asarray(gate_n)
    return -(filter_p - filter_n) / (gate_p - gate_n)


def phase_margin(frequency, loop_gain):
    """Worst phase margin in degrees over every unity-gain crossing.

    The phase is unwrapped from the lowest frequency, and the margin is
    folded into (-180, 180]. A loop whose gain at the lowest frequency lies
    within 45 deg of the negative real axis feeds back positively at DC. It
    is given -180 deg whether or not it crosses unity, because such a loop
    latches instead of removing the offset and may never cross unity at all.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape:
        raise LoopDataError("frequency and loop gain differ in shape")
    if frequency.size < 2:
        raise LoopDataError("fewer than two frequency points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise LoopDataError("non-finite value in the sweep")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopDataError("frequencies must be positive and increasing")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise LoopDataError("loop gain is zero at some frequency")

    if abs(np.angle(loop_gain[0], deg=True)) > 135.0:
        return -180.0

    log_frequency = np.log10(frequency)
    log_magnitude = np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    margins = []
    for i in range(frequency.size - 1):
        here, there = log_magnitude[i], log_magnitude[i + 1]
        if (here >= 0.0) == (there >= 0.0):
            continue
        fraction = here / (here - there)
        crossing_phase = phase[i] + fraction * (phase[i + 1] - phase[i])
        margin = math.fmod(180.0 + crossing_phase, 360.0)
        if margin <= -180.0:
            margin += 360.0
        elif margin > 180.0:
            margin -= 360.0
        margins.append(margin)
    if not margins:
        raise LoopDataError("loop gain never crosses unity")
    return min(margins)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------
def read_wrdata(path):
    """Frequency and complex loop gain from a three-column wrdata file."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise LoopDataError(f"{path}: {error.strerror}") from error
    if not rows:
        raise LoopDataError(f"{path}: empty")
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise LoopDataError(f"{path}: not numeric ({error})") from error
    if table.ndim != 2 or table.shape[1] != 3:
        raise LoopDataError(f"{path}: expected frequency, real and imaginary columns")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    # NAME=FILE, or NAME=FILE,FILE,... for the worst of several loops
    requests = arguments or ["pm_deg=loop_full.dat", "pm_search_deg=loop_search.dat"]
    status = 0
    for request in requests:
        name, _, filename = request.partition("=")
        if not name or not filename:
            print(f"loop.py: bad argument {request!r}, expected NAME=FILE", file=sys.stderr)
            return 2
        try:
            margins = []
            for part in filename.split(","):
                frequency, loop_gain = read_wrdata(os.path.join(folder, part))
                margins.append(phase_margin(frequency, loop_gain))
            print(f"{name} = {min(margins):.3f}")
        except LoopDataError as error:
            print(f"loop.py: {name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# ============================================================================
# noise.py    Input-referred noise from the .noise spectrum
# ============================================================================
"""Integrated input-referred noise from the output noise spectrum.

The deck writes the differential output noise density (V/sqrt(Hz)) and the
differential transimpedance of a 1 A ac input with
``wrdata noise_spectrum.txt onoise_spectrum`` (in the noise plot) and
``wrdata zt_ac.txt zt`` (in the ac plot, after ``let zt = mag(v(outp,outn))``).
Run from the project root as ``python3 -m measure.noise``. This is an
estimate: ngspice has no periodic noise analysis.
"""

import argparse
import math
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, data_path, read_wrdata, run

ZT_FREQUENCY = 100e6


def log_interpolate(frequencies, values, frequency):
    """Value at frequency, straight between points on log-log axes."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError("%.4g Hz lies outside the spectrum (%.4g to %.4g Hz)"
                           % (frequency, frequencies[0], frequencies[-1]))
    for index in range(1, len(frequencies)):
        if frequencies[index] >= frequency:
            f1, f2 = frequencies[index - 1], frequencies[index]
            v1, v2 = values[index - 1], values[index]
            if v1 <= 0 or v2 <= 0:
                return v1 + (v2 - v1) * (frequency - f1) / (f2 - f1)
            slope = math.log(v2 / v1) / math.log(f2 / f1)
            return v1 * (frequency / f1) ** slope
    return values[-1]


def integrate_power(frequencies, densities, low, high):
    """Integral of density squared from low to high, power law per segment."""
    if low >= high:
        raise MeasureError("empty band %.4g to %.4g Hz" % (low, high))
    points = [(low, log_interpolate(frequencies, densities, low))]
    points += [(f, d) for f, d in zip(frequencies, densities) if low < f < high]
    points.append((high, log_interpolate(frequencies, densities, high)))

    total = 0.0
    for (f1, d1), (f2, d2) in zip(points, points[1:]):
        p1, p2 = d1 * d1, d2 * d2
        if p1 <= 0 or p2 <= 0:
            total += (f2 - f1) * (p1 + p2) / 2
            continue
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", default="noise_spectrum.txt")
    parser.add_argument("--zt-file", default="zt_ac.txt")
    parser.add_argument("--low", type=float, default=1e6)
    parser.add_argument("--high", type=float, default=5e9)
    parser.add_argument("--band", type=float,
                        help="also print out_rms_mv, the output noise from --low to BAND Hz")
    args = parser.parse_args(argv)

    frequencies, (densities,) = read_wrdata(data_path(args.file), 1)
    if min(densities) < 0:
        raise MeasureError("negative noise density in %s" % args.file)
    zt_frequencies, (zt,) = read_wrdata(data_path(args.zt_file), 1)
    transimpedance = log_interpolate(zt_frequencies, zt, ZT_FREQUENCY)
    if transimpedance <= 0:
        raise MeasureError("transimpedance %.4g ohm at 100 MHz" % transimpedance)

    output = integrate_power(frequencies, densities, args.low, args.high)
    figures = [("in_rms_ua", math.sqrt(output) / transimpedance * 1e6),
               ("zt_ohm", transimpedance)]
    if args.band:
        band = integrate_power(frequencies, densities, args.low, args.band)
        figures.append(("out_rms_mv", math.sqrt(band) * 1e3))
    return figures


if __name__ == "__main__":
    sys.exit(run(main))

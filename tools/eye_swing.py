#!/usr/bin/env python3
# ============================================================================
# eye_swing.py    Eye over the swing against the -3 dB bandwidth
# ============================================================================
"""Eye over the swing of ideal and measured responses, and a measured eye's
cursors, judged as measure/eye.py judges the eye bench. Run from the project
root as

    python3 tools/eye_swing.py model --bandwidth 2.75 3.66 5
    python3 tools/eye_swing.py stretch RUN/spec/ac/ss_cold/ac_complex.txt
    python3 tools/eye_swing.py cursors RUN/spec/eye/ss_cold/eye_wave.txt

stretch reads the real and imaginary parts of the differential output that
the ac deck writes into ac_complex.txt.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import read_wrdata
from measure.eye import best_latency, judge, measure, sample
from tools.prbs import BIT_TIME, EDGE_TIME, PERIOD_BITS, PERIODS, prbs7_bits

STEP = 1e-12
TARGET = 50.0

# Third-order poles normalised to -3 dB at 1 rad/s. The Bessel poles are the
# delay-normalised ones divided by 1.7557, their -3 dB frequency.
BUTTERWORTH3 = [complex(-0.5, 0.8660254), complex(-0.5, -0.8660254), complex(-1.0, 0.0)]
BESSEL3 = [complex(-1.8389, 1.7544) / 1.7557, complex(-1.8389, -1.7544) / 1.7557,
           complex(-2.3222, 0.0) / 1.7557]


def real_poles(count):
    pole = 1.0 / math.sqrt(2.0 ** (1.0 / count) - 1.0)
    return [complex(-pole, 0.0)] * count


SHAPES = {
    "1 real pole":            real_poles(1),
    "2 real poles":           real_poles(2),
    "3 real poles":           real_poles(3),
    "4 real poles":           real_poles(4),
    "5 real poles":           real_poles(5),
    "Butterworth, 3rd order": BUTTERWORTH3,
    "Bessel, 3rd order":      BESSEL3,
}


# ----------------------------------------------------------------------------
# Periodic PRBS7 through a response
# ----------------------------------------------------------------------------
def stimulus():
    """One PRBS7 period of the eye bench's current, 0 to 1, on the STEP grid."""
    bits = prbs7_bits(PERIOD_BITS)
    per_bit = int(round(BIT_TIME / STEP))
    edge = int(round(EDGE_TIME / STEP))
    ramp = numpy.arange(edge) / edge
    wave = numpy.zeros(PERIOD_BITS * per_bit)
    for index, bit in enumerate(bits):
        previous = bits[index - 1]
        start = index * per_bit
        wave[start:start + per_bit] = bit
        if bit != previous:
            wave[start:start + edge] = previous + (bit - previous) * ramp
    return wave


class Pattern:
    def __init__(self):
        self.wave = stimulus()
        self.spectrum = numpy.fft.rfft(self.wave)
        self.frequencies = numpy.fft.rfftfreq(len(self.wave), STEP)

    def eye(self, gain):
        """(opening_pct, opening_amplitude_pct) of the steady periodic output.

        The pattern repeats, so the product of spectra is the settled
        response, and measure/eye.py judges PERIODS copies of it."""
        output = numpy.fft.irfft(self.spectrum * gain, len(self.wave))
        tiled = numpy.tile(output - output.mean(), PERIODS + 1)
        times = list(numpy.arange(len(tiled)) * STEP)
        result = measure(times, list(tiled), start=0.0)
        return result[0], result[1]


def lowest(opens, low, high, steps=24):
    """Lowest x in [low, high] for which opens(x) reaches TARGET, or None."""
    if opens(high) < TARGET:
        return None
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if opens(middle) >= TARGET:
            high = middle
        else:
            low = middle
    return high


# ----------------------------------------------------------------------------
# Ideal responses
# ----------------------------------------------------------------------------
def all_pole(poles, bandwidth_hz, frequencies):
    scale = 2.0 * math.pi * bandwidth_hz
    s = 2j * math.pi * frequencies
    gain = numpy.ones_like(s)
    for pole in poles:
        gain = gain * (-pole * scale) / (s - pole * scale)
    return gain


def model(bandwidths):
    pattern = Pattern()

    def opens(poles, hertz):
        return pattern.eye(all_pole(poles, hertz, pattern.frequencies))[0]

    print("%-24s %10s" % ("response", "50% at") +
          "".join("  %5.2f GHz" % value for value in bandwidths))
    for name, poles in SHAPES.items():
        needed = lowest(lambda hertz: opens(poles, hertz), 1e9, 20e9)
        line = "%-24s %10s" % (name, "%.2f GHz" % (needed / 1e9) if needed else "-")
        line += "".join("  %9.1f" % opens(poles, value * 1e9) for value in bandwidths)
        print(line)
    print("opening over the swing in % at each bandwidth")


# ----------------------------------------------------------------------------
# Measured response stretched in frequency
# ----------------------------------------------------------------------------
def read_response(path):
    """(frequencies, response over its 100 MHz level, -3 dB frequency)."""
    frequencies, (real, imaginary) = read_wrdata(path, 2)
    frequencies = numpy.array(frequencies)
    gain = numpy.array(real) + 1j * numpy.array(imaginary)
    gain = gain / numpy.interp(1e8, frequencies, numpy.abs(gain))

    decibels = 20.0 * numpy.log10(numpy.abs(gain))
    above = numpy.nonzero(decibels >= -3.0103)[0][-1]
    where = numpy.log(frequencies[above:above + 2])
    level = decibels[above:above + 2]
    edge = math.exp(where[0] + (-3.0103 - level[0]) / (level[1] - level[0])
                    * (where[1] - where[0]))
    return frequencies, gain, edge


def stretched(known, gain, factor, frequencies):
    """The response at frequency / factor, log-interpolated, zero past the data."""
    where = numpy.log(numpy.maximum(frequencies / factor, known[0]))
    magnitude = numpy.interp(where, numpy.log(known), numpy.log(numpy.abs(gain)))
    phase = numpy.interp(where, numpy.log(known), numpy.unwrap(numpy.angle(gain)))
    result = numpy.exp(magnitude + 1j * phase)
    result[frequencies / factor > known[-1]] = 0.0
    result[0] = 1.0
    return result


def stretch(paths):
    pattern = Pattern()
    print("%-12s %8s %8s %8s %10s" % ("run", "bw GHz", "eye %", "amp. %", "50% at GHz"))
    for path in paths:
        known, gain, edge = read_response(path)

        def opens(factor):
            return pattern.eye(stretched(known, gain, factor, pattern.frequencies))[0]

        swing, amplitude = pattern.eye(stretched(known, gain, 1.0, pattern.frequencies))
        factor = lowest(opens, 1.0, 3.0)
        needed = "%.2f" % (factor * edge / 1e9) if factor else "-"
        print("%-12s %8.2f %8.2f %8.2f %10s"
              % (Path(path).parent.name, edge / 1e9, swing, amplitude, needed))


# ----------------------------------------------------------------------------
# Cursors of a measured eye
# ----------------------------------------------------------------------------
def cursors(path, start, pre, post, phases=20):
    """Fits y = c + sum h_k b(n - k) to the samples at the best phase."""
    times, (outp, outn) = read_wrdata(path, 2)
    diff = [p - n for p, n in zip(outp, outn)]
    pattern = prbs7_bits(PERIOD_BITS)
    first = start + PERIOD_BITS * BIT_TIME
    count = (PERIODS - 1) * PERIOD_BITS

    best = None
    for step in range(phases):
        phase = step * BIT_TIME / phases
        instants = [first + index * BIT_TIME + phase for index in range(count)]
        samples = sample(times, diff, instants)
        latency = best_latency(samples, pattern)
        figure = judge(samples, pattern, latency)[0]
        if figure is not None and (best is None or figure > best[0]):
            best = (figure, samples, latency, phase)
    figure, samples, latency, phase = best

    bits = [pattern[(index - latency) % PERIOD_BITS] for index in range(count)]
    offsets = list(range(-pre, post + 1))
    rows = numpy.array([[1.0] + [bits[(index - offset) % count] for offset in offsets]
                        for index in range(count)])
    solution = numpy.linalg.lstsq(rows, numpy.array(samples), rcond=None)[0]
    zeros, taps = solution[0], solution[1:]
    residual = float(numpy.sqrt(numpy.mean((rows @ solution - numpy.array(samples)) ** 2)))

    main = taps[offsets.index(0)]
    others = float(numpy.abs(taps).sum() - abs(main))
    print("best phase %.0f ps, opening_pct %.2f" % (phase * 1e12, figure))
    print("cursor       mV")
    for offset, tap in zip(offsets, taps):
        print("%+6d  %8.2f" % (offset, tap * 1e3))
    print("all-zeros level %.2f mV, fit residual %.2f mV rms" % (zeros * 1e3, residual * 1e3))
    print("step %.2f mV, other cursors over the main one %.3f"
          % (taps.sum() * 1e3, others / main))
    print("opening from the cursors %.2f%%" % ((main - others) / (main + others) * 100.0))

    ones = [value for value, bit in zip(samples, bits) if bit]
    isolated = [samples[index] for index in range(1, count - 1)
                if bits[index] and not bits[index - 1] and not bits[index + 1]]
    print("isolated one %.1f to %.1f mV, highest one %.1f mV"
          % (min(isolated) * 1e3, max(isolated) * 1e3, max(ones) * 1e3))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    model_parser = commands.add_parser("model")
    model_parser.add_argument("--bandwidth", type=float, nargs="+", default=[2.75, 3.66, 5.0],
                              help="-3 dB bandwidths in GHz")
    stretch_parser = commands.add_parser("stretch")
    stretch_parser.add_argument("files", nargs="+")
    cursor_parser = commands.add_parser("cursors")
    cursor_parser.add_argument("file")
    cursor_parser.add_argument("--start", type=float, default=5e-9,
                               help="pattern start time in s (t_start of prbs7)")
    cursor_parser.add_argument("--pre", type=int, default=2)
    cursor_parser.add_argument("--post", type=int, default=12)
    args = parser.parse_args(argv)

    if args.command == "model":
        model(args.bandwidth)
    elif args.command == "stretch":
        stretch(args.files)
    else:
        cursors(args.file, args.start, args.pre, args.post)
    return 0


if __name__ == "__main__":
    sys.exit(main())

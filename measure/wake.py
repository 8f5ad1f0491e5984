# ============================================================================
# wake.py    Wake-up time and offsets of the power-down release run
# ============================================================================
"""Wake-up time, offsets before and after trim, and the first trim step.

The deck writes the outputs, ready and the comparator strobe with
``wrdata wake_wave.txt v(outp) v(outn) v(ready) v(strobe)``
and releases PD at --release. Run from the project root as
``python3 -m measure.wake --release 100e-9``.
"""

import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, data_path, interpolate, read_wrdata, run

WINDOW = 100e-9
BAND = 5e-3
READY_MARGIN = 500e-9
STROBE_GAP = 20e-9


def rising_edge(times, values, after, name):
    """First upward crossing of mid-swing at or after the given time."""
    low, high = min(values), max(values)
    if high - low < 0.3:
        raise MeasureError("%s never switches (%.3g to %.3g V)" % (name, low, high))
    threshold = (low + high) / 2
    for index in range(1, len(times)):
        if times[index] < after:
            continue
        if values[index - 1] < threshold <= values[index]:
            weight = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + weight * (times[index] - times[index - 1])
    raise MeasureError("%s does not rise after %.4g s" % (name, after))


def window_mean(times, values, begin):
    """Time average of values from begin to the end of the data."""
    area = 0.0
    previous_time = begin
    previous_value = interpolate(times, values, begin)
    for time, value in zip(times, values):
        if time <= begin:
            continue
        area += (time - previous_time) * (value + previous_value) / 2
        previous_time, previous_value = time, value
    return area / (times[-1] - begin)


def last_excursion(times, values, centre, band, after):
    """Last time after the given one that values lie outside centre +- band."""
    for index in range(len(times) - 1, -1, -1):
        if times[index] < after:
            return after
        error = abs(values[index] - centre)
        if error > band:
            if index == len(times) - 1:
                return times[index]
            next_error = abs(values[index + 1] - centre)
            weight = (error - band) / (error - next_error)
            return times[index] + weight * (times[index + 1] - times[index])
    return after


def first_step(times, diff, first, second):
    """(final change, peak, glitch) of the output between two strobes.

    The peak is the largest distance from the level at the first strobe.
    The glitch is the largest excursion outside the span from that level to
    the level at the second strobe, on either side.
    """
    start = interpolate(times, diff, first)
    end = interpolate(times, diff, second)
    low, high = min(start, end), max(start, end)
    peak, glitch = high - low, 0.0
    for time, value in zip(times, diff):
        if first < time < second:
            peak = max(peak, abs(value - start))
            glitch = max(glitch, low - value, value - high)
    return abs(end - start), peak, glitch


def measure(times, diff, ready, strobe, release):
    """(wake_s, offset_v, offset_before_v, step) of one run."""
    if not times[0] <= release < times[-1]:
        raise MeasureError("release at %.4g s lies outside the data" % release)

    ready_at = rising_edge(times, ready, release, "ready")
    begin = times[-1] - WINDOW
    if begin < ready_at + READY_MARGIN:
        raise MeasureError("final window starts %.4g s after ready, less than %.3g s"
                           % (begin - ready_at, READY_MARGIN))

    final = window_mean(times, diff, begin)
    settled = last_excursion(times, diff, final, BAND, release)
    strobe_at = rising_edge(times, strobe, release, "strobe")
    before = interpolate(times, diff, strobe_at)
    second_at = rising_edge(times, strobe, strobe_at + STROBE_GAP, "second strobe")
    step = first_step(times, diff, strobe_at, second_at)
    return settled - release, abs(final), abs(before), step


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", default="wake_wave.txt")
    parser.add_argument("--release", type=float, required=True,
                        help="PD release time in s")
    args = parser.parse_args(argv)

    times, (outp, outn, ready, strobe) = read_wrdata(data_path(args.file), 4)
    diff = [p - n for p, n in zip(outp, outn)]
    wake, offset, before, step = measure(times, diff, ready, strobe, args.release)
    change, peak, glitch = step
    return [("wake_us", wake * 1e6), ("offset_mv", offset * 1e3),
            ("offset_before_mv", before * 1e3), ("step_mv", change * 1e3),
            ("step_peak_mv", peak * 1e3), ("step_glitch_mv", glitch * 1e3)]


if __name__ == "__main__":
    sys.exit(run(main))

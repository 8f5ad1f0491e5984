# ============================================================================
# eye.py    Eye opening and bit errors of the PRBS7 run
# ============================================================================
"""Eye opening and bit errors over the last two of three PRBS7 periods.

The deck writes the outputs with
``wrdata eye_wave.txt v(outp) v(outn)``
and the pattern starts at --start. Run from the project root as
``python3 -m measure.eye --start 2e-9``.
"""

import argparse
import bisect
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, data_path, read_wrdata, run
from tools.prbs import BIT_TIME, PERIOD_BITS, PERIODS, prbs7_bits


def sample(times, values, instants):
    """Linear interpolation at sorted instants that lie inside times."""
    samples = []
    for instant in instants:
        high = bisect.bisect_left(times, instant)
        if high == 0:
            samples.append(values[0])
            continue
        low = high - 1
        weight = (instant - times[low]) / (times[high] - times[low])
        samples.append(values[low] + weight * (values[high] - values[low]))
    return samples


def best_latency(samples, pattern):
    """Latency in bits that best correlates samples with the pattern."""
    mean = sum(samples) / len(samples)
    best, best_score = 0, None
    for latency in range(len(pattern)):
        score = 0.0
        for index, value in enumerate(samples):
            bit = pattern[(index - latency) % len(pattern)]
            score += (value - mean) * (2 * bit - 1)
        if best_score is None or score > best_score:
            best, best_score = latency, score
    return best


def judge(samples, pattern, latency):
    """(opening over the swing, opening over the amplitude, sign errors) of
    one sampling phase, both openings in percent."""
    ones, zeros = [], []
    errors = 0
    for index, value in enumerate(samples):
        bit = pattern[(index - latency) % len(pattern)]
        (ones if bit else zeros).append(value)
        if (value > 0) != bool(bit):
            errors += 1
    if not ones or not zeros:
        return None, None, errors

    inner = min(ones) - max(zeros)
    outer = max(ones) - min(zeros)
    amplitude = sum(ones) / len(ones) - sum(zeros) / len(zeros)
    if amplitude <= 0 or outer <= 0:
        return None, None, errors
    return inner / outer * 100.0, inner / amplitude * 100.0, errors


def measure(times, diff, start, bit_time=BIT_TIME, phases=20):
    """(opening_pct, opening_amplitude_pct, bit_errors, latency_s).

    opening_pct is the inner eye over the outer eye, lowest one less highest
    zero over highest one less lowest zero. opening_amplitude_pct divides the
    same inner eye by mean one less mean zero, which ISI lowers. Each is
    taken at its own best phase, and the errors and latency at the first's.
    """
    pattern = prbs7_bits(PERIOD_BITS)
    first = start + PERIOD_BITS * bit_time
    end = start + PERIODS * PERIOD_BITS * bit_time
    count = (PERIODS - 1) * PERIOD_BITS
    if times[0] > first:
        raise MeasureError("data start at %.4g s, after the second period (%.4g s)"
                           % (times[0], first))
    if times[-1] < end - bit_time / phases:
        raise MeasureError("data end at %.4g s, before the pattern ends (%.4g s)"
                           % (times[-1], end))

    best, best_amplitude = None, None
    for step in range(phases):
        phase = step * bit_time / phases
        instants = [first + index * bit_time + phase for index in range(count)]
        samples = sample(times, diff, instants)
        latency = best_latency(samples, pattern)
        opening, opening_amplitude, errors = judge(samples, pattern, latency)
        if opening is None:
            continue
        if best is None or opening > best[0]:
            best = (opening, errors, latency * bit_time + phase)
        if best_amplitude is None or opening_amplitude > best_amplitude:
            best_amplitude = opening_amplitude
    if best is None:
        raise MeasureError("no sampling phase separates ones from zeros")
    return best[0], best_amplitude, best[1], best[2]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", default="eye_wave.txt")
    parser.add_argument("--start", type=float, required=True,
                        help="pattern start time in s (t_start of prbs7)")
    parser.add_argument("--phases", type=int, default=20)
    args = parser.parse_args(argv)

    times, (outp, outn) = read_wrdata(data_path(args.file), 2)
    diff = [p - n for p, n in zip(outp, outn)]
    opening, opening_amplitude, errors, latency = measure(
        times, diff, args.start, phases=args.phases)
    return [("opening_pct", opening), ("opening_amplitude_pct", opening_amplitude),
            ("bit_errors", errors), ("latency_ps", latency * 1e12)]


if __name__ == "__main__":
    sys.exit(run(main))

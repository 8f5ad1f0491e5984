# ============================================================================
# offset_spread.py    Offset after trim over the wake mismatch samples
# ============================================================================
"""Offset after trim, its spread, and the trim search of every wake sample.

Reads the sample folders that ``signoff sim ... wake --samples N`` leaves
under each folder given (spec/wake/CORNER_sample_N). Every sample must hold
wake_wave.txt, wake_code.txt and a clean run.log, or it is listed as a
failure. Run from the project root as
``python3 -m measure.offset_spread build/offset_spread/tt ...``.
"""

import argparse
import math
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import VOIDING, MeasureError, sample_folders, interpolate, read_wrdata
from measure import wake

LIMIT_MV = 10.0
RESET_CODE = 32
BITS = 6


# ----------------------------------------------------------------------------
# One sample
# ----------------------------------------------------------------------------
def strobe_edges(times, strobe, after):
    """Every rising mid-swing crossing of the strobe after the given time."""
    edges = []
    while True:
        try:
            edge = wake.rising_edge(times, strobe, after, "strobe")
        except MeasureError:
            return edges
        edges.append(edge)
        after = edge + wake.STROBE_GAP


def trials(times, diff, strobe, comp, bits, release):
    """(code, diff at strobe, decision) of each trial of the search.

    The decision is read from the latch half way between the trial's strobe
    and the next one, and the code at the strobe itself.
    """
    high = max(strobe) / 2
    edges = strobe_edges(times, strobe, release)
    if len(edges) != BITS:
        raise MeasureError("%d strobes, expected %d" % (len(edges), BITS))
    found = []
    for edge in edges:
        code = sum(1 << bit for bit in range(BITS)
                   if interpolate(times, bits[bit], edge) > high)
        decision = interpolate(times, comp, edge + wake.STROBE_GAP / 2) > high
        found.append((code, interpolate(times, diff, edge), decision))
    return found


def lsb_of(found):
    """Mean output step per code between successive trials, in V."""
    volts = codes = 0.0
    for (code_a, diff_a, _), (code_b, diff_b, _) in zip(found, found[1:]):
        volts += abs(diff_b - diff_a)
        codes += abs(code_b - code_a)
    if codes == 0 or volts == 0:
        raise MeasureError("the trials never changed the output")
    return volts / codes


def threshold_bracket(found):
    """(highest diff decided low, lowest diff decided high, consistent)."""
    lows = [diff for _, diff, decision in found if not decision]
    highs = [diff for _, diff, decision in found if decision]
    below = max(lows) if lows else -math.inf
    above = min(highs) if highs else math.inf
    return below, above, below < above


def ideal_code(before, lsb):
    """Code that a search with a zero-offset comparator ends on.

    A higher code lowers the output by one LSB a step, and the search keeps
    the highest code whose output is still above the threshold.
    """
    code = RESET_CODE + math.floor(before / lsb)
    return min(max(code, 0), (1 << BITS) - 1)


def sample(folder, release):
    """Figures of one sample folder, as a dict."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError("%s: no run.log" % folder)
    for line in log.read_text(errors="replace").splitlines():
        if VOIDING.search(line):
            raise MeasureError("%s: run.log says %r" % (folder, line.strip()[:120]))

    times, (outp, outn, ready, strobe) = read_wrdata(folder / "wake_wave.txt", 4)
    code_times, code_vectors = read_wrdata(folder / "wake_code.txt", 1 + BITS)
    if code_times != times:
        raise MeasureError("%s: wake_code.txt has another time scale" % folder)
    comp, bits = code_vectors[0], code_vectors[1:]
    diff = [p - n for p, n in zip(outp, outn)]

    wake_s, _, _, step = wake.measure(times, diff, ready, strobe, release)
    final = wake.window_mean(times, diff, times[-1] - wake.WINDOW)
    found = trials(times, diff, strobe, comp, bits, release)
    before = found[0][1]
    lsb = lsb_of(found)
    below, above, consistent = threshold_bracket(found)
    last_code, last_diff, last_decision = found[-1]
    code = last_code if last_decision else last_code - 1
    return {
        "wake_us": wake_s * 1e6,
        "before_mv": before * 1e3,
        "after_mv": final * 1e3,
        "lsb_mv": lsb * 1e3,
        "code": code,
        "ideal": ideal_code(before, lsb),
        "below_mv": below * 1e3,
        "above_mv": above * 1e3,
        "consistent": consistent,
        "step_mv": step[0] * 1e3,
        "step_peak_mv": step[1] * 1e3,
    }


# ----------------------------------------------------------------------------
# Spread
# ----------------------------------------------------------------------------
def spread(results):
    """(rms, mean, worst magnitude, its (corner, number)) of the offsets after trim."""
    if not results:
        raise MeasureError("no sample gave an offset")
    values = [(figures["after_mv"], key) for key, figures in results]
    rms = math.sqrt(sum(value ** 2 for value, _ in values) / len(values))
    mean = sum(value for value, _ in values) / len(values)
    worst, where = max(values, key=lambda entry: abs(entry[0]))
    return rms, mean, abs(worst), where


def report(roots, release):
    """Table lines and the number of failed samples."""
    lines = ["%-8s %3s %8s %8s %6s %5s %5s %16s %7s %7s %8s"
             % ("corner", "n", "before", "after", "lsb", "code", "ideal",
                "threshold", "wake", "step", "peak"),
             "%-8s %3s %8s %8s %6s %5s %5s %16s %7s %7s %8s"
             % ("", "", "mV", "mV", "mV", "", "", "mV", "us", "mV", "mV")]
    results, failures = [], []
    for corner, number, folder in sample_folders(roots, "wake"):
        try:
            figures = sample(folder, release)
        except MeasureError as error:
            failures.append("%s sample %d: %s" % (corner, number, error))
            continue
        results.append(((corner, number), figures))
        bracket = "%.2f..%.2f%s" % (figures["below_mv"], figures["above_mv"],
                                    "" if figures["consistent"] else " !")
        lines.append("%-8s %3d %8.2f %8.2f %6.3f %5d %5d %16s %7.3f %7.2f %8.1f"
                     % (corner, number, figures["before_mv"], figures["after_mv"],
                        figures["lsb_mv"], figures["code"], figures["ideal"], bracket,
                        figures["wake_us"], figures["step_mv"], figures["step_peak_mv"]))
        if abs(figures["after_mv"]) > LIMIT_MV:
            failures.append("%s sample %d: offset %.2f mV beyond %.0f mV"
                            % (corner, number, figures["after_mv"], LIMIT_MV))

    lines.append("")
    if results:
        rms, mean, worst, where = spread(results)
        lines += ["samples = %d" % len(results),
                  "offset_rms_mv = %.3f" % rms,
                  "offset_mean_mv = %.3f" % mean,
                  "offset_worst_mv = %.3f" % worst,
                  "worst at %s sample %d" % where,
                  "code_error_max = %d" % max(abs(f["code"] - f["ideal"]) for _, f in results),
                  "wake_worst_us = %.4f" % max(f["wake_us"] for _, f in results)]
    lines.append("failures = %d" % len(failures))
    lines += ["failed: %s" % failure for failure in failures]
    return lines, len(failures)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", help="folders given to signoff sim --out")
    parser.add_argument("--release", type=float, default=20e-9,
                        help="PD release time in s")
    args = parser.parse_args(argv)
    try:
        lines, failed = report(args.runs, args.release)
    except MeasureError as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

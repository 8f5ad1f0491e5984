# ============================================================================
# offset_lit.py    Output offset with mean light over the system samples
# ============================================================================
"""Output offset with mean light on, over the system bench's mismatch samples.

Reads the sample folders that ``signoff sim ... system --samples N`` leaves
under each folder given (spec/system/CORNER_sample_N). Each run.log must hold
the deck's dark_mv, lit_settled_mv, lit_shift_mv and light_decay and no
voiding message, or the sample is listed as a failure. The offset at a
higher mean light is
the lit offset with the shift scaled in proportion, which holds while every
loop sink stays saturated (the loop_range row).
"""

import argparse
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import VOIDING, MeasureError, sample_folders

LIMIT_MV = 10.0
BENCH_LIGHT_UA = 50.0
FIGURES = ("dark_mv", "lit_settled_mv", "lit_shift_mv", "light_decay")

# The deck follows the light's response to its end only where it decays
DECAY_RANGE = (0.0, 0.95)
FIGURE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)\s*$")


# ----------------------------------------------------------------------------
# One sample
# ----------------------------------------------------------------------------
def figures_of(log_text, where):
    """The deck's figures from a run.log's text, as a dict."""
    found = {}
    for line in log_text.splitlines():
        if VOIDING.search(line):
            raise MeasureError("%s: run.log says %r" % (where, line.strip()[:120]))
        match = FIGURE.match(line.strip())
        if match and match["name"] in FIGURES:
            try:
                value = float(match["value"])
            except ValueError:
                raise MeasureError("%s: %s is not a number: %r" % (where, match["name"], match["value"]))
            if value != value or value in (float("inf"), float("-inf")):
                raise MeasureError("%s: %s is not finite" % (where, match["name"]))
            found[match["name"]] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasureError("%s: no %s in run.log" % (where, ", ".join(missing)))
    if not DECAY_RANGE[0] <= found["light_decay"] <= DECAY_RANGE[1]:
        raise MeasureError("%s: the light's response does not decay (ratio %.3f), no settled value"
                           % (where, found["light_decay"]))
    return found


def scaled_mv(figures, light_ua):
    """Lit offset at light_ua, the bench's shift scaled in proportion."""
    shift = figures["lit_settled_mv"] - figures["dark_mv"]
    return figures["dark_mv"] + shift * light_ua / BENCH_LIGHT_UA


def worst(values):
    """(magnitude, key) of the value of largest magnitude, from (value, key) pairs."""
    if not values:
        raise MeasureError("no sample gave an offset")
    value, key = max(values, key=lambda entry: abs(entry[0]))
    return abs(value), key


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def report(roots, light_ua):
    """Table lines and the number of failed samples."""
    lines = ["%-8s %3s %8s %8s %8s %10s" % ("corner", "n", "dark", "lit", "shift", "lit %g uA" % light_ua),
             "%-8s %3s %8s %8s %8s %10s" % ("", "", "mV", "mV", "mV", "mV")]
    lit, high, failures = [], [], []
    for corner, number, folder in sample_folders(roots, "system"):
        log = folder / "run.log"
        try:
            if not log.is_file():
                raise MeasureError("%s: no run.log" % folder)
            figures = figures_of(log.read_text(errors="replace"), folder)
        except MeasureError as error:
            failures.append("%s sample %d: %s" % (corner, number, error))
            continue
        at_high = scaled_mv(figures, light_ua)
        lit.append((figures["lit_settled_mv"], (corner, number)))
        high.append((at_high, (corner, number)))
        lines.append("%-8s %3d %8.2f %8.2f %8.2f %10.2f"
                     % (corner, number, figures["dark_mv"], figures["lit_settled_mv"],
                        figures["lit_shift_mv"], at_high))
        if abs(figures["lit_settled_mv"]) > LIMIT_MV:
            failures.append("%s sample %d: lit offset %.2f mV beyond %.0f mV"
                            % (corner, number, figures["lit_settled_mv"], LIMIT_MV))
    lines.append("")
    if lit:
        lit_worst, lit_where = worst(lit)
        high_worst, high_where = worst(high)
        lines += ["samples = %d" % len(lit),
                  "lit_worst_mv = %.3f" % lit_worst,
                  "worst at %s sample %d, against %.0f mV" % (lit_where + (LIMIT_MV,)),
                  "lit_%g_worst_mv = %.3f" % (light_ua, high_worst),
                  "worst at %g uA at %s sample %d" % ((light_ua,) + high_where)]
    lines.append("failures = %d" % len(failures))
    lines += ["failed: %s" % failure for failure in failures]
    return lines, len(failures)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", help="folders given to signoff sim --out")
    parser.add_argument("--light", type=float, default=200.0,
                        help="mean light of the scaled figure in uA")
    args = parser.parse_args(argv)
    try:
        lines, failed = report(args.runs, args.light)
    except MeasureError as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

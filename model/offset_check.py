#!/usr/bin/env python3
# ============================================================================
# offset_check.py    Model's offset before trim against the transistors
# ============================================================================
"""Compares the model's offset before trim with the transistors' at each
corner: the rms of the model's draws over the rms of the fixed-seed
transistor samples, and where the worst transistor sample falls among the
model's draws.

Each argument is CORNER=VALUES,DRAWS: the spec/values.csv that
``signoff sim tools/model_runs.toml first_strobe`` leaves, and the
offset_draws.csv of the model's offsets bench at the same corner.
"""
import argparse
import csv
import math
import re
import sys

ROW = "offset_before_trim"
MINIMUM_SAMPLES = 30
RATIO_LOW, RATIO_HIGH = 0.75, 1.33
SAMPLE = re.compile(r"^(?P<corner>\w+) sample (?P<number>\d+)$")


class CheckError(Exception):
    """An input that is missing, short or unreadable."""


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CheckError("%s: '%s' is not a number" % (where, text))
    if not math.isfinite(value):
        raise CheckError("%s: %s is not finite" % (where, text))
    return value


def transistor_samples(path, corner):
    """{sample number: offset before trim in mV} of one corner."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise CheckError("transistor values: %s" % error)
    samples = {}
    for row in rows:
        if row.get("row") != ROW:
            continue
        match = SAMPLE.match(row.get("where") or "")
        if not match:
            raise CheckError("%s: '%s' names no sample" % (path, row.get("where")))
        if match.group("corner") != corner:
            raise CheckError("%s holds %s, not %s" % (path, match.group("corner"), corner))
        if row.get("unit") != "mV":
            raise CheckError("%s: unit '%s', expected mV" % (path, row.get("unit")))
        index = int(match.group("number"))
        if index in samples:
            raise CheckError("%s: sample %d twice" % (path, index))
        samples[index] = number(row.get("value"), "%s sample %d" % (path, index))
    if len(samples) < MINIMUM_SAMPLES:
        raise CheckError("%s: %d samples of %s at %s, at least %d needed"
                         % (path, len(samples), ROW, corner, MINIMUM_SAMPLES))
    return samples


def model_draws(path):
    """The model's offsets before trim in mV, one a draw."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise CheckError("model draws: %s" % error)
    if not rows or "before_mv" not in rows[0]:
        raise CheckError("%s has no before_mv column" % path)
    draws = [number(row["before_mv"], "%s draw %s" % (path, row.get("draw"))) for row in rows]
    if len(draws) < 100:
        raise CheckError("%s: only %d draws" % (path, len(draws)))
    return draws


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def compare(samples, draws):
    """Figures of one corner. The rank of the worst sample is the number of
    model draws at least as large in magnitude, plus one."""
    worst = max(samples, key=lambda index: (abs(samples[index]), -index))
    magnitude = abs(samples[worst])
    beyond = sum(1 for draw in draws if abs(draw) >= magnitude)
    transistor_rms = rms(list(samples.values()))
    model_rms = rms(draws)
    if transistor_rms == 0:
        raise CheckError("every transistor sample is zero")
    ratio = model_rms / transistor_rms
    return {"samples": len(samples), "transistor_rms": transistor_rms, "model_rms": model_rms,
            "ratio": ratio, "worst_sample": worst, "worst_mv": samples[worst],
            "rank": beyond + 1, "draws": len(draws),
            "percentile": 100.0 * (len(draws) - beyond) / len(draws),
            "outside": not RATIO_LOW <= ratio <= RATIO_HIGH}


def parse_argument(text):
    corner, _, paths = text.partition("=")
    parts = paths.split(",")
    if not corner or len(parts) != 2 or not all(parts):
        raise CheckError("'%s' is not CORNER=VALUES,DRAWS" % text)
    return corner, parts[0], parts[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corners", nargs="+", metavar="CORNER=VALUES,DRAWS")
    args = parser.parse_args(argv)

    try:
        results = []
        for text in args.corners:
            corner, values, draws = parse_argument(text)
            results.append((corner, compare(transistor_samples(values, corner),
                                            model_draws(draws))))
    except CheckError as error:
        print("offset check: %s" % error, file=sys.stderr)
        return 1

    print("corner     samples  transistor   model   ratio   worst sample      rank among draws")
    print("                        rms mV  rms mV              mV")
    for corner, found in results:
        print("%-10s %7d %10.2f %8.2f %7.3f   %3d %8.2f   %5d of %d (%.1f%%)%s"
              % (corner, found["samples"], found["transistor_rms"], found["model_rms"],
                 found["ratio"], found["worst_sample"], found["worst_mv"], found["rank"],
                 found["draws"], found["percentile"],
                 "   ratio outside %.2f..%.2f" % (RATIO_LOW, RATIO_HIGH)
                 if found["outside"] else ""))
    outside = [corner for corner, found in results if found["outside"]]
    print()
    print("corners_outside = %d" % len(outside))
    if outside:
        print("outside: %s" % " ".join(outside))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

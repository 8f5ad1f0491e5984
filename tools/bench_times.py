#!/usr/bin/env python3
# ============================================================================
# bench_times.py    Simulation time of each bench in sign-off runs
# ============================================================================
"""Sums the time of every simulation under signoff's run folders, by bench.

Each simulation leaves NAME.log.cmd when it starts and NAME.log when it ends,
so the difference of their modification times is its wall time. ngspice runs
on one thread here, so this is also its CPU time, less what other processes
took from it."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

# A deck's run or a command bench's; a post's time adds to its run's
RUN_COMMANDS = ("run.log.cmd", "command.log.cmd")


def bench_of(command, root):
    """(part, bench) of a run folder: part is spec or the fault's name."""
    parts = command.relative_to(root).parts
    if "spec" not in parts:
        return None
    index = len(parts) - 1 - parts[::-1].index("spec")
    if index + 2 >= len(parts):
        return None
    part = "spec" if index == 0 else "/".join(parts[:index])
    return part, parts[index + 1]


def collect(roots):
    """{(root, part, bench): [seconds, runs]} over every finished simulation."""
    totals = defaultdict(lambda: [0.0, 0])
    for root in roots:
        root = Path(root)
        if not root.is_dir():
            raise FileNotFoundError("%s: no such folder" % root)
        for command in root.rglob("*.log.cmd"):
            log = command.with_name(command.name[:-len(".cmd")])
            key = bench_of(command, root)
            if key is None or not log.is_file():
                continue
            seconds = log.stat().st_mtime - command.stat().st_mtime
            entry = totals[(root.name,) + key]
            entry[0] += max(seconds, 0.0)
            if command.name in RUN_COMMANDS:
                entry[1] += 1
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("roots", nargs="+", help="signoff run folders, build/signoff/NAME")
    args = parser.parse_args(argv)
    try:
        totals = collect(args.roots)
    except FileNotFoundError as error:
        print("bench_times.py: %s" % error, file=sys.stderr)
        return 1
    if not totals:
        print("bench_times.py: no finished simulation under %s" % ", ".join(args.roots),
              file=sys.stderr)
        return 1

    print("%-12s %-28s %-16s %5s %9s" % ("config", "part", "bench", "runs", "minutes"))
    for (config, part, bench), (seconds, runs) in sorted(totals.items()):
        print("%-12s %-28s %-16s %5d %9.2f" % (config, part, bench, runs, seconds / 60))
    total = sum(seconds for seconds, _ in totals.values())
    print("%-12s %-28s %-16s %5d %9.2f" % ("all", "", "", sum(r for _, r in totals.values()),
                                          total / 60))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# run_cocotb.py    Icarus build and run of the sequencer's cocotb bench
# ============================================================================
import json
import logging
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent

TESTS = [
    "test_parameters",
    "test_nominal_search",
    "test_mismatch_tt",
    "test_mismatch_ss_hot",
    "test_release_phase",
    "test_power_down_restart",
    "test_unresolved_comparator",
]

# Failed checks printed for each test
SHOWN = 10


class CannotRun(Exception):
    pass


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------
def simulate(work):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise CannotRun(f"cocotb is not installed in {sys.executable}: {error}") from None

    # The runner logs each command, which would mix with the figure on stdout
    logging.basicConfig(filename=work / "runner.log", level=logging.INFO, force=True)

    tally = work / "tally.jsonl"
    results = work / "results.xml"
    for stale in (tally, results):
        stale.unlink(missing_ok=True)

    if str(HERE) not in sys.path:
        sys.path.insert(0, str(HERE))
    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / "rtl" / "gw_sequencer.sv"], hdl_toplevel="gw_sequencer",
                     build_dir=work / "sim_build", build_args=["-Wall"], timescale=("1ns", "1ps"),
                     always=True, log_file=work / "build.log")
    except (Exception, SystemExit) as error:
        raise CannotRun(f"the RTL did not build ({error}); see {work / 'build.log'}") from None

    try:
        runner.test(test_module="test_gw_sequencer", hdl_toplevel="gw_sequencer", testcase=TESTS,
                    build_dir=work / "sim_build", test_dir=work, results_xml=str(results),
                    extra_env={"GW_TALLY": str(tally), "COCOTB_ANSI_OUTPUT": "0"},
                    log_file=work / "sim.log")
    except (Exception, SystemExit) as error:
        raise CannotRun(f"the simulation did not finish ({error}); see {work / 'sim.log'}") from None
    return results, tally


# ----------------------------------------------------------------------------
# Failed checks
# ----------------------------------------------------------------------------
def count_failures(results, tally):
    """Failed checks of every test. A test that fails without a failed check
    of its own (an exception, a time-out) or never ran counts as one."""
    try:
        cases = ElementTree.parse(results).getroot().iter("testcase")
    except (OSError, ElementTree.ParseError) as error:
        raise CannotRun(f"no readable results in {results}: {error}") from None
    passed = {case.get("name"): case.find("failure") is None and case.find("error") is None
              for case in cases}

    rows = {}
    if tally.exists():
        for line in tally.read_text().splitlines():
            row = json.loads(line)
            rows[row["test"]] = row

    failures, report = 0, []
    for test in TESTS:
        row = rows.get(test)
        if test not in passed:
            failures += 1
            report.append(f"FAIL {test} did not run")
        elif row is None or (not passed[test] and row["failed"] == 0):
            failures += 1
            report.append(f"FAIL {test} broke off; see {results.parent / 'sim.log'}")
        if row is not None:
            failures += row["failed"]
            report += [f"FAIL {test}: {message}" for message in row["messages"][:SHOWN]]
            if row["failed"] > SHOWN:
                report.append(f"FAIL {test}: {row['failed'] - SHOWN} more in sim.log")
            report.append(f"{test}: {row['checks']} checks, {row['failed']} failed")
    return failures, report


# Prints failures = N and exits 1 when N > 0. A bench that could not build
# or run prints no figure and exits 2.
def main():
    work = (Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "tb") / "cocotb").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        results, tally = simulate(work)
        failures, report = count_failures(results, tally)
    except CannotRun as error:
        print(f"run_cocotb.py: {error}", file=sys.stderr)
        return 2
    for line in report:
        print(line)
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# plots.py    Datasheet plots from bench runs and records
# ============================================================================
"""Draws the datasheet's plots into doc/plots. Run `make datasheet`, which
simulates the benches into build/datasheet first."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FormatStrFormatter
from PIL import Image

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError, read_wrdata
from tools.prbs import BIT_TIME, PERIOD_BITS

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ss_hot_bcs"]
EYE_CORNER = "ss_cold"
SUPPLY_CORNERS = ["tt", "ss_cold"]
SIZE = (5.6, 3.5)
DPI = 100
COLOURS = 64
OFFSET_LIMIT_MV = 10
EYE_START = 5e-9
WAKE_RELEASE = 20e-9


class InputError(Exception):
    """A run or record that is missing or garbled."""


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def bench_dir(runs, bench, corner):
    path = runs / "spec" / bench / corner
    if not path.is_dir():
        raise InputError("%s: no run of %s at %s" % (path, bench, corner))
    return path


def printed_figure(run, name):
    """Last value printed as `name = number` in a run's log."""
    pattern = re.compile(r"^\s*%s\s*=\s*(\S+)" % re.escape(name))
    value = None
    for log in sorted(run.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = pattern.match(line)
            if match:
                value = match.group(1)
    if value is None:
        raise InputError("%s: no %s printed" % (run, name))
    try:
        return float(value)
    except ValueError:
        raise InputError("%s: %s = %r is not a number" % (run, name, value))


def waveform(path, vectors):
    try:
        return read_wrdata(path, vectors)
    except MeasureError as error:
        raise InputError(str(error))


def transistor_rs_sweep(path):
    """(rs, bw) pairs from the record of make rs-sweep."""
    if not path.is_file():
        raise InputError("%s: no such file (make rs-sweep writes it)" % path)
    pattern = re.compile(r"^ac \S+ rs=([-+0-9.eE]+):.*\bbw_ghz=([-+0-9.eE]+)")
    points = []
    for line in path.read_text().splitlines():
        match = pattern.match(line)
        if match:
            points.append((float(match.group(1)), float(match.group(2))))
    if len(points) < 2:
        raise InputError("%s: %d points of bandwidth against rs" % (path, len(points)))
    return sorted(points)


def model_rs_sweep(path):
    """(rs, bw) pairs from the model's record: `rs_ohm bw_ghz` a line."""
    if not path.is_file():
        raise InputError("%s: no such file (the behavioural model's bandwidth "
                         "against R_s)" % path)
    points = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise InputError("%s:%d: expected `rs_ohm bw_ghz`, read %r" % (path, number, line))
        points.append(tuple(values))
    if len(points) < 2:
        raise InputError("%s: %d points of bandwidth against rs" % (path, len(points)))
    return sorted(points)


def offset_draws(path):
    """(before, after) lists in mV from the model's mismatch draws."""
    if not path.is_file():
        raise InputError("%s: no such file (the behavioural model's offset "
                         "draws before and after trim)" % path)
    before, after = [], []
    with path.open(newline="") as handle:
        rows = csv.reader(handle)
        header = next(rows, None)
        if header != ["draw", "before_mv", "after_mv", "code"]:
            raise InputError("%s:1: header %r, expected draw,before_mv,after_mv,code"
                             % (path, header))
        for number, row in enumerate(rows, start=2):
            if not row:
                continue
            try:
                values = [float(field) for field in row]
            except ValueError:
                values = []
            if len(values) != 4 or not all(math.isfinite(value) for value in values):
                raise InputError("%s:%d: expected four numbers, read %r" % (path, number, row))
            before.append(values[1])
            after.append(values[2])
    if not before:
        raise InputError("%s: no draws" % path)
    return before, after


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)

    # A palette of 64 colours cuts an eye diagram to a quarter of its size
    # with no visible change.
    image = Image.open(path).convert("RGB")
    image.quantize(colors=COLOURS, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)
    print("wrote %s" % path)


def response(runs, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        run = bench_dir(runs, "ac", corner)
        frequency, (gain,) = waveform(run / "ac_response.txt", 1)
        bandwidth = printed_figure(run, "bw_ghz")
        axis.semilogx([f / 1e9 for f in frequency], gain,
                      label="%s, %.2f GHz" % (corner, bandwidth))
    axis.set_xlim(0.1, 20)
    axis.set_ylim(20, 65)
    axis.xaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("transimpedance (dBohm)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left", title="-3 dB bandwidth")
    axis.set_title("Differential transimpedance, core extracted, R_s = 2 ohm")
    save(figure, out / "response_corners.png")


def eye(runs, out):
    openings = {corner: (printed_figure(bench_dir(runs, "eye", corner), "opening_pct"),
                         printed_figure(bench_dir(runs, "eye", corner), "opening_amplitude_pct"))
                for corner in CORNERS}
    times, (outp, outn) = waveform(bench_dir(runs, "eye", EYE_CORNER) / "eye_wave.txt", 2)

    # Last two of three pattern periods, as the measurement judges them
    first = EYE_START + PERIOD_BITS * BIT_TIME
    figure, axis = plt.subplots(figsize=SIZE)
    phases, levels = [], []
    for time, p, n in zip(times, outp, outn):
        if time < first:
            continue
        phase = ((time - first) % (2 * BIT_TIME)) * 1e12
        if phases and phase < phases[-1]:
            axis.plot(phases, levels, color="tab:blue", linewidth=0.5)
            phases, levels = [], []
        phases.append(phase)
        levels.append((p - n) * 1e3)
    axis.set_xlim(0, 2 * BIT_TIME * 1e12)
    axis.set_xlabel("time (ps)")
    axis.set_ylabel("OUTP - OUTN (mV)")
    axis.grid(True, alpha=0.3)
    over_swing, over_amplitude = openings[EYE_CORNER]
    axis.set_title("Eye, PRBS7 at 10 Gb/s, 100 uA pp, %s, core extracted\n"
                   "opening %.1f%% of the swing, %.1f%% of the amplitude"
                   % (EYE_CORNER, over_swing, over_amplitude))
    save(figure, out / "eye_ss_cold.png")
    return openings


def supply(runs, out):
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0], 3.2), sharey=True)
    for axis, name, label in ((axes[0], "vdd", "VDD"), (axes[1], "vterm", "VTERM")):
        for corner in SUPPLY_CORNERS:
            run = bench_dir(runs, "supply", corner)
            frequency, (differential, common) = waveform(run / ("supply_%s.txt" % name), 2)
            line, = axis.semilogx([f / 1e9 for f in frequency], differential,
                                  label="%s, differential" % corner)
            axis.semilogx([f / 1e9 for f in frequency], common, linestyle="--",
                          color=line.get_color(), label="%s, common mode" % corner)
        axis.set_xlim(1e-3, 5)
        axis.xaxis.set_major_formatter(FormatStrFormatter("%g"))
        axis.set_xlabel("frequency (GHz)")
        axis.set_title("from %s" % label)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("output per volt of supply (dB)")
    axes[0].legend(loc="lower right", fontsize="small")
    figure.suptitle("Supply rejection, nominal circuit, core extracted")
    save(figure, out / "supply_rejection.png")


def wake(runs, out):
    run = bench_dir(runs, "wake", "tt")
    times, (outp, outn, ready, strobe) = waveform(run / "wake_wave.txt", 4)
    code_times, (_, *bits) = waveform(run / "wake_code.txt", 7)
    wake_up = printed_figure(run, "wake_us")
    supply = max(ready)
    micro = [t * 1e6 for t in times]
    code = [sum(1 << index for index, bit in enumerate(column) if bit > supply / 2)
            for column in zip(*bits)]

    figure, (output, trim, logic) = plt.subplots(
        3, 1, figsize=(SIZE[0], 4.8), sharex=True,
        gridspec_kw={"height_ratios": [3, 2, 1.2]})
    output.plot(micro, [(p - n) * 1e3 for p, n in zip(outp, outn)], linewidth=0.8)
    output.set_ylabel("OUTP - OUTN\n(mV)")
    output.set_title("Wake-up and trim search, tt, dark input, core extracted\n"
                     "PD released at 0.02 us, within 5 mV of final %.2f us later" % wake_up)

    trim.step([t * 1e6 for t in code_times], code, where="post", color="tab:green")
    trim.set_ylim(0, 64)
    trim.set_yticks([0, 16, 32, 48, 64])
    trim.set_ylabel("trim code")

    logic.plot(micro, [s / supply for s in strobe], color="tab:orange", linewidth=0.8)
    logic.plot(micro, [1.5 + r / supply for r in ready], color="tab:red", linewidth=0.8)
    logic.set_ylim(-0.3, 2.8)
    logic.set_yticks([0.5, 2.0])
    logic.set_yticklabels(["strobe", "READY"])
    logic.set_xlabel("time (us)")
    logic.set_xlim(0, times[-1] * 1e6)

    for axis in (output, trim, logic):
        axis.axvline(WAKE_RELEASE * 1e6, color="grey", linestyle=":")
        axis.grid(True, alpha=0.3)
    save(figure, out / "wake_search.png")


def bandwidth_rs(transistor, model, corner, out):
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(*zip(*transistor), marker="o", label="transistors, core extracted (make rs-sweep)")
    axis.plot(*zip(*model), marker="s", linestyle="--", label="behavioural model, %s" % corner)
    axis.set_xlabel("photodiode series resistance R_s (ohm)")
    axis.set_ylabel("-3 dB bandwidth (GHz)")
    axis.set_ylim(bottom=0)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower left")
    axis.set_title("Bandwidth against R_s, 1.5 pF photodiode, tt")
    save(figure, out / "bw_vs_rs.png")


def offsets(draws, corner, out):
    before, after = draws
    largest = max(abs(value) for value in before + after)
    span = max(OFFSET_LIMIT_MV * 1.5, math.ceil(largest / 5) * 5)
    bins = [-span + index * span / 40 for index in range(81)]

    figure, axes = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), sharex=True)
    for axis, values, label in ((axes[0], before, "before trim"), (axes[1], after, "after trim")):
        axis.hist(values, bins=bins, color="tab:blue")
        for limit in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
            axis.axvline(limit, color="tab:red", linestyle="--")
        axis.set_ylabel("draws")
        axis.grid(True, alpha=0.3)
        axis.text(0.02, 0.85, label, transform=axis.transAxes)
    axes[1].set_xlabel("output offset (mV)")
    axes[0].set_title("Output offset, behavioural model, %s\n"
                      "%d mismatch draws, limit %d mV after trim"
                      % (corner, len(before), OFFSET_LIMIT_MV))
    save(figure, out / "offset_histograms.png")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=Path("build/datasheet"),
                        help="folder of the ac_eye and wake runs")
    parser.add_argument("--rs-sweep", type=Path, default=Path("runs/rs_sweep.txt"))
    parser.add_argument("--model-rs-sweep", type=Path, default=Path("runs/model_rs_sweep.txt"))
    parser.add_argument("--offset-draws", type=Path, default=Path("runs/offset_draws.csv"))
    parser.add_argument("--model-corner", default="tt",
                        help="corner of the model's records")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--check", action="store_true",
                        help="read the records only, and draw nothing")
    args = parser.parse_args()

    try:
        transistor = transistor_rs_sweep(args.rs_sweep)
        model = model_rs_sweep(args.model_rs_sweep)
        draws = offset_draws(args.offset_draws)
        if args.check:
            return 0

        args.out.mkdir(parents=True, exist_ok=True)
        response(args.runs / "ac_eye", args.out)
        openings = eye(args.runs / "ac_eye", args.out)
        wake(args.runs / "wake", args.out)
        supply(args.runs / "supply", args.out)
        bandwidth_rs(transistor, model, args.model_corner, args.out)
        offsets(draws, args.model_corner, args.out)
    except InputError as error:
        print("plots.py: %s" % error, file=sys.stderr)
        return 1

    print("eye over the swing: %s" % ", ".join(
        "%s %.1f%%" % (corner, figures[0]) for corner, figures in openings.items()))
    print("eye over the amplitude: %s" % ", ".join(
        "%s %.1f%%" % (corner, figures[1]) for corner, figures in openings.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

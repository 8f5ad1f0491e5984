#!/usr/bin/env python3
# ============================================================================
# plots.py    Datasheet plots from the typical bench runs
# ============================================================================
"""Draws doc/plots/*.png from the run folders that `signoff sim` left.

Usage: python3 tools/plots.py [--runs build/signoff] [--out doc/plots]
Run `make plots`, which simulates ac, eye and wake at tt first.
"""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import read_wrdata
from tools.prbs import BIT_TIME, PERIOD_BITS


def response(runs, out):
    frequency, (gain,) = read_wrdata(runs / "guidewave.sim.ac/spec/ac/tt/ac_response.txt", 1)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx([f / 1e9 for f in frequency], gain)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("transimpedance (dBohm)")
    axis.set_xlim(0.01, 30)
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title("Differential transimpedance, tt (schematic)")
    figure.tight_layout()
    figure.savefig(out / "response_tt.png")


def eye(runs, out, start=5e-9):
    times, (outp, outn) = read_wrdata(runs / "guidewave.sim.eye/spec/eye/tt/eye_wave.txt", 2)
    first = start + PERIOD_BITS * BIT_TIME
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    trace_t, trace_v = [], []
    for time, p, n in zip(times, outp, outn):
        if time < first:
            continue
        phase = ((time - first) % (2 * BIT_TIME)) * 1e12
        if trace_t and phase < trace_t[-1]:
            axis.plot(trace_t, trace_v, color="tab:blue", linewidth=0.5, alpha=0.4)
            trace_t, trace_v = [], []
        trace_t.append(phase)
        trace_v.append((p - n) * 1e3)
    axis.set_xlabel("time (ps)")
    axis.set_ylabel("OUTP - OUTN (mV)")
    axis.set_title("Eye at 10 Gb/s, PRBS7, 100 uA pp, tt (schematic)")
    figure.tight_layout()
    figure.savefig(out / "eye_tt.png")


def wake(runs, out):
    times, (outp, outn, ready, _) = read_wrdata(runs / "guidewave.sim.wake/spec/wake/tt/wake_wave.txt", 4)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot([t * 1e6 for t in times], [(p - n) * 1e3 for p, n in zip(outp, outn)], label="OUTP - OUTN")
    axis.plot([t * 1e6 for t in times], [r * 10 for r in ready], label="READY (x10)")
    axis.set_ylim(-40, 40)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("mV")
    axis.legend(loc="lower right")
    axis.set_title("Wake-up from PD release at 0.1 us, tt (schematic)")
    figure.tight_layout()
    figure.savefig(out / "wake_tt.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    runs, out = Path(args.runs), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    response(runs, out)
    eye(runs, out)
    wake(runs, out)


if __name__ == "__main__":
    main()

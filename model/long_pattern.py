#!/usr/bin/env python3
# ============================================================================
# long_pattern.py    PRBS15 through the model, eye and baseline wander
# ============================================================================
"""Fits the model at signoff's corner, drives PRBS15 at 10 Gb/s into the
ac bench's board and prints the eye opening, the bit errors and the
baseline wander of the offset loop."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.prbs import BIT_TIME, EDGE_TIME, I_HIGH, lfsr_bits
from model.fit import ROOT, SimulationError, fit, header_lines, model_card, run_ngspice
from measure import MeasureError, read_wrdata

T_START = 5e-9
WANDER_BITS = 511


def prbs15_bits(count, seed=0x7FFF):
    """x^15 + x^14 + 1, the same Fibonacci form as the PRBS7 of the benches."""
    return lfsr_bits(15, count, seed)


def stimulus(bits, path):
    """PWL photocurrent from T_START, one pair of points at every change."""
    points = [(0.0, 0.0)]
    level = 0
    for index, bit in enumerate(bits):
        if bit != level:
            start = T_START + index * BIT_TIME
            points += [(start, level * I_HIGH), (start + EDGE_TIME, bit * I_HIGH)]
            level = bit
    points.append((T_START + len(bits) * BIT_TIME, level * I_HIGH))
    lines = [".subckt prbs15 out ref", "ipattern ref out pwl("]
    lines += ["+ %.6e %.3e" % point for point in points]
    lines += ["+ )", ".ends prbs15", ""]
    path.write_text("\n".join(lines))


def deck(end, stimulus_path):
    text = """guidewave model: PRBS15 at 10 Gb/s with the loop settled at the mean
{header}.include model_card.spice
.include {root}/benches/fixture.spice
.include {root}/model/afe_model.spice
.include {stimulus}
vdd       vdd   0 {{vdd}}
vterm     vterm 0 {{vterm}}
imean     0     a pwl(0 50u {start} 50u {ramp} 0)
xpattern  a     0                                               prbs15
xboard    a inp inn outp outn ibias vterm 0                     board
xdut      inp inn outp outn ibias pd clk ready flt_p flt_n flt_p flt_n
+         seq_clk seq_pd seq_comp c0 c1 c2 c3 c4 c5 byp stb 0 vdd 0 afe
rpd pd 0 1k
rclk clk 0 1k
.tran 5p {end} 0 5p
.control
set wr_singlescale = false
save outp outn
run
linearize
wrdata prbs15_wave.txt v(outp) v(outn)
.endc
.end
""".format(header=header_lines(), root=ROOT, stimulus=stimulus_path, start=T_START,
           ramp=T_START + 20e-12, end=end)
    return "prbs15.sp", text


def measure(times, diff, bits, phases=20):
    """Opening, errors and wander at the best phase, all bits after the first
    period's first 1000 (the loop starts settled at the mean)."""
    times = np.asarray(times)
    diff = np.asarray(diff)
    pattern = np.array(bits) * 2 - 1
    best = None
    for step in range(phases):
        instants = T_START + (np.arange(len(bits)) + step / phases) * BIT_TIME + EDGE_TIME / 2
        samples = np.interp(instants, times, diff)
        spectrum = np.fft.irfft(np.fft.rfft(samples - samples.mean()) *
                                np.conj(np.fft.rfft(pattern)), len(bits))
        latency = int(np.argmax(spectrum[:64]))
        expected = np.roll(pattern, latency)
        judged = slice(1000 + latency, len(bits))
        values, wanted = samples[judged], expected[judged]
        ones, zeros = values[wanted > 0], values[wanted < 0]
        swing = ones.mean() - zeros.mean()
        inner = ones.min() - zeros.max()
        opening = inner / swing * 100
        opening_swing = inner / (ones.max() - zeros.min()) * 100
        errors = int(np.sum((values > 0) != (wanted > 0)))
        if best is None or opening > best[0]:
            best = (opening, errors, swing, values, wanted, opening_swing)
    opening, errors, swing, values, wanted, opening_swing = best

    # Decision level in windows of WANDER_BITS: midway between the means
    levels = []
    for first in range(0, len(values) - WANDER_BITS, WANDER_BITS):
        window = slice(first, first + WANDER_BITS)
        part, sign = values[window], wanted[window]
        levels.append(0.5 * (part[sign > 0].mean() + part[sign < 0].mean()))
    wander = max(levels) - min(levels)
    return opening, opening_swing, errors, swing, wander


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--periods", type=int, default=1)
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR", "build/model/prbs15"))
    work.mkdir(parents=True, exist_ok=True)
    bits = prbs15_bits(32767 * args.periods)
    try:
        params, _, _ = fit(work)
        (work / "model_card.spice").write_text(model_card(params))
        stimulus(bits, work / "prbs15.spice")
        end = T_START + (len(bits) + 4) * BIT_TIME
        run_ngspice(deck(end, work / "prbs15.spice"), work)
        times, (outp, outn) = read_wrdata(work / "prbs15_wave.txt", 2)
        opening, opening_swing, errors, swing, wander = measure(times, [p - n for p, n in zip(outp, outn)], bits)
    except (SimulationError, MeasureError) as error:
        print("model prbs15: %s" % error, file=sys.stderr)
        return 1

    print("bits_judged = %d" % (len(bits) - 1000))
    print("opening_pct = %.2f" % opening_swing)
    print("opening_amplitude_pct = %.2f" % opening)
    print("bit_errors = %d" % errors)
    print("swing_mv = %.2f" % (swing * 1e3))
    print("wander_mv = %.3f" % (wander * 1e3))
    print("wander_pct = %.3f" % (100 * wander / swing))
    return 0


if __name__ == "__main__":
    sys.exit(main())

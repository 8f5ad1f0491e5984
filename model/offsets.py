#!/usr/bin/env python3
# ============================================================================
# offsets.py    Mismatch draws of the model, before and after trim
# ============================================================================
"""Fits the model at signoff's corner, draws the offsets of every sample
with a fixed seed, and runs the sequencer's search on each through the
model's operating point. Writes offset_draws.csv in $SIGNOFF_DIR and prints
the spread before and after trim."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.fit import SimulationError, fit, header_lines, read_values, run_ngspice
from measure import MeasureError

# ----------------------------------------------------------------------------
# Mismatch of each source, one sigma
# ----------------------------------------------------------------------------
# The kit's draw for every MOS instance: threshold A_VT / sqrt(W L), and a
# length and a width error that do not scale with area (kit notes).
A_VT_NMOS = 3.9e-3 * 1e-6          # V m
A_VT_PMOS = 2.2e-3 * 1e-6
SIGMA_L = 2e-9
SIGMA_W = 4e-9
COMPARATOR_SIGMA = 1.74e-3         # comparator_offset bench, 11 samples at tt
# The first trial step (16 LSB) of the wake bench's 8 samples at ss_hot
# spreads 2.8 mV around 17.8 mV, far more than the bits' own draws explain,
# so the DAC's common error takes the sigma that the transistors show.
DAC_GAIN_SIGMA = 0.157
LOAD_RESISTANCE = 51.57            # each output's termination and bond, ohm


def current_sigma(width, length, gm_id, a_vt=A_VT_NMOS):
    """Relative current error of one instance in saturation."""
    threshold = gm_id * a_vt / math.sqrt(width * length)
    return math.sqrt(threshold ** 2 + (SIGMA_L / length) ** 2 + (SIGMA_W / width) ** 2)


def pair_sigma(width, length, gm_id, instances=1):
    """Differential input offset of a pair, instances in parallel a side."""
    return math.sqrt(2 / instances) * current_sigma(width, length, gm_id) / gm_id


def source_sigmas(first_pair_gain, second_pair_gain):
    """Sigma of each model offset, from the devices in the netlists.

    Device sizes, unit counts and gm/ID are the ones given beside each
    device in spice/.
    """
    # Main sinks, 55 units of 4/0.5 at 88 uA a side
    main = 88e-6 * current_sigma(4e-6, 0.5e-6, 7.0) * math.sqrt(55)
    # Loop sinks, 22 units of 4/0.5 at 19 uA, mirrored from 2 diode units,
    # fed by the 40/0.26 PMOS fold at about 38 uA
    unit = 19e-6 * current_sigma(4e-6, 0.5e-6, 12.0)
    loop = math.sqrt(22 * unit ** 2 + (11 * math.sqrt(2) * unit) ** 2
                     + (11 * 38e-6 * current_sigma(40e-6, 0.26e-6, 10.0, A_VT_PMOS)) ** 2)
    sinks = math.sqrt(2) * math.hypot(main, loop)

    first = pair_sigma(90e-6, 0.13e-6, 10.5) * first_pair_gain
    second = pair_sigma(70e-6, 0.13e-6, 10.5) * second_pair_gain
    buffer = pair_sigma(140e-6, 0.13e-6, 7.5)
    sensing = pair_sigma(5e-6, 0.13e-6, 13.0, instances=4)

    # DAC bit k is one instance of 0.3 um x 2^k by 5 um
    dac = [current_sigma(0.3e-6 * 2 ** bit, 5e-6, 15.0) for bit in range(6)]
    return {"ios_sink": sinks, "vos_mid": first, "vos_gain": second, "vos_b": buffer,
            "vos_s": sensing, "dac": dac, "e_dac": DAC_GAIN_SIGMA, "comparator": COMPARATOR_SIGMA}


def draw(sigmas, count, seed):
    """Fixed-seed normal draws of every source, one row a sample."""
    generator = np.random.default_rng(seed)
    samples = []
    for _ in range(count):
        sample = {name: float(generator.normal(0, sigmas[name]))
                  for name in ("ios_sink", "vos_mid", "vos_gain", "vos_b", "vos_s", "e_dac",
                              "comparator")}
        for bit, sigma in enumerate(sigmas["dac"]):
            sample["e%d" % bit] = float(generator.normal(0, sigma))
        samples.append(sample)
    return samples


# ----------------------------------------------------------------------------
# Operating points of every sample at once
# ----------------------------------------------------------------------------
def operating_point(params, samples, codes, work, name):
    """Differential output of each sample at its code, in volts."""
    lines = ["guidewave model offsets: operating point of every sample",
             header_lines(),
             "vterm vterm 0 {vterm}"]
    for index, (sample, code) in enumerate(zip(samples, codes)):
        card = dict(params)
        card.update({key: value for key, value in sample.items() if key != "comparator"})
        card["code"] = code
        card["bypass"] = 0
        lines.append(".model draw%d guidewave_model" % index)
        lines.extend("+ %s = %.6g" % (key, value) for key, value in sorted(card.items()))
        lines.append("n%d ina%d inb%d outp%d outn%d draw%d" % ((index,) * 6))
        lines.append("rloadp%d outp%d vterm %g" % (index, index, LOAD_RESISTANCE))
        lines.append("rloadn%d outn%d vterm %g" % (index, index, LOAD_RESISTANCE))
    lines += [".control", "op"]
    for index in range(len(samples)):
        lines.append("let d%d = v(outp%d) - v(outn%d)" % (index, index, index))
        lines.append('echo "d%d = $&d%d"' % (index, index))
    lines += [".endc", ".end", ""]
    log = run_ngspice((name, "\n".join(lines)), work)
    values = read_values(log, ["d%d" % index for index in range(len(samples))])
    return [values["d%d" % index] for index in range(len(samples))]


def search(params, samples, work):
    """The sequencer's search: code 32 first, then each bit from 5 to 0 is
    set and kept when the comparator sees OUTP above OUTN."""
    codes = [0] * len(samples)
    before = None
    for bit in range(5, -1, -1):
        trial = [code | (1 << bit) for code in codes]
        outputs = operating_point(params, samples, trial, work, "offsets_bit%d.sp" % bit)
        if before is None:
            before = outputs
        for index, (output, sample) in enumerate(zip(outputs, samples)):
            if output + sample["comparator"] > 0:
                codes[index] = trial[index]
    after = operating_point(params, samples, codes, work, "offsets_final.sp")
    return before, after, codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=20261)
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR", "build/model/offsets"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        params, _, extras = fit(work)
        sigmas = source_sigmas(extras["first_pair_gain"], params["a_2"])
        samples = draw(sigmas, args.samples, args.seed)
        before, after, codes = search(params, samples, work)
    except (SimulationError, MeasureError) as error:
        print("model offsets: %s" % error, file=sys.stderr)
        return 1

    with open(work / "offset_draws.csv", "w") as table:
        table.write("draw,before_mv,after_mv,code\n")
        for index, (first, last, code) in enumerate(zip(before, after, codes), start=1):
            table.write("%d,%.4f,%.4f,%d\n" % (index, first * 1e3, last * 1e3, code))

    for name in ("ios_sink", "vos_mid", "vos_gain", "vos_b", "vos_s", "comparator"):
        unit = 1e6 if name == "ios_sink" else 1e3
        print("sigma_%s = %.4g" % (name, sigmas[name] * unit))
    print("sigma_dac_common_pct = %.3f" % (100 * sigmas["e_dac"]))
    for bit, sigma in enumerate(sigmas["dac"]):
        print("sigma_dac_bit%d_pct = %.3f" % (bit, 100 * sigma))
    before_mv, after_mv = 1e3 * np.array(before), 1e3 * np.array(after)
    print("samples = %d" % len(samples))
    print("before_rms_mv = %.3f" % np.sqrt(np.mean(before_mv ** 2)))
    print("before_max_mv = %.3f" % np.max(np.abs(before_mv)))
    print("after_rms_mv = %.3f" % np.sqrt(np.mean(after_mv ** 2)))
    print("after_max_mv = %.3f" % np.max(np.abs(after_mv)))
    print("after_over_10mv = %d" % int(np.sum(np.abs(after_mv) > 10)))
    print("codes_at_rail = %d" % sum(1 for code in codes if code in (0, 63)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# offsets.py    Mismatch draws of the model, before and after trim
# ============================================================================
"""Fits the model at signoff's corner, takes each offset source's sigma from
the kit's mismatch statistics and the blocks' operating point, draws every
sample with a fixed seed, and runs the sequencer's search on each through
the model. Writes offset_draws.csv in $SIGNOFF_DIR and prints the spread
before and after trim."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.fit import SimulationError, core_deck, fit, header_lines, read_values, run_ngspice
from measure import MeasureError

BITS = 6
RESET_CODE = 32
TOP_CODE = 2 ** BITS - 1
LOAD_RESISTANCE = 51.57            # each output's termination and bond, ohm
CURRENT_PARTS = ("main_sinks", "loop_mirror", "fold", "return", "common_gate")
SOURCES = ("ios_sink", "vos_mid", "vos_gain", "vos_b", "vos_s", "e_dac", "comparator")

# Comparator threshold at the macro's output common mode, mean and sigma in
# mV, from signoff sim tools/model_runs.toml comparator_offset --corner
# CORNER --samples 16 (schematic comparator, each corner's cmdrop from the
# wake bench, runs/model_comparator.txt)
COMPARATOR_MV = {
    # corner      mean    sigma
    "tt":        (-0.43,  1.39),
    "ss_cold":   (-0.43,  1.42),
    "ss_hot":    (-0.41,  1.37),
    "ff_cold":   (-0.40,  1.37),
}


# ----------------------------------------------------------------------------
# Kit statistics
# ----------------------------------------------------------------------------
MOS_TERMS = ("delvto", "factuo", "dw", "dl")


def mos_statistics(path):
    """The kit's per-instance MOS mismatch terms of sg13_lv_nmos and
    sg13_lv_pmos: {kind: {delvto, factuo, dw, dl}}, as its library sets them
    (delvto in V um, factuo in um, dw and dl in m)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError("kit mismatch library: %s" % error)
    found = {}
    for kind in ("nmos", "pmos"):
        found[kind] = {}
        for term in MOS_TERMS:
            match = re.search(r"^\s*\.param\s+sg13g2_lv_%s_%s_mm\s*=\s*(\S+)" % (kind, term),
                              text, re.M | re.I)
            if not match:
                raise MeasureError("%s has no sg13g2_lv_%s_%s_mm" % (path, kind, term))
            try:
                value = float(match.group(1))
            except ValueError:
                raise MeasureError("sg13g2_lv_%s_%s_mm is not a number: %s"
                                   % (kind, term, match.group(1)))
            if not value > 0:
                raise MeasureError("sg13g2_lv_%s_%s_mm is not positive" % (kind, term))
            found[kind][term] = value
    return found


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"


def mos_steps(statistics, kind, width, length):
    """One sigma of each term for an instance of total width and length in m,
    as the kit draws it: area terms over sqrt(W L), the others absolute."""
    terms = statistics[kind]
    root_area = math.sqrt(width * length * 1e12)
    return {"delvto": terms["delvto"] / root_area, "factuo": terms["factuo"] / root_area,
            "w": terms["dw"], "l": terms["dl"]}


# ----------------------------------------------------------------------------
# Device copies at the blocks' operating point
# ----------------------------------------------------------------------------
# Each matched device is copied into a deck of its own with every terminal
# held at the level that the fit's block simulation found. Each mismatch
# term of the kit is then applied at its one-sigma size with alter, so the
# current change (or, for a pair device fed at its own current, the gate
# voltage change) is simulated at the corner rather than taken from gm/ID.
# Nets: node names of the fit's deck, or "0" and "vdd".
DEVICES = [
    # name          kind    width     length   fingers  drain         gate          source        bulk
    ("sink",        "nmos", 4e-6,     0.5e-6,  1,  "ina",        "vbn",        "0",          "0"),
    ("loop_sink",   "nmos", 4e-6,     0.5e-6,  2,  "ina",        "xloop.mira", "0",          "0"),
    ("loop_diode",  "nmos", 4e-6,     0.5e-6,  2,  "xloop.mira", "xloop.mira", "0",          "0"),
    ("fold_diode",  "pmos", 40e-6,    0.26e-6, 4,  "dioa",       "dioa",       "vdd",        "vdd"),
    ("fold_mirror", "pmos", 40e-6,    0.26e-6, 4,  "xloop.mira", "dioa",       "vdd",        "vdd"),
    ("return",      "pmos", 80e-6,    0.26e-6, 16, "dioa",       "xloop.rep",  "vdd",        "vdd"),
    ("sensing",     "nmos", 5e-6,     0.13e-6, 1,  "dioa",       "gatep",      "xloop.tail", "0"),
    ("trim",        "pmos", 12.5e-6,  0.13e-6, 2,  "sena",       "0",          "outp",       "vdd"),
] + [("dac%d" % bit, "nmos", 0.3e-6 * 2 ** bit, 5e-6, 2 ** bit, "xdac.u%d" % bit, "vbn", "0", "0")
     for bit in range(BITS)]

# Pair devices fed at their side's current, which each takes from its load
# (a copy of the rppd from VDD to the drain) or, for the buffer, from the
# fit's idle current
PAIRS = [
    # name      width    length   fingers  drain     gate      load (width, length)
    ("pair1",   90e-6,   0.13e-6, 18, "midn",   "cga",    (6e-6, 3.15e-6)),
    ("pair2",   70e-6,   0.13e-6, 14, "gain_n", "midp",   (6e-6, 2.52e-6)),
    ("buffer",  140e-6,  0.13e-6, 28, "outn",   "gain_p", None),
    ("cg",      550e-6,  0.13e-6, 110, "cga",   "vcg",    (10e-6, 2.57e-6)),
]

# The common-gate device's gate-voltage error moves INA, and the sinks'
# output conductance turns that into current; their drains are stepped by
# this much to read it
DRAIN_STEP = 1e-3

# Loads whose spread moves a stage's output: rppd from VDD to the net
LOADS = [
    # name          width    length    net
    ("input_load",  10e-6,   2.57e-6,  "cga"),
    ("load1",       6e-6,    3.15e-6,  "midn"),
    ("load2",       6e-6,    2.52e-6,  "gain_n"),
]
RESISTOR_TERMS = ("rsh", "w", "l")


def node_level(nodes, net):
    if net == "0":
        return 0.0
    key = "node_" + net.replace(".", "_")
    if key not in nodes:
        raise MeasureError("no operating level for net %s" % net)
    return nodes[key]


def junctions(width, fingers):
    """Drain and source areas and perimeters for a copy, 0.34 um strips."""
    area = width * 0.34e-6 / fingers * max(1, (fingers + 1) // 2)
    perimeter = 2 * (width / fingers + 0.34e-6) * max(1, (fingers + 1) // 2)
    return "ad=%g as=%g pd=%g ps=%g" % (area, area, perimeter, perimeter)


def copies_deck(nodes, idle, statistics):
    """The copies deck and, for each copy, its alter lines by term."""
    lines = ["guidewave model offsets: device copies at the operating point", header_lines()]
    alters = {}
    for name, kind, width, length, fingers, drain, gate, source, bulk in DEVICES:
        for terminal, net in (("d", drain), ("g", gate), ("s", source), ("b", bulk)):
            lines.append("v%s_%s %s_%s 0 %.6f" % (terminal, name, terminal, name,
                                                  node_level(nodes, net)))
        lines.append("x_%s d_%s g_%s s_%s b_%s sg13_lv_%s w=%g l=%g ng=%d %s"
                     % (name, name, name, name, name, kind, width, length, fingers,
                        junctions(width, fingers)))
        alters[name] = mos_alters(name, kind, width, length, statistics)
        if drain == "ina":
            level = node_level(nodes, drain)
            alters[name]["vds"] = (["alter vd_%s = %.6f" % (name, level + DRAIN_STEP)],
                                   ["alter vd_%s = %.6f" % (name, level)])

    for name, width, length, fingers, drain, gate, load in PAIRS:
        lines.append("vd_%s d_%s 0 %.6f" % (name, name, node_level(nodes, drain)))
        lines.append("vg_%s g_%s 0 %.6f" % (name, name, node_level(nodes, gate)))
        if load is None:
            lines.append("is_%s s_%s 0 dc %.6g" % (name, name, abs(idle)))
        else:
            lines.append("vl_%s vl_%s 0 %.6f" % (name, name, node_level(nodes, "vdd")))
            lines.append("vm_%s l_%s 0 %.6f" % (name, name, node_level(nodes, drain)))
            lines.append("x_%s_load vl_%s l_%s 0 rppd w=%g l=%g b=0"
                         % (name, name, name, load[0], load[1]))
            lines.append("f_%s s_%s 0 vm_%s 1" % (name, name, name))
        lines.append("x_%s d_%s g_%s s_%s 0 sg13_lv_nmos w=%g l=%g ng=%d %s"
                     % (name, name, name, name, width, length, fingers,
                        junctions(width, fingers)))
        alters[name] = mos_alters(name, "nmos", width, length, statistics)

    for name, width, length, net in LOADS:
        lines.append("va_%s a_%s 0 %.6f" % (name, name, node_level(nodes, "vdd")))
        lines.append("vb_%s b_%s 0 %.6f" % (name, name, node_level(nodes, net)))
        lines.append("x_%s a_%s b_%s 0 rppd w=%g l=%g b=0" % (name, name, name, width, length))
        alters[name] = resistor_alters(name)
    return lines, alters


def mos_alters(name, kind, width, length, statistics):
    """Alter lines that apply, then undo, one sigma of each kit term."""
    device = "@n.x_%s.nsg13_lv_%s" % (name, kind)
    steps = mos_steps(statistics, kind, width, length)
    nominal = {"delvto": 0.0, "factuo": 1.0, "w": width, "l": length}
    return {term: (["alter %s[%s] = %.9g" % (device, term, nominal[term] + steps[term])],
                   ["alter %s[%s] = %.9g" % (device, term, nominal[term])])
            for term in ("delvto", "factuo", "w", "l")}


def resistor_alters(name):
    """The kit's resistor model applies its own one-sigma terms once its
    mismatch switch is on, one term at a time."""
    device = "@n.x_%s.nr1" % name
    found = {}
    for term in RESISTOR_TERMS:
        apply = ["alter %s[sw_mman] = 1" % device]
        apply += ["alter %s[nsmm_%s] = %d" % (device, other, other == term)
                  for other in RESISTOR_TERMS]
        found[term] = (apply, ["alter %s[sw_mman] = 0" % device])
    return found


def probes():
    """(copy, vector) whose change each term is read from."""
    found = [(device[0], "i(vd_%s)" % device[0]) for device in DEVICES]
    found += [(pair[0], "v(s_%s)" % pair[0]) for pair in PAIRS]
    found += [(load[0], "i(va_%s)" % load[0]) for load in LOADS]
    return found


def run_copies(nodes, idle, statistics, work):
    """{copy: {"base": value, term: change}} for every copy and term."""
    lines, alters = copies_deck(nodes, idle, statistics)
    watched = probes()
    lines += [".control", "op"]
    lines += ['echo "base_%s = $&%s"' % (name, vector) for name, vector in watched]
    terms = sorted({term for table in alters.values() for term in table})
    for term in terms:
        for table in alters.values():
            if term in table:
                lines += table[term][0]
        lines.append("op")
        lines += ['echo "%s_%s = $&%s"' % (term, name, vector) for name, vector in watched]
        for table in alters.values():
            if term in table:
                lines += table[term][1]
    lines += [".endc", ".end", ""]
    log = run_ngspice(("offsets_copies.sp", "\n".join(lines)), work)
    names = ["base_%s" % name for name, _ in watched]
    names += ["%s_%s" % (term, name) for term in terms for name, _ in watched
              if term in alters[name]]
    values = read_values(log, names)
    results = {}
    for name, _ in watched:
        base = values["base_%s" % name]
        results[name] = {"base": base}
        for term in alters[name]:
            results[name][term] = values["%s_%s" % (term, name)] - base
    return results


# ----------------------------------------------------------------------------
# Bias cells
# ----------------------------------------------------------------------------
# Devices of the bias block that set vbn: the constant-gm core, its
# mirrors, the vbn diode and the rppd that sets the gm
BIAS_MOS = ([("xmn1" + unit, "nmos", 40e-6, 0.26e-6) for unit in "ab"]
            + [("xmn2" + unit, "nmos", 40e-6, 0.26e-6) for unit in "abcdefgh"]
            + [("xmp%d%s" % (device, unit), "pmos", 32e-6, 1e-6)
               for device in (1, 2, 3) for unit in "ab"]
            + [("xmn3", "nmos", 4e-6, 0.5e-6)])
BIAS_RESISTORS = ["xrsrca", "xrsrcb"]


def bias_deck(nodes):
    """The bias and trim DAC blocks at code 32, every other port held at the
    fit's level, so that the DAC's total current shows the bias cells'
    mismatch."""
    held = {"cgp": "cga", "cgn": "cga", "midp": "midp", "midn": "midn",
            "gainp": "gain_p", "gainn": "gain_n", "vt1": "vt1", "vt2": "vt2",
            "vtb": "vtb"}
    lines = ["guidewave model offsets: bias cells into the trim DAC", header_lines(),
             ".include %s/benches/fixture.spice" % Path(__file__).resolve().parent.parent,
             "vdd vdd 0 %.6f" % node_level(nodes, "vdd"),
             "vpd pd 0 0", "vpdb pdb 0 %.6f" % node_level(nodes, "vdd"),
             "xibias ibias 0 ibias_source"]
    for port, net in held.items():
        lines.append("vh_%s h_%s 0 %.6f" % (port, port, node_level(nodes, net)))
    lines.append("xbias ibias pd pdb h_vcg vbn h_vt1 h_vt2 h_vtb h_vt1 h_vt2 h_vtb h_cgp h_cgn "
                 "h_midp h_midn h_gainp h_gainn vdd 0 bias")
    lines.append("vh_vcg h_vcg 0 %.6f" % node_level(nodes, "vcg"))
    lines.append("vsa sa 0 %.6f" % node_level(nodes, "sena"))
    lines.append("vsb sb 0 %.6f" % node_level(nodes, "senb"))
    for bit in range(BITS):
        high = (RESET_CODE >> bit) & 1
        lines.append("vd%d d%d 0 %.6f" % (bit, bit, node_level(nodes, "vdd") * high))
        lines.append("vdb%d d%db 0 %.6f" % (bit, bit, node_level(nodes, "vdd") * (1 - high)))
    lines.append("xdac sa sb d0 d1 d2 d3 d4 d5 d0b d1b d2b d3b d4b d5b vbn 0 trim_dac")
    return lines


def bias_alters(statistics):
    """(name, apply, undo) of each term of each bias device, in the block."""
    tables = [(device, mos_alters(device, kind, width, length, statistics))
              for device, kind, width, length in BIAS_MOS]
    tables += [(device, resistor_alters(device)) for device in BIAS_RESISTORS]
    for device, table in tables:
        copy, block = "@n.x_%s." % device, "@n.xbias.%s." % device
        for term, (apply, undo) in table.items():
            yield ("%s_%s" % (device, term), [line.replace(copy, block) for line in apply],
                   [line.replace(copy, block) for line in undo])


def run_bias(nodes, statistics, work):
    """Relative sigma of the DAC's total current from the bias cells."""
    lines = bias_deck(nodes)
    lines += [".control", "op", 'echo "base = $&i(vsa)"', 'echo "base_b = $&i(vsb)"']
    names = []
    for name, apply, undo in bias_alters(statistics):
        names.append(name)
        lines += apply + ["op", 'echo "%s_a = $&i(vsa)"' % name,
                          'echo "%s_b = $&i(vsb)"' % name] + undo
    lines += [".endc", ".end", ""]
    log = run_ngspice(("offsets_bias.sp", "\n".join(lines)), work)
    values = read_values(log, ["base", "base_b"] + ["%s_%s" % (name, side) for name in names
                                                    for side in "ab"])
    base = values["base"] + values["base_b"]
    if base == 0:
        raise MeasureError("the trim DAC carries no current in the bias deck")
    changes = [(values["%s_a" % name] + values["%s_b" % name] - base) / base for name in names]
    return math.sqrt(sum(change ** 2 for change in changes)), dict(zip(names, changes))


# ----------------------------------------------------------------------------
# Sources of the model
# ----------------------------------------------------------------------------
def spread(result, terms):
    """One sigma of a copy's reading, from its one-sigma changes."""
    return math.sqrt(sum(result[term] ** 2 for term in terms))


def source_sigmas(copies, nodes, extras, params, statistics, dac_sigma, comparator_sigma):
    """Sigma of each model offset, with the parts that make it up.

    Device counts are the netlists': 55 main sinks a side, 22 loop sinks on
    2 diode units, the 1:1 PMOS fold, the replica return, four sensing units
    a side, one instance for each pair device and DAC bit.
    """
    mos = ("delvto", "factuo", "w", "l")
    parts = {}

    # Currents at INA less INB, A
    sink = spread(copies["sink"], mos)
    loop_sink = spread(copies["loop_sink"], mos)
    loop_diode = spread(copies["loop_diode"], mos)
    gain = 22 * abs(copies["loop_sink"]["base"]) / (2 * abs(copies["loop_diode"]["base"]))
    fold = math.hypot(spread(copies["fold_mirror"], mos), spread(copies["fold_diode"], mos))
    parts["main_sinks"] = math.sqrt(2 * 55) * sink
    parts["loop_mirror"] = math.sqrt(2) * math.hypot(math.sqrt(22) * loop_sink,
                                                     math.sqrt(2) * gain * loop_diode)
    parts["fold"] = math.sqrt(2) * gain * fold
    parts["return"] = math.sqrt(2) * gain * spread(copies["return"], mos)
    conductance = (55 * abs(copies["sink"]["vds"]) + 22 * abs(copies["loop_sink"]["vds"])) \
        / DRAIN_STEP
    parts["common_gate"] = math.sqrt(2) * spread(copies["cg"], mos) * conductance
    ios = math.sqrt(sum(parts[name] ** 2 for name in CURRENT_PARTS))

    # Pairs as gate voltages, loads as drain voltages
    def pair(name):
        return math.sqrt(2) * spread(copies[name], mos)

    def load(name, net):
        relative = spread(copies[name], RESISTOR_TERMS) / abs(copies[name]["base"])
        return math.sqrt(2) * relative * (node_level(nodes, "vdd") - node_level(nodes, net))

    first = extras["first_pair_gain"]
    parts["pair1"] = pair("pair1") * first
    parts["input_loads"] = load("input_load", "cga") * first
    parts["loads1"] = load("load1", "midn")
    vos_mid = math.sqrt(parts["pair1"] ** 2 + parts["input_loads"] ** 2 + parts["loads1"] ** 2)
    parts["pair2"] = pair("pair2") * params["a_2"]
    parts["loads2"] = load("load2", "gain_n")
    vos_gain = math.hypot(parts["pair2"], parts["loads2"])
    parts["buffer"] = pair("buffer")
    vos_b = parts["buffer"]

    # Sensing pair, and the trim resistors carrying the DAC's current
    unit = copies["sensing"]
    gm = abs(unit["delvto"]) / mos_steps(statistics, "nmos", 5e-6, 0.13e-6)["delvto"]
    parts["sensing"] = spread(unit, mos) / (math.sqrt(2) * gm)
    trim = spread(copies["trim"], mos) / abs(copies["trim"]["base"])
    parts["trim_resistors"] = math.sqrt(2) * trim * params["r_t"] * 0.5 * (extras["dac_a"]
                                                                            + extras["dac_b"])
    vos_s = math.hypot(parts["sensing"], parts["trim_resistors"])

    dac = [spread(copies["dac%d" % bit], mos) / abs(copies["dac%d" % bit]["base"])
           for bit in range(BITS)]
    return ({"ios_sink": ios, "vos_mid": vos_mid, "vos_gain": vos_gain, "vos_b": vos_b,
             "vos_s": vos_s, "dac": dac, "e_dac": dac_sigma, "comparator": comparator_sigma},
            parts)


def draw(sigmas, count, seed, comparator_mean=0.0):
    """Fixed-seed normal draws of every source, one row a sample. The
    comparator's threshold keeps its mean."""
    generator = np.random.default_rng(seed)
    samples = []
    for _ in range(count):
        sample = {name: float(generator.normal(0, sigmas[name])) for name in SOURCES}
        sample["comparator"] += comparator_mean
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


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
def search(evaluate, comparator, centre):
    """The sequencer's search on every sample at once.

    evaluate(codes) gives each sample's output at its code. Bits 5 to 0 are
    set in turn and kept when the comparator sees OUTP above OUTN; code 32
    is the first trial. centre is the half-size unit of the centred search,
    in LSB: it is steered to side A while the filter is bypassed and to
    side B after, so the output during the search sits centre/2 LSB above
    the code's own and ends centre/2 LSB below it. With centre = 0.5 the
    residual spans -1/2 to +1/2 LSB, with 0 it spans 0 to +1 LSB.

    Returns (output at the first strobe, output after trim, code, lsb).
    """
    count = len(comparator)
    bottom, top = evaluate([0] * count), evaluate([TOP_CODE] * count)
    lsb = [(low - high) / TOP_CODE for low, high in zip(bottom, top)]
    if any(step <= 0 for step in lsb):
        raise MeasureError("a higher code does not lower the output on every sample")
    lift = [centre / 2 * step for step in lsb]

    codes = [0] * count
    before = None
    for bit in range(BITS - 1, -1, -1):
        trial = [code | (1 << bit) for code in codes]
        outputs = [output + shift for output, shift in zip(evaluate(trial), lift)]
        if before is None:
            before = outputs
        for index, output in enumerate(outputs):
            if output + comparator[index] > 0:
                codes[index] = trial[index]
    after = [output - shift for output, shift in zip(evaluate(codes), lift)]
    return before, after, codes, lsb


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def blocks_only():
    """The fit's block deck at its operating point, with whatever mismatch
    signoff's header draws."""
    work = Path(os.environ.get("SIGNOFF_DIR", "build/model/offsets"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        log = run_ngspice(core_deck(False), work)
        values = read_values(log, ["out_p", "out_n"])
        vterm = float(os.environ["SIGNOFF_VTERM"])
    except (SimulationError, KeyError, ValueError) as error:
        print("model offsets: %s" % error, file=sys.stderr)
        return 1
    print("block_offset_mv = %.4f" % ((values["out_p"] - values["out_n"]) * 1e3))
    print("out_cm_drop_v = %.4f" % (vterm - (values["out_p"] + values["out_n"]) / 2))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=20261)
    parser.add_argument("--centre", type=float, required=True,
                        help="half-size trim unit of the centred search, in LSB (0 when the "
                             "circuit has none)")
    parser.add_argument("--blocks-only", action="store_true",
                        help="print the blocks' own offset at code 32 and their output common "
                             "mode, and stop (with signoff's mismatch samples, the transistors' "
                             "DC offset)")
    args = parser.parse_args(argv)
    if not 0 <= args.centre < 1:
        parser.error("--centre must lie in [0, 1)")
    if args.blocks_only:
        return blocks_only()

    corner = os.environ.get("SIGNOFF_CORNER", "")
    work = Path(os.environ.get("SIGNOFF_DIR", "build/model/offsets"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        if corner not in COMPARATOR_MV:
            raise MeasureError("no comparator sigma for corner '%s'" % corner)
        statistics = mos_statistics(kit_library())
        params, _, extras = fit(work)
        nodes = extras["nodes"]
        copies = run_copies(nodes, extras["idle"], statistics, work)
        dac_sigma, _ = run_bias(nodes, statistics, work)
        comparator_mean, comparator_sigma = COMPARATOR_MV[corner]
        sigmas, parts = source_sigmas(copies, nodes, extras, params, statistics, dac_sigma,
                                      comparator_sigma * 1e-3)
        samples = draw(sigmas, args.samples, args.seed, comparator_mean * 1e-3)
        counter = iter(range(10 ** 6))
        before, after, codes, lsb = search(
            lambda codes: operating_point(params, samples, codes, work,
                                          "offsets_op%d.sp" % next(counter)),
            [sample["comparator"] for sample in samples], args.centre)
    except (SimulationError, MeasureError) as error:
        print("model offsets: %s" % error, file=sys.stderr)
        return 1

    with open(work / "offset_draws.csv", "w") as table:
        table.write("draw,before_mv,after_mv,code\n")
        for index, row in enumerate(zip(before, after, codes), start=1):
            table.write("%d,%.4f,%.4f,%d\n" % (index, row[0] * 1e3, row[1] * 1e3, row[2]))

    # Results first, because signoff's summary line leaves out the last
    # figures of a long list
    before_mv, after_mv = 1e3 * np.array(before), 1e3 * np.array(after)
    print("lsb_min_mv = %.3f" % (1e3 * min(lsb)))
    print("lsb_max_mv = %.3f" % (1e3 * max(lsb)))
    print("samples = %d" % len(samples))
    print("before_rms_mv = %.3f" % np.sqrt(np.mean(before_mv ** 2)))
    print("before_max_mv = %.3f" % np.max(np.abs(before_mv)))
    print("after_rms_mv = %.3f" % np.sqrt(np.mean(after_mv ** 2)))
    print("after_max_mv = %.3f" % np.max(np.abs(after_mv)))
    print("after_over_10mv = %d" % int(np.sum(np.abs(after_mv) > 10)))
    print("codes_at_rail = %d" % sum(1 for code in codes if code in (0, TOP_CODE)))
    print("comparator_mean_mv = %.3f" % comparator_mean)
    for name in ("ios_sink", "vos_mid", "vos_gain", "vos_b", "vos_s", "comparator"):
        unit = 1e6 if name == "ios_sink" else 1e3
        print("sigma_%s = %.4g" % (name, sigmas[name] * unit))
    for name in sorted(parts):
        unit = 1e6 if name in CURRENT_PARTS else 1e3
        print("part_%s = %.4g" % (name, parts[name] * unit))
    print("sigma_dac_common_pct = %.3f" % (100 * sigmas["e_dac"]))
    for bit, sigma in enumerate(sigmas["dac"]):
        print("sigma_dac_bit%d_pct = %.3f" % (bit, 100 * sigma))
    print("out_cm_v = %.4f" % params["out_q"])
    print("centre_lsb = %.2f" % args.centre)
    return 0


if __name__ == "__main__":
    sys.exit(main())

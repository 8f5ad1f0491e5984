#!/usr/bin/env python3
# ============================================================================
# fit.py    Model parameters from block simulations
# ============================================================================
"""Simulates the blocks at one corner and fits the model's parameters.

The blocks are wired here as the architecture connects them, not through
spice/afe.spice, so a slip in the analog top shows as a disagreement between
the model and the transistors. Every deck includes $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, so the core is its extraction where signoff supplies it.
"""
import itertools
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(Exception):
    """An ngspice run that failed or wrote nothing."""


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
def run_ngspice(deck, work):
    """Runs one deck in batch mode in work/ and returns its log text."""
    deck_path = Path(work) / deck[0]
    deck_path.write_text(deck[1])
    log_path = deck_path.with_suffix(".log")
    # stderr is kept apart, because ngspice's convergence notes there can
    # land in the middle of an echoed value
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=work,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    text = result.stdout + "\n" + result.stderr
    log_path.write_text(text)
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line
              or "no such vector" in line or "doAnalyses" in line]
    if result.returncode != 0 or failed:
        raise SimulationError("%s failed (exit %d): %s" % (deck_path.name, result.returncode,
                                                            "; ".join(failed[:3])))
    return text


def read_complex(path, names):
    """Complex vectors written as wrdata pairs of real and imaginary parts."""
    frequency, columns = read_wrdata(path, 2 * len(names))
    frequency = np.array(frequency)
    values = {}
    for index, name in enumerate(names):
        values[name] = np.array(columns[2 * index]) + 1j * np.array(columns[2 * index + 1])
    return frequency, values


def read_values(log, names):
    """Scalars that a deck echoed as 'name = number'."""
    found = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                found[parts[0].strip()] = float(parts[1])
            except ValueError:
                pass
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("no value for %s" % ", ".join(missing))
    return found


def header_lines():
    """The corner's models and the listed cells, as signoff supplies them."""
    try:
        return ".include %s\n.include %s\n" % (os.environ["SIGNOFF_HEADER"],
                                               os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimulationError("%s is not set; run through signoff" % missing)


def wrdata_complex(name, vectors):
    """A wrdata line of the real and imaginary parts of each vector."""
    parts = []
    for vector in vectors:
        parts.append("real(%s) imag(%s)" % (vector, vector))
    return "wrdata %s %s" % (name, " ".join(parts))


# ----------------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------------
# Code 32 on the DAC gates, as the ac bench holds it
def dac_sources(code):
    lines = []
    for bit in range(6):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        other = "0" if (code >> bit) & 1 else "{vdd}"
        lines.append("vd%d  d%d  0 %s" % (bit, bit, level))
        lines.append("vdb%d d%db 0 %s" % (bit, bit, other))
    return "\n".join(lines)


CORE_TOP = """\
* Blocks as the architecture wires them
vdd       vdd    0  {{vdd}}
vterm     vterm  0  {{vterm}}
vpd       pd     0  0
vpdb      pdb    0  {{vdd}}
vbyp      byp    0  {bypass}
vbypb     bypb   0  {bypass_bar}
{dac}

xibias    ibias  0  ibias_source
xbias     ibias pd pdb vcg vbn vt1 vt2 vtb vt1 vt2 vtb cga cgb midp midn gain_p gain_n
+         vdd 0 bias
xcore     ina inb cga cgb gain_p gain_n midp midn vcg vbn vt1 vt2 pd vdd 0 core
xbuffer   gain_p gain_n bufp bufn vtb 0 out_buffer
vbufp     bufp   outp   dc 0 ac {{back/2}}
vbufn     bufn   outn   dc 0 ac {{-back/2}}
xloadp    outp   vterm  0  output_load
xloadn    outn   vterm  0  output_load
xcomp     cmpp   cmpn   0  compq compqb vdd 0 comparator

* Loop closed at DC only. Each gate is driven through a large capacitor,
* so the loop is open at every frequency of the fit.
vsenp     outp   senp   0
vsenn     outn   senn   0
vcmpp     outp   cmpp   0
vcmpn     outn   cmpn   0
vsinka    ina    sinka  0
vsinkb    inb    sinkb  0
xloop     senp senn fltp fltn gatep gaten sinka sinkb dioa diob sena senb byp bypb vbn
+         vdd 0 offset_loop
lbreakp   fltp   gatep  1e6
lbreakn   fltn   gaten  1e6
cbreakp   gatep  injp   1
cbreakn   gaten  injn   1
vinjp     injp   0      dc 0 ac {{inject/2}}
vinjn     injn   0      dc 0 ac {{-inject/2}}
vdaca     sena   daca   0
vdacb     senb   dacb   0
xdac      daca dacb d0 d1 d2 d3 d4 d5 d0b d1b d2b d3b d4b d5b vbn 0 trim_dac

iin       0      ina    dc 0 ac {{drive}}

* Wire estimates of the analog top outside the core
cw_gp     gain_p 0  10f
cw_gn     gain_n 0  10f
cw_outp   outp   0  30f
cw_outn   outn   0  30f
cw_vtb    vtb    0  30f
cw_vcg    vcg    0  50f
cw_vbn    vbn    0  100f
cw_vt1    vt1    0  30f
cw_vt2    vt2    0  30f
cw_dioa   dioa   0  10f
cw_diob   diob   0  10f
cw_sena   sena   0  10f
cw_senb   senb   0  10f
"""


# Nets whose DC level the offset draws' device copies take
OPERATING_NODES = ["vdd", "ina", "cga", "midp", "midn", "gain_p", "gain_n", "vbn", "outp", "outn",
                   "sena", "senb", "gatep", "dioa", "xloop.mira", "xloop.rep", "xloop.tail",
                   "xdac.u0", "xdac.u1", "xdac.u2", "xdac.u3", "xdac.u4", "xdac.u5",
                   "vt1", "vt2", "vtb", "vcg"]


def core_deck(bypass):
    """The core with its bias, loop, DAC and buffer, driven into INA.

    Run 1 drives a current into INA with the loop open at AC. Run 2 drives
    the sensing gates differentially for the sinks' transconductance. Run 3
    drives the buffer's drains through their loads, which with run 1 parts
    its transconductance from its output admittance. With the filter
    bypassed only run 1 is needed, for the bypass's resistance.
    """
    suffix = "_bypass" if bypass else ""
    top = CORE_TOP.format(bypass="{vdd}" if bypass else "0",
                          bypass_bar="0" if bypass else "{vdd}",
                          dac=dac_sources(32))
    signal = ["v(ina)", "v(inb)", "v(cga)", "v(cgb)", "v(midp)", "v(midn)",
              "v(gain_p)", "v(gain_n)", "v(outp)", "v(outn)", "i(vsenp)", "i(vsenn)",
              "v(fltp)", "v(fltn)", "i(vbufp)", "i(vbufn)",
              "v(bufp)", "v(bufn)", "i(vcmpp)", "i(vcmpn)"]
    sink = ["i(vsinka)", "i(vsinkb)"]
    back = ["v(gain_p)", "v(gain_n)", "v(bufp)", "v(bufn)", "i(vbufp)", "i(vbufn)"]
    runs = [wrdata_complex("fit_signal%s.txt" % suffix, signal)]
    if not bypass:
        runs += ["alterparam drive = 0", "alterparam inject = 1", "reset", "ac dec 20 1e3 40e9",
                 wrdata_complex("fit_sink.txt", sink),
                 "alterparam inject = 0", "alterparam back = 1", "reset", "ac dec 20 1e3 40e9",
                 wrdata_complex("fit_back.txt", back)]
    text = """guidewave model fit: core, loop and buffer
{header}.include {root}/benches/fixture.spice
.param drive = 1
.param inject = 0
.param back = 0
{top}
.control
set wr_singlescale = false
op
let trim_a = v(outp) - v(sena)
let trim_b = v(outn) - v(senb)
echo "dac_a = $&i(vdaca)"
echo "dac_b = $&i(vdacb)"
echo "trim_a = $&trim_a"
echo "trim_b = $&trim_b"
echo "out_p = $&v(outp)"
echo "out_n = $&v(outn)"
echo "idle_p = $&i(vbufp)"
echo "idle_n = $&i(vbufn)"
{nodes}
ac dec 20 1e3 40e9
{runs}
.endc
.end
""".format(header=header_lines(), root=ROOT, top=top, runs="\n".join(runs),
           nodes="\n".join('echo "node_%s = $&v(%s)"' % (name.replace(".", "_"), name)
                           for name in OPERATING_NODES))
    return "fit_core%s.sp" % suffix, text


# ----------------------------------------------------------------------------
# Fitting
# ----------------------------------------------------------------------------
FIT_BAND = (50e6, 10e9)
EDGE = (0.5e9, 8e9)


def emphasis(frequency):
    """Three times the weight where the -3 dB edge can lie."""
    return 1 + 2 * ((frequency >= EDGE[0]) & (frequency <= EDGE[1]))


def band(frequency, low=FIT_BAND[0], high=FIT_BAND[1]):
    return (frequency >= low) & (frequency <= high)


def poles_response(s, taus_pole, taus_zero):
    """Product of (1 + s tau_z) over product of (1 + s tau_p)."""
    response = np.ones_like(s)
    for tau in taus_zero:
        response = response * (1 + s * tau)
    for tau in taus_pole:
        response = response / (1 + s * tau)
    return response


def solve_gain(shape, target, weights=None):
    """Real gain that best scales shape to target, by relative error."""
    weight = 1 / np.abs(target)
    if weights is not None:
        weight = weight * weights
    a = np.concatenate([(shape * weight).real, (shape * weight).imag])
    b = np.concatenate([(target * weight).real, (target * weight).imag])
    gain = float(a @ b / (a @ a))
    error = np.abs(gain * shape - target) / np.abs(target)
    if weights is not None:
        error = error * weights / np.sqrt(np.mean(weights ** 2))
    return gain, float(np.sqrt(np.mean(error ** 2)))


def simplex(cost, start, steps=400, scale=0.3):
    """Nelder-Mead over log time constants, fixed start and step count."""
    points = [np.array(start, dtype=float)]
    for index in range(len(start)):
        point = np.array(start, dtype=float)
        point[index] += scale
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(steps):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = cost(expanded)
            if expanded_value < value:
                reflected, value = expanded, expanded_value
            points[-1], values[-1] = reflected, value
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                for index in range(1, len(points)):
                    points[index] = points[0] + 0.5 * (points[index] - points[0])
                    values[index] = cost(points[index])
    best = int(np.argmin(values))
    return points[best], values[best]


def fit_stage(frequency, response, poles, zeros=0, within=FIT_BAND):
    """Gain and real time constants of a stage: A prod(1 + s tz) / prod(1 + s tp).

    A grid of time constants over the band picks the start, and a simplex
    refines it, so a fit never depends on a random start.
    """
    mask = band(frequency, *within)
    s = 2j * np.pi * frequency[mask]
    target = response[mask]
    weight = emphasis(frequency[mask])

    def cost(logs):
        taus = np.exp(logs)
        return solve_gain(poles_response(s, taus[:poles], taus[poles:]), target, weight)[1]

    grid = np.log(1 / (2 * np.pi * np.geomspace(within[1] * 4, within[0] * 4, 16)))
    best, best_cost = None, np.inf
    for start in itertools.product(grid, repeat=poles + zeros):
        if any(start[index] > start[index + 1] for index in range(poles - 1)):
            continue
        value = cost(np.array(start))
        if value < best_cost:
            best, best_cost = np.array(start), value
    logs, _ = simplex(cost, best, steps=600, scale=0.2)
    taus = np.exp(logs)
    gain, error = solve_gain(poles_response(s, taus[:poles], taus[poles:]), target, weight)
    return {"gain": gain, "poles": sorted(taus[:poles], reverse=True),
            "zeros": list(taus[poles:]), "error": error}


def biquad_response(s, t0, q, tz):
    """(1 + s tz) / (1 + s t0 / q + (s t0)^2)."""
    return (1 + s * tz) / (1 + s * t0 / q + (s * t0) ** 2)


def fit_biquad(frequency, response, within=FIT_BAND):
    """Gain, natural time constant t0 = 1 / w0, Q and zero time constant of
    A (1 + s tz) / (1 + s t0 / Q + (s t0)^2).

    A linearised rational fit (Sanathanan and Koerner) gives the start, and
    a simplex refines it by relative error with the band edge weighted.
    """
    mask = band(frequency, *within)
    scale = 2 * np.pi * 1e10
    s = 2j * np.pi * frequency[mask]
    target = response[mask]
    weight = emphasis(frequency[mask])

    # Linearised start: H D = N with D = 1 + d1 x + d2 x^2, N = n0 + n1 x
    x = s / scale
    denominator = np.ones_like(x)
    for _ in range(20):
        w = weight / np.abs(denominator * target)
        columns = np.stack([np.ones_like(x), x, -target * x, -target * x ** 2], axis=1) * w[:, None]
        a = np.concatenate([columns.real, columns.imag])
        b = np.concatenate([(target * w).real, (target * w).imag])
        n0, n1, d1, d2 = np.linalg.lstsq(a, b, rcond=None)[0]
        denominator = 1 + d1 * x + d2 * x ** 2
    t0 = np.sqrt(abs(d2)) / scale
    q = t0 * scale * t0 * scale / max(abs(d1) * t0 * scale, 1e-3)
    start = [np.log(t0), np.log(q), n1 / n0 / scale / t0]

    def cost(values):
        shape = biquad_response(s, np.exp(values[0]), np.exp(values[1]), values[2] * np.exp(values[0]))
        return solve_gain(shape, target, weight)[1]

    values, _ = simplex(cost, start, steps=800, scale=0.1)
    t0, q, tz = np.exp(values[0]), np.exp(values[1]), values[2] * np.exp(values[0])
    gain, error = solve_gain(biquad_response(s, t0, q, tz), target, weight)
    return {"gain": gain, "t0": float(t0), "q": float(q), "tz": float(tz), "error": error}


def real_least_squares(columns, target):
    """Real coefficients of complex columns that best give target, by
    relative error, and that error's rms."""
    weight = 1 / np.abs(target)
    basis = np.stack(columns, axis=1) * weight[:, None]
    a = np.concatenate([basis.real, basis.imag])
    b = np.concatenate([(target * weight).real, (target * weight).imag])
    coefficients = np.linalg.lstsq(a, b, rcond=None)[0]
    error = np.abs(basis @ coefficients - target * weight)
    return coefficients, float(np.sqrt(np.mean(error ** 2)))


def fit_time_constant(columns, target, start):
    """The time constant tau of columns(tau), by simplex on log tau, with
    the real coefficients that it leaves linear."""
    logs, _ = simplex(lambda logs: real_least_squares(columns(np.exp(logs[0])), target)[1],
                      [np.log(start)])
    tau = float(np.exp(logs[0]))
    coefficients, error = real_least_squares(columns(tau), target)
    return tau, coefficients, error


def fit_admittance(frequency, admittance):
    """Y = G_inf + (G_0 - G_inf) / (1 + s tau) + s C over the band."""
    mask = band(frequency)
    s = 2j * np.pi * frequency[mask]
    tau, (g_inf, g_step, capacitance), error = fit_time_constant(
        lambda tau: [np.ones_like(s), 1 / (1 + s * tau), s], admittance[mask],
        1 / (2 * np.pi * 3e9))
    return {"g0": g_inf + g_step, "ginf": g_inf, "tau": tau, "c": capacitance, "error": error}


def fit_filter(frequency, admittance, high):
    """Y = g + s C / (1 + s R C) below high: the filter's series R and C
    behind the sensing node's conductance to ground (the DAC's drains)."""
    mask = frequency <= high
    s = 2j * np.pi * frequency[mask]
    tau, (conductance, capacitance), error = fit_time_constant(
        lambda tau: [np.ones_like(s), s / (1 + s * tau)], admittance[mask],
        1 / (2 * np.pi * high / 30))
    return tau / capacitance, float(capacitance), float(conductance), error


def fit_node(frequency, admittance):
    """Y = s C + G s tau / (1 + s tau): a shunt capacitance and a series RC
    branch (the comparator's input filter), 1 MHz to the band's top."""
    mask = band(frequency, 1e6, FIT_BAND[1])
    s = 2j * np.pi * frequency[mask]
    tau, (capacitance, conductance), error = fit_time_constant(
        lambda tau: [s, s * tau / (1 + s * tau)], admittance[mask], 1 / (2 * np.pi * 50e6))
    return float(capacitance), float(conductance), tau, error


def fit_sensing_node(frequency, admittance, r_t, r_f, c_f):
    """Capacitance on the sensing node behind the trim resistor, from the
    loop input's admittance between 100 MHz and the band's top."""
    mask = band(frequency, 100e6, FIT_BAND[1])
    s = 2j * np.pi * frequency[mask]
    target = admittance[mask]

    def model(capacitance):
        return 1 / (r_t + 1 / (s * capacitance + 1 / (r_f + 1 / (s * c_f))))

    def cost(logs):
        return float(np.sqrt(np.mean(np.abs(model(np.exp(logs[0])) / target - 1) ** 2)))

    logs, error = simplex(cost, [np.log(50e-15)])
    return float(np.exp(logs[0])), error


def model_card(params, name="guidewave_fit"):
    """The fitted parameters as an ngspice .model card for the OSDI module."""
    lines = [".model %s guidewave_model" % name]
    for key in sorted(params):
        lines.append("+ %-8s = %.6g" % (key, params[key]))
    return "\n".join(lines) + "\n"


def fit(work):
    """Runs the block decks in work/ and returns the model's parameters."""
    work = Path(work)
    log = run_ngspice(core_deck(False), work)
    point = read_values(log, ["dac_a", "dac_b", "trim_a", "trim_b", "idle_p", "idle_n",
                              "out_p", "out_n"])
    run_ngspice(core_deck(True), work)

    names = ["ina", "inb", "cga", "cgb", "midp", "midn", "gp", "gn", "outp", "outn",
             "senp", "senn", "fltp", "fltn", "bufp_i", "bufn_i", "bufp", "bufn", "cmpp", "cmpn"]
    frequency, signal = read_complex(work / "fit_signal.txt", names)
    _, bypassed = read_complex(work / "fit_signal_bypass.txt", names)
    _, sink = read_complex(work / "fit_sink.txt", ["a", "b"])
    _, back = read_complex(work / "fit_back.txt", ["gp", "gn", "bufp", "bufn", "bufp_i", "bufn_i"])
    s = 2j * np.pi * frequency
    params = {}
    quality = {}

    # Input admittance, differential and common mode
    z_d = signal["ina"] - signal["inb"]
    z_c = signal["ina"] + signal["inb"]
    for mode, impedance in (("d", z_d), ("c", z_c)):
        found = fit_admittance(frequency, 1 / impedance)
        params.update({"g0_%s" % mode: found["g0"], "ginf_%s" % mode: found["ginf"],
                       "tau_%s" % mode: found["tau"], "c_%s" % mode: found["c"]})
        quality["y_%s" % mode] = found["error"]

    # Input stages and first pair to midp - midn, then the second pair
    v_mid = signal["midp"] - signal["midn"]
    v_gain = signal["gp"] - signal["gn"]
    found = fit_biquad(frequency, v_mid / z_d)
    params.update({"a_1": found["gain"], "t0_1": found["t0"], "q_1": found["q"], "tz_1": found["tz"]})
    quality["front"] = found["error"]
    found = fit_stage(frequency, v_gain / v_mid, 1, 0)
    params.update({"a_2": found["gain"], "tp_2": found["poles"][0]})
    quality["pair2"] = found["error"]
    extras = {"first_pair_gain": float(abs(v_mid[0] / (signal["cga"][0] - signal["cgb"][0]))),
              "nodes": read_values(log, ["node_" + name.replace(".", "_")
                                         for name in OPERATING_NODES]),
              "dac_a": point["dac_a"], "dac_b": point["dac_b"],
              "idle": -0.5 * (point["idle_p"] + point["idle_n"])}

    # Buffer: i_out = gm v_in + Y_o v_drain, from runs 1 and 3 together
    vg1, vd1 = v_gain, signal["bufp"] - signal["bufn"]
    i1 = signal["bufp_i"] - signal["bufn_i"]
    vg3, vd3 = back["gp"] - back["gn"], back["bufp"] - back["bufn"]
    i3 = back["bufp_i"] - back["bufn_i"]
    determinant = vg1 * vd3 - vg3 * vd1
    gm = (i1 * vd3 - i3 * vd1) / determinant
    y_out = (vg1 * i3 - vg3 * i1) / determinant
    mask = band(frequency)
    params["gm_b"] = float(np.mean(gm[mask].real))
    params["go_b"] = float(-np.mean(y_out[mask].real))
    params["co_b"] = float(-np.mean((y_out[mask] / s[mask]).real))
    params["idle"] = -0.5 * (point["idle_p"] + point["idle_n"])

    # Comparator's input filter on each output
    y_comparator = (signal["cmpp"] - signal["cmpn"]) / (signal["outp"] - signal["outn"])
    params["cx"], params["gx"], params["tau_x"], quality["comparator"] = fit_node(
        frequency, y_comparator)
    params["out_q"] = 0.5 * (point["out_p"] + point["out_n"])

    # Loop filter, full and bypassed, and the sinks
    y_sense = (signal["senp"] - signal["senn"]) / (signal["outp"] - signal["outn"])
    y_bypass = (bypassed["senp"] - bypassed["senn"]) / (bypassed["outp"] - bypassed["outn"])
    r_full, params["c_f"], _, quality["filter"] = fit_filter(frequency, y_sense, 1e6)
    r_search, _, _, quality["bypass"] = fit_filter(frequency, y_bypass, 3e7)
    params["r_t"] = 0.5 * (point["trim_a"] / point["dac_a"] + point["trim_b"] / point["dac_b"])
    params["r_f"] = r_full - params["r_t"]
    params["c_sen"], quality["sensing_node"] = fit_sensing_node(
        frequency, y_sense, params["r_t"], params["r_f"], params["c_f"])
    params["r_byp"] = 1 / (1 / (r_search - params["r_t"]) - 1 / params["r_f"])
    found = fit_stage(frequency, sink["a"] - sink["b"], 1, 0, within=(1e5, 3e8))
    params["gm_l"] = found["gain"]
    params["tau_l"] = found["poles"][0]
    quality["sink"] = found["error"]
    params["i_unit"] = (point["dac_a"] + point["dac_b"]) / 63
    return params, quality, extras


if __name__ == "__main__":
    found, errors, _ = fit(sys.argv[1])
    print(model_card(found))
    for name in sorted(found):
        print("%-8s %.5g" % (name, found[name]))
    for name in sorted(errors):
        print("error %-6s %.4f" % (name, errors[name]))

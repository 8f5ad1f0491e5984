# ============================================================================
# test_model.py    Known answers of the model's fits and measurements
# ============================================================================
import numpy as np
import pytest

from measure import MeasureError
from model import fit, long_pattern, offsets

FREQUENCY = np.geomspace(1e3, 40e9, 300)
S = 2j * np.pi * FREQUENCY


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
def test_stage_gain_and_pole():
    response = -2.5 / (1 + S * 30e-12)
    found = fit.fit_stage(FREQUENCY, response, 1)
    assert found["gain"] == pytest.approx(-2.5, rel=1e-3)
    assert found["poles"][0] == pytest.approx(30e-12, rel=1e-2)


def test_stage_two_poles_in_either_order():
    response = 4.0 / ((1 + S * 10e-12) * (1 + S * 40e-12))
    found = fit.fit_stage(FREQUENCY, response, 2)
    assert found["poles"][0] == pytest.approx(40e-12, rel=2e-2)
    assert found["poles"][1] == pytest.approx(10e-12, rel=5e-2)


def test_biquad():
    t0, q, tz = 1 / (2 * np.pi * 5e9), 0.8, 5e-12
    response = 12.0 * fit.biquad_response(S, t0, q, tz)
    found = fit.fit_biquad(FREQUENCY, response)
    assert found["gain"] == pytest.approx(12.0, rel=1e-2)
    assert found["t0"] == pytest.approx(t0, rel=2e-2)
    assert found["q"] == pytest.approx(q, rel=3e-2)
    assert found["error"] < 1e-2


def test_admittance():
    admittance = 0.07 + (0.06 - 0.07) / (1 + S * 20e-12) + S * 1.2e-12
    found = fit.fit_admittance(FREQUENCY, admittance)
    assert found["g0"] == pytest.approx(0.06, rel=1e-2)
    assert found["ginf"] == pytest.approx(0.07, rel=1e-2)
    assert found["c"] == pytest.approx(1.2e-12, rel=2e-2)


def test_filter_resistance_and_capacitance():
    admittance = 5e-7 + S * 10e-12 / (1 + S * 400e3 * 10e-12)
    resistance, capacitance, conductance, _ = fit.fit_filter(FREQUENCY, admittance, 1e6)
    assert resistance == pytest.approx(400e3, rel=2e-2)
    assert capacitance == pytest.approx(10e-12, rel=2e-2)
    assert conductance == pytest.approx(5e-7, rel=5e-2)


def test_missing_value_fails():
    with pytest.raises(fit.SimulationError):
        fit.read_values("dac_a = 1e-6\n", ["dac_a", "dac_b"])


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "fit_signal.txt"
    path.write_text("1e3 0.5 1e3 zero\n2e3 0.4 2e3 0.1\n")
    with pytest.raises(MeasureError):
        fit.read_complex(path, ["ina"])
    with pytest.raises(MeasureError):
        fit.read_complex(tmp_path / "absent.txt", ["ina"])


def test_header_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(fit.SimulationError):
        fit.header_lines()


# ----------------------------------------------------------------------------
# Long pattern
# ----------------------------------------------------------------------------
def synthetic_wave(bits, high, low, latency_bits=3, wander=0.0):
    times = long_pattern.T_START + np.arange(0, (len(bits) + 8) * 10) * 10e-12
    index = np.clip(((times - long_pattern.T_START) / long_pattern.BIT_TIME).astype(int)
                    - latency_bits, 0, len(bits) - 1)
    levels = np.where(np.array(bits)[index] > 0, high, low)
    drift = wander * np.sin(2 * np.pi * np.arange(len(times)) / len(times))
    return times, levels + drift


def test_prbs15_period():
    bits = long_pattern.prbs15_bits(2 * 32767)
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384


def test_pattern_opening_and_errors():
    bits = long_pattern.prbs15_bits(4000)
    times, wave = synthetic_wave(bits, 0.03, -0.03)
    opening, opening_swing, errors, swing, wander = long_pattern.measure(times, wave, bits)
    assert opening == pytest.approx(100, abs=0.5)
    assert opening_swing == pytest.approx(100, abs=0.5)
    assert errors == 0
    assert swing == pytest.approx(0.06, rel=1e-3)
    assert wander == pytest.approx(0, abs=1e-6)


def test_pattern_offset_gives_errors_and_wander():
    bits = long_pattern.prbs15_bits(4000)
    times, wave = synthetic_wave(bits, 0.03, -0.03, wander=0.004)
    _, _, _, _, wander = long_pattern.measure(times, wave, bits)
    assert 0.005 < wander < 0.0081
    times, wave = synthetic_wave(bits, -0.01, -0.05)
    _, _, errors, _, _ = long_pattern.measure(times, wave, bits)
    assert errors > 1000


# ----------------------------------------------------------------------------
# Offsets
# ----------------------------------------------------------------------------
KIT_LIBRARY = """* made-up figures of the same form as the kit's
.param sg13g2_lv_nmos_delvto_mm  = 0.004
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
.param sg13g2_lv_pmos_delvto_mm  = 0.002
.param sg13g2_lv_pmos_factuo_mm  = 0.003
.param sg13g2_lv_pmos_dw_mm      = 4e-9
.param sg13g2_lv_pmos_dl_mm      = 2e-9
"""


def test_kit_statistics_and_steps(tmp_path):
    library = tmp_path / "mismatch.lib"
    library.write_text(KIT_LIBRARY)
    statistics = offsets.mos_statistics(library)
    assert statistics["pmos"]["delvto"] == pytest.approx(0.002)
    # 4 mV um over 4 um2 is 2 mV; length and width errors do not scale
    steps = offsets.mos_steps(statistics, "nmos", 4e-6, 1e-6)
    assert steps["delvto"] == pytest.approx(2e-3)
    assert steps["factuo"] == pytest.approx(2.5e-3)
    assert steps["l"] == pytest.approx(2e-9) and steps["w"] == pytest.approx(4e-9)


def test_kit_statistics_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        offsets.mos_statistics(tmp_path / "absent.lib")
    library = tmp_path / "short.lib"
    library.write_text(KIT_LIBRARY.replace(".param sg13g2_lv_pmos_dl_mm      = 2e-9\n", ""))
    with pytest.raises(MeasureError):
        offsets.mos_statistics(library)
    library.write_text(KIT_LIBRARY.replace("= 0.002", "= two"))
    with pytest.raises(MeasureError):
        offsets.mos_statistics(library)


def test_alters_apply_one_sigma_and_restore(tmp_path):
    library = tmp_path / "mismatch.lib"
    library.write_text(KIT_LIBRARY)
    statistics = offsets.mos_statistics(library)
    alters = offsets.mos_alters("sink", "nmos", 4e-6, 1e-6, statistics)
    apply, undo = alters["l"]
    assert apply == ["alter @n.x_sink.nsg13_lv_nmos[l] = 1.002e-06"]
    assert undo == ["alter @n.x_sink.nsg13_lv_nmos[l] = 1e-06"]
    assert alters["delvto"][0] == ["alter @n.x_sink.nsg13_lv_nmos[delvto] = 0.002"]
    resistor = offsets.resistor_alters("load")["w"][0]
    assert "alter @n.x_load.nr1[nsmm_w] = 1" in resistor
    assert "alter @n.x_load.nr1[nsmm_rsh] = 0" in resistor


def copy(base, **changes):
    found = {"base": base, "delvto": 0.0, "factuo": 0.0, "w": 0.0, "l": 0.0,
             "rsh": 0.0}
    found.update(changes)
    return found


def test_source_sigmas_known_answers(tmp_path):
    library = tmp_path / "mismatch.lib"
    library.write_text(KIT_LIBRARY)
    statistics = offsets.mos_statistics(library)
    # Every current copy changes by 1 uA per sigma in delvto alone, except
    # where set below; pair devices by 1 mV of gate voltage
    copies = {name: copy(-10e-6, delvto=1e-6) for name, *_ in offsets.DEVICES}
    copies["loop_sink"] = copy(-10e-6)
    copies["loop_diode"] = copy(-10e-6)
    copies["fold_diode"] = copy(-10e-6)
    copies["fold_mirror"] = copy(-10e-6)
    copies["return"] = copy(-10e-6)
    copies["trim"] = copy(-20e-6, l=0.2e-6)
    copies["sink"]["vds"] = 0.0
    copies["loop_sink"]["vds"] = 0.0
    for name in ("pair1", "pair2", "buffer", "cg"):
        copies[name] = copy(0.1, delvto=1e-3)
    for name in ("input_load", "load1", "load2"):
        copies[name] = copy(5e-3, rsh=-0.05e-3)
    nodes = {"node_vdd": 1.2, "node_cga": 0.8, "node_midn": 0.9, "node_gain_n": 1.0}
    extras = {"first_pair_gain": 3.0, "dac_a": 40e-6, "dac_b": 40e-6}
    params = {"a_2": 2.0, "r_t": 400.0}
    sigmas, parts = offsets.source_sigmas(copies, nodes, extras, params, statistics,
                                          0.1, 2e-3)

    # 110 main sinks of 1 uA each; the loop's copies hold no spread
    assert parts["main_sinks"] == pytest.approx(np.sqrt(110) * 1e-6)
    assert sigmas["ios_sink"] == pytest.approx(np.sqrt(110) * 1e-6)
    # Pair 1: sqrt(2) mV times the first gain; input loads 1 % of 0.4 V
    assert parts["pair1"] == pytest.approx(np.sqrt(2) * 3e-3)
    assert parts["input_loads"] == pytest.approx(np.sqrt(2) * 0.01 * 0.4 * 3.0)
    assert parts["loads1"] == pytest.approx(np.sqrt(2) * 0.01 * 0.3)
    assert parts["loads2"] == pytest.approx(np.sqrt(2) * 0.01 * 0.2)
    assert sigmas["vos_gain"] == pytest.approx(np.hypot(np.sqrt(2) * 2e-3,
                                                        np.sqrt(2) * 0.002))
    # Sensing unit: 1 uA per sigma of 4 mV um over sqrt(0.65) um2 gives gm,
    # so the pair offset is that sigma over sqrt(2)
    assert parts["sensing"] == pytest.approx(0.004 / np.sqrt(0.65) / np.sqrt(2))
    # Trim resistors: 1 % of 400 ohm at 40 uA, both sides
    assert parts["trim_resistors"] == pytest.approx(np.sqrt(2) * 0.01 * 400 * 40e-6)
    assert sigmas["dac"][3] == pytest.approx(0.1)
    # Common-gate device: its 1 mV of gate voltage over 55 main sinks of
    # 2 uA/mV and 22 loop sinks of 1 uA/mV
    copies["sink"]["vds"] = 2e-6 * offsets.DRAIN_STEP / 1e-3
    copies["loop_sink"]["vds"] = -1e-6 * offsets.DRAIN_STEP / 1e-3
    _, parts = offsets.source_sigmas(copies, nodes, extras, params, statistics, 0.1, 2e-3)
    assert parts["common_gate"] == pytest.approx(np.sqrt(2) * 1e-3 * (55 * 2e-3 + 22 * 1e-3))
    assert sigmas["e_dac"] == 0.1 and sigmas["comparator"] == 2e-3


def test_source_sigmas_missing_copy(tmp_path):
    library = tmp_path / "mismatch.lib"
    library.write_text(KIT_LIBRARY)
    statistics = offsets.mos_statistics(library)
    with pytest.raises(KeyError):
        offsets.source_sigmas({}, {}, {}, {}, statistics, 0.1, 2e-3)


def test_node_level_missing_net():
    assert offsets.node_level({"node_xloop_mira": 0.4}, "xloop.mira") == 0.4
    assert offsets.node_level({}, "0") == 0.0
    with pytest.raises(MeasureError):
        offsets.node_level({}, "ina")


def linear_outputs(offsets_v, lsb):
    """Outputs of samples whose output falls by lsb per code from offset at 32."""
    return lambda codes: [offset - (code - 32) * step
                          for offset, code, step in zip(offsets_v, codes, lsb)]


@pytest.mark.parametrize("centre, low, high", [(0.0, 0.0, 1.0), (0.5, -0.5, 0.5)])
def test_search_residual_span(centre, low, high):
    lsb = [1e-3, 0.8e-3, 1.3e-3] * 20
    start = list(np.linspace(-0.025, 0.025, 60))
    before, after, codes, found = offsets.search(linear_outputs(start, lsb), [0.0] * 60, centre)
    assert found == pytest.approx(lsb)
    for residual, step in zip(after, lsb):
        assert low * step - 1e-12 <= residual <= high * step + 1e-12
    # The first strobe sees code 32 with the half unit on side A
    assert before[0] == pytest.approx(start[0] + centre / 2 * lsb[0])


def test_search_codes_and_comparator_sense():
    outputs = linear_outputs([0.0105, -0.0206, 0.2, -0.2], [1e-3] * 4)
    _, after, codes, _ = offsets.search(outputs, [0.0] * 4, 0.0)
    assert codes == [42, 11, 63, 0]
    assert 0 <= after[0] <= 1e-3 and 0 <= after[1] <= 1e-3
    # A comparator offset of +2.4 LSB ends the search 2 codes higher
    _, after, codes, _ = offsets.search(outputs, [2.4e-3] * 4, 0.0)
    assert codes[:2] == [44, 13]
    assert -2.4e-3 < after[0] <= -1.4e-3


def test_search_fails_on_wrong_slope():
    with pytest.raises(MeasureError):
        offsets.search(lambda codes: [code * 1e-3 for code in codes], [0.0], 0.0)


# ----------------------------------------------------------------------------
# Offset check
# ----------------------------------------------------------------------------
from model import offset_check  # noqa: E402


def write_values(path, corner, values, unit="mV"):
    lines = ["row,where,value,unit,netlist"]
    lines += ["offset_before_trim,%s sample %d,%s,%s,schematic" % (corner, index, value, unit)
              for index, value in enumerate(values, start=1)]
    path.write_text("\n".join(lines) + "\n")


def write_draws(path, values):
    lines = ["draw,before_mv,after_mv,code"]
    lines += ["%d,%s,0,32" % (index, value) for index, value in enumerate(values, start=1)]
    path.write_text("\n".join(lines) + "\n")


def test_check_ratio_and_rank(tmp_path):
    # Transistors: 30 samples of +-2 mV (rms 2) with one of -5 mV
    samples = [2.0, -2.0] * 15
    samples[7] = -5.0
    write_values(tmp_path / "values.csv", "ss_cold", samples)
    # Model: 200 draws, rms 4 mV, 10 of them at 6 mV
    write_draws(tmp_path / "draws.csv", [4.0] * 190 + [6.0, -6.0] * 5)
    found = offset_check.compare(offset_check.transistor_samples(tmp_path / "values.csv",
                                                                 "ss_cold"),
                                 offset_check.model_draws(tmp_path / "draws.csv"))
    transistor_rms = np.sqrt((29 * 4 + 25) / 30)
    model_rms = np.sqrt((190 * 16 + 10 * 36) / 200)
    assert found["transistor_rms"] == pytest.approx(transistor_rms)
    assert found["ratio"] == pytest.approx(model_rms / transistor_rms)
    assert found["worst_sample"] == 8 and found["worst_mv"] == -5.0
    assert found["rank"] == 11
    assert found["percentile"] == pytest.approx(95.0)
    assert found["outside"]


def test_check_worst_in_either_order():
    draws = [1.0] * 100
    first = offset_check.compare({1: 3.0, 2: -4.0}, draws)
    second = offset_check.compare({1: -4.0, 2: 3.0}, draws)
    assert first["worst_sample"] == 2 and second["worst_sample"] == 1
    assert first["rank"] == second["rank"] == 1


def test_check_inside_window():
    found = offset_check.compare({index: (-1) ** index * 2.0 for index in range(30)},
                                 [2.2, -2.2] * 100)
    assert not found["outside"] and found["ratio"] == pytest.approx(1.1)


def test_check_inputs_fail(tmp_path):
    values = tmp_path / "values.csv"
    with pytest.raises(offset_check.CheckError):
        offset_check.transistor_samples(values, "tt")
    write_values(values, "tt", [1.0] * 29)
    with pytest.raises(offset_check.CheckError):
        offset_check.transistor_samples(values, "tt")
    write_values(values, "tt", [1.0] * 31 + ["nan"])
    with pytest.raises(offset_check.CheckError):
        offset_check.transistor_samples(values, "tt")
    write_values(values, "tt", [1.0] * 32, unit="V")
    with pytest.raises(offset_check.CheckError):
        offset_check.transistor_samples(values, "tt")
    write_values(values, "ss_hot", [1.0] * 32)
    with pytest.raises(offset_check.CheckError):
        offset_check.transistor_samples(values, "tt")
    draws = tmp_path / "draws.csv"
    draws.write_text("draw,after_mv\n1,0\n")
    with pytest.raises(offset_check.CheckError):
        offset_check.model_draws(draws)
    write_draws(draws, ["1.0"] * 99 + ["x"])
    with pytest.raises(offset_check.CheckError):
        offset_check.model_draws(draws)
    with pytest.raises(offset_check.CheckError):
        offset_check.parse_argument("tt=only_one.csv")


def test_check_main_exit(tmp_path, capsys):
    write_values(tmp_path / "values.csv", "tt", [2.0, -2.0] * 16)
    write_draws(tmp_path / "draws.csv", [2.0, -2.0] * 100)
    argument = "tt=%s,%s" % (tmp_path / "values.csv", tmp_path / "draws.csv")
    assert offset_check.main([argument]) == 0
    assert "corners_outside = 0" in capsys.readouterr().out
    write_draws(tmp_path / "draws.csv", [4.0, -4.0] * 100)
    assert offset_check.main([argument]) == 1
    assert "ratio outside" in capsys.readouterr().out
    assert offset_check.main(["tt=%s,%s" % (tmp_path / "none.csv", tmp_path / "draws.csv")]) == 1


def test_draws_fixed_seed_and_comparator_mean():
    sigmas = {name: 1e-3 for name in offsets.SOURCES}
    sigmas["dac"] = [0.01] * 6
    first = offsets.draw(sigmas, 2000, 7, comparator_mean=2e-3)
    again = offsets.draw(sigmas, 2000, 7, comparator_mean=2e-3)
    assert first == again
    comparator = np.array([sample["comparator"] for sample in first])
    assert np.mean(comparator) == pytest.approx(2e-3, abs=1e-4)
    assert np.std(comparator) == pytest.approx(1e-3, rel=0.1)
    assert np.std([sample["e5"] for sample in first]) == pytest.approx(0.01, rel=0.1)


def test_offsets_need_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offsets.main(["--blocks-only", "--centre", "0"]) == 1
    monkeypatch.setenv("SIGNOFF_CORNER", "nocorner")
    assert offsets.main(["--centre", "0"]) == 1
    with pytest.raises(SystemExit):
        offsets.main(["--centre", "1.5"])


def test_bias_alters_reach_the_block(tmp_path):
    library = tmp_path / "mismatch.lib"
    library.write_text(KIT_LIBRARY)
    found = {name: (apply, undo)
             for name, apply, undo in offsets.bias_alters(offsets.mos_statistics(library))}
    assert len(found) == 4 * len(offsets.BIAS_MOS) + 3 * len(offsets.BIAS_RESISTORS)
    assert found["xmn1a_delvto"][0] == ["alter @n.xbias.xmn1a.nsg13_lv_nmos[delvto] = %.9g"
                                        % (0.004 / np.sqrt(10.4))]
    assert found["xrsrca_rsh"][1] == ["alter @n.xbias.xrsrca.nr1[sw_mman] = 0"]

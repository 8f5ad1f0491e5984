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
    opening, errors, swing, wander = long_pattern.measure(times, wave, bits)
    assert opening == pytest.approx(100, abs=0.5)
    assert errors == 0
    assert swing == pytest.approx(0.06, rel=1e-3)
    assert wander == pytest.approx(0, abs=1e-6)


def test_pattern_offset_gives_errors_and_wander():
    bits = long_pattern.prbs15_bits(4000)
    times, wave = synthetic_wave(bits, 0.03, -0.03, wander=0.004)
    _, _, _, wander = long_pattern.measure(times, wave, bits)
    assert 0.005 < wander < 0.0081
    times, wave = synthetic_wave(bits, -0.01, -0.05)
    _, errors, _, _ = long_pattern.measure(times, wave, bits)
    assert errors > 1000


# ----------------------------------------------------------------------------
# Offsets
# ----------------------------------------------------------------------------
def test_current_sigma_terms():
    # gm/ID 10 and 3.9 mV um over 1 um2, with 2 nm of length and 4 nm of width
    sigma = offsets.current_sigma(1e-6, 1e-6, 10.0)
    assert sigma == pytest.approx(np.sqrt(0.039 ** 2 + 0.002 ** 2 + 0.004 ** 2), rel=1e-6)
    # Length term dominates a short wide device
    assert offsets.current_sigma(1e-3, 0.13e-6, 1e-9) == pytest.approx(2e-9 / 0.13e-6, rel=1e-3)


def test_search_finds_zero_crossing(monkeypatch):
    lsb = 1e-3

    def linear(params, samples, codes, work, name):
        return [sample["offset"] - (code - 32) * lsb for sample, code in zip(samples, codes)]

    monkeypatch.setattr(offsets, "operating_point", linear)
    samples = [{"offset": value, "comparator": 0.0} for value in (0.0105, -0.0206, 0.2, -0.2)]
    before, after, codes = offsets.search({}, samples, None)
    assert before[0] == pytest.approx(0.0105)
    assert codes == [42, 11, 63, 0]
    assert abs(after[0]) <= lsb and abs(after[1]) <= lsb

# ============================================================================
# test_loop.py    Known-answer tests of the loop phase margin
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.loop import LoopDataError, differential_loop_gain, phase_margin, read_wrdata, main

FREQUENCY = np.logspace(1, 10, 721)


def halves_in_antiphase(loop_gain):
    """Filter-side voltages of two half-loops driven by +0.5 and -0.5."""
    gate_p, gate_n = 0.5 * np.ones_like(loop_gain), -0.5 * np.ones_like(loop_gain)
    return -0.5 * loop_gain, 0.5 * loop_gain, gate_p, gate_n


def write_wrdata(path, frequency, loop_gain):
    rows = np.column_stack([frequency, loop_gain.real, loop_gain.imag])
    np.savetxt(path, rows, fmt="%.10e")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_one_pole_differential_loop():
    gain, pole = 12.0, 80e3
    loop_gain = gain / (1 + 1j * FREQUENCY / pole)
    measured = phase_margin(FREQUENCY, differential_loop_gain(*halves_in_antiphase(loop_gain)))

    # One pole leaves 90 deg plus atan(1/sqrt(A^2 - 1)), here 94.78 deg
    expected = 180.0 - math.degrees(math.atan(math.sqrt(gain**2 - 1)))
    assert measured == pytest.approx(expected, abs=0.1)


def test_two_pole_loop_catches_factor_and_sign(tmp_path):
    gain, pole_1, pole_2 = 1000.0, 1e3, 1e6
    b = 1 / pole_1**2 + 1 / pole_2**2
    a = 1 / (pole_1 * pole_2) ** 2
    omega_squared = (-b + math.sqrt(b * b - 4 * a * (1 - gain**2))) / (2 * a)
    crossing = math.sqrt(omega_squared)
    expected = 180.0 - math.degrees(math.atan(crossing / pole_1) + math.atan(crossing / pole_2))

    def two_pole(scale):
        return scale * gain / ((1 + 1j * FREQUENCY / pole_1) * (1 + 1j * FREQUENCY / pole_2))

    path = tmp_path / "loop_full.dat"
    write_wrdata(path, FREQUENCY, two_pole(1.0))
    measured = phase_margin(*read_wrdata(path))
    assert measured == pytest.approx(expected, abs=0.3)
    assert 51.0 < expected < 53.0

    assert phase_margin(FREQUENCY, two_pole(2.0)) < expected - 8.0
    assert phase_margin(FREQUENCY, two_pole(-1.0)) < 0.0


@pytest.mark.parametrize("phases, expected", [
    ((-100.0, -140.0, -120.0), 40.0),
    ((-140.0, -100.0, -120.0), 40.0),
    ((-120.0, -100.0, -150.0), 30.0),
])
def test_worst_of_three_crossings(phases, expected):
    # Unity is crossed at 10^2.5, 10^5.5 and 10^8.5 Hz, from 0 deg at DC
    exponent = np.log10(FREQUENCY)
    magnitude = 10 ** np.cos(np.pi * (exponent - 1) / 3)
    phase = np.interp(exponent, (1.0, 2.5, 5.5, 8.5), (0.0,) + phases)
    loop_gain = magnitude * np.exp(1j * np.radians(phase))
    assert phase_margin(FREQUENCY, loop_gain) == pytest.approx(expected, abs=0.2)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(LoopDataError):
        read_wrdata(tmp_path / "absent.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["pm_deg=absent.dat"]) != 0
    assert "pm_deg =" not in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "",
    "1e3 0.5\n1e4 0.2\n",
    "1e3 10 0\n1e4 nonsense 0\n",
    "1e3 10 0\n1e2 0.1 0\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "loop_full.dat"
    path.write_text(text)
    with pytest.raises(LoopDataError):
        phase_margin(*read_wrdata(path))


def test_no_unity_crossing_fails():
    with pytest.raises(LoopDataError):
        phase_margin(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e3))


# ----------------------------------------------------------------------------
# Positive feedback at DC
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("gain", [12.0, 0.5, 500.0])
def test_positive_dc_feedback_fails_the_margin(gain):
    # Crossed mirrors: the loop gain is real and negative at DC. A latched
    # loop (500) or one that never reaches unity (0.5) must still fail.
    loop_gain = -gain / (1 + 1j * FREQUENCY / 80e3)
    assert phase_margin(FREQUENCY, loop_gain) == -180.0
    if gain > 1.0:
        assert phase_margin(FREQUENCY, -loop_gain) > 60.0


def test_positive_dc_feedback_printed(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "loop_full.dat", FREQUENCY, -7.3 / (1 + 1j * FREQUENCY / 1e5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["pm_deg=loop_full.dat"]) == 0
    assert capsys.readouterr().out.strip() == "pm_deg = -180.000"


@pytest.mark.parametrize("order", [("good.dat", "poor.dat"), ("poor.dat", "good.dat")])
def test_worst_of_several_loops(tmp_path, monkeypatch, capsys, order):
    write_wrdata(tmp_path / "good.dat", FREQUENCY, 12.0 / (1 + 1j * FREQUENCY / 80e3))
    gain, pole_1, pole_2 = 1000.0, 1e3, 1e6
    write_wrdata(tmp_path / "poor.dat", FREQUENCY,
                 gain / ((1 + 1j * FREQUENCY / pole_1) * (1 + 1j * FREQUENCY / pole_2)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["pm_tail_deg=" + ",".join(order)]) == 0
    printed = float(capsys.readouterr().out.split("=")[1])
    assert 51.0 < printed < 53.0


def test_one_missing_loop_of_several_fails(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "good.dat", FREQUENCY, 12.0 / (1 + 1j * FREQUENCY / 80e3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["pm_tail_deg=good.dat,absent.dat"]) != 0
    assert "pm_tail_deg =" not in capsys.readouterr().out

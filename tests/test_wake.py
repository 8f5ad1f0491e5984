# ============================================================================
# test_wake.py    Known-answer tests of the wake-up measurement
# ============================================================================
import math

import pytest

from measure import MeasureError, run
from measure import wake

RELEASE = 100e-9
STEP = 1e-9


def waveform(final=3e-3, before=30e-3, spikes=(), ready_at=860e-9, end=1.6e-6):
    """Settling tail from 400 ns (tau 50 ns), strobes from 330 ns."""
    rows = []
    for step in range(int(round(end / STEP)) + 1):
        time = step * STEP
        if time < 400e-9:
            diff = before
        else:
            diff = final + (before - final) * math.exp(-(time - 400e-9) / 50e-9)
        for centre, height in spikes:
            diff += height * max(0.0, 1 - abs(time - centre) / 2e-9)
        ready = 1.2 if time >= ready_at else 0.0
        strobe = 1.2 if any(330e-9 + 80e-9 * k <= time < 340e-9 + 80e-9 * k
                            for k in range(6)) else 0.0
        rows.append((time, 0.9 + diff / 2, 0.9 - diff / 2, ready, strobe))
    return rows


def write(path, rows):
    lines = ["%.8e %.8e %.8e %.8e %.8e %.8e %.8e %.8e"
             % (t, p, t, n, t, r, t, s) for t, p, n, r, s in rows]
    path.write_text("\n".join(lines) + "\n")


def measure(tmp_path, **options):
    path = tmp_path / "wake_wave.txt"
    write(path, waveform(**options))
    return dict(wake.main(["--file", str(path), "--release", str(RELEASE)]))


def test_exponential_tail(tmp_path):
    figures = measure(tmp_path)
    settle = 400e-9 + 50e-9 * math.log(27 / 5)
    assert figures["wake_us"] == pytest.approx((settle - RELEASE) * 1e6, abs=0.002)
    assert figures["offset_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["offset_before_mv"] == pytest.approx(30.0, abs=0.01)


def test_negative_offsets_are_magnitudes(tmp_path):
    figures = measure(tmp_path, final=-3e-3, before=-30e-3)
    assert figures["offset_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["offset_before_mv"] == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("first, second, expected", [
    (10e-3, 6e-3, 700.333e-9),
    (6e-3, 10e-3, 701.0e-9),
])
def test_last_excursion_in_either_order(tmp_path, first, second, expected):
    figures = measure(tmp_path, spikes=((600e-9, first), (700e-9, second)))
    assert figures["wake_us"] == pytest.approx((expected - RELEASE) * 1e6, abs=0.0005)


def test_window_too_close_to_ready_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure(tmp_path, ready_at=1.2e-6)


def test_ready_never_rising_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure(tmp_path, ready_at=2e-6)


def test_missing_file_fails(tmp_path):
    assert run(wake.main, ["--file", str(tmp_path / "none.txt"), "--release", "1e-7"]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wake_wave.txt"
    write(path, waveform())
    text = path.read_text().splitlines()
    text[500] = text[500].rsplit(" ", 2)[0]
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        wake.main(["--file", str(path), "--release", str(RELEASE)])


# The sampled strobe crosses mid-swing 0.5 ns before each step to high, so
# the second strobe reads the tail 9.5 ns after 400 ns (25.3 mV). A spike
# down is counted from that level and a spike up from 30 mV.
TRIAL_END = 3.0 + 27.0 * math.exp(-9.5e-9 / 50e-9)


def test_first_step_without_glitch(tmp_path):
    figures = measure(tmp_path)
    change = 30.0 - TRIAL_END
    assert figures["step_mv"] == pytest.approx(change, abs=0.01)
    assert figures["step_peak_mv"] == pytest.approx(change, abs=0.01)
    assert figures["step_glitch_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("height, peak, glitch", [
    (20e-3, 20.0, 20.0),
    (-40e-3, 40.0, TRIAL_END + 10.0),
])
def test_first_step_glitch_either_sign(tmp_path, height, peak, glitch):
    figures = measure(tmp_path, spikes=((360e-9, height),))
    assert figures["step_peak_mv"] == pytest.approx(peak, abs=0.01)
    assert figures["step_glitch_mv"] == pytest.approx(glitch, abs=0.01)


def test_single_strobe_fails(tmp_path):
    rows = [row[:4] + (row[4] if row[0] < 400e-9 else 0.0,) for row in waveform()]
    path = tmp_path / "wake_wave.txt"
    write(path, rows)
    with pytest.raises(MeasureError):
        wake.main(["--file", str(path), "--release", str(RELEASE)])

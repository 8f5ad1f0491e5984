# ============================================================================
# test_eye.py    Known-answer tests of the eye measurement
# ============================================================================
import pytest

from measure import MeasureError, run
from measure import eye
from tools.prbs import BIT_TIME, PERIOD_BITS, prbs7_bits

START = 2e-9
DELAY = 230e-12
EDGE = 20e-12
STEP = 5e-12
PATTERN = prbs7_bits(PERIOD_BITS) * 3


def waveform(levels, offset=0.0, invert=False):
    """Differential output: each bit's level after DELAY, with 20 ps ramps."""
    times, values = [], []
    count = int((START + len(PATTERN) * BIT_TIME + 1e-9) / STEP)
    for step in range(count):
        time = step * STEP
        position = (time - START - DELAY) / BIT_TIME
        index = int(position // 1)
        if index < 0:
            value = levels[0]
        else:
            current = levels[min(index, len(levels) - 1)]
            previous = levels[min(index - 1, len(levels) - 1)] if index > 0 else levels[0]
            ramp = min(1.0, (position - index) * BIT_TIME / EDGE)
            value = previous + ramp * (current - previous)
        value += offset
        times.append(time)
        values.append(-value if invert else value)
    return times, values


def write(path, times, diff):
    lines = ["%.8e %.8e %.8e %.8e" % (t, 0.9 + v / 2, t, 0.9 - v / 2)
             for t, v in zip(times, diff)]
    path.write_text("\n".join(lines) + "\n")


def levels_with(dips):
    levels = [0.01 if bit else -0.01 for bit in PATTERN]
    for index, value in dips.items():
        levels[index] = value
    return levels


def ones_after(first, count):
    return [i for i in range(first, len(PATTERN)) if PATTERN[i]][:count]


def zeros_after(first, count):
    return [i for i in range(first, len(PATTERN)) if not PATTERN[i]][:count]


def expected_openings(levels):
    """(over the swing, over the amplitude) of the judged window, in %."""
    window = range(PERIOD_BITS, 3 * PERIOD_BITS)
    ones = [levels[i] for i in window if PATTERN[i]]
    zeros = [levels[i] for i in window if not PATTERN[i]]
    inner = min(ones) - max(zeros)
    amplitude = sum(ones) / len(ones) - sum(zeros) / len(zeros)
    return inner / (max(ones) - min(zeros)) * 100, inner / amplitude * 100


def pulse_levels(taps, amplitude=0.01):
    """Each bit's level from a pulse response: taps[k] of bit n - k."""
    levels = []
    for index in range(len(PATTERN)):
        level = 0.0
        for lag, tap in enumerate(taps):
            bit = PATTERN[index - lag] if index >= lag else PATTERN[0]
            level += tap * amplitude * (1 if bit else -1)
        levels.append(level)
    return levels


def measure(tmp_path, levels, **options):
    path = tmp_path / "eye_wave.txt"
    write(path, *waveform(levels, **options))
    figures = dict(eye.main(["--file", str(path), "--start", str(START)]))
    return figures


def test_clean_eye_is_fully_open(tmp_path):
    figures = measure(tmp_path, levels_with({}))
    assert figures["opening_pct"] == pytest.approx(100.0, abs=0.01)
    assert figures["opening_amplitude_pct"] == pytest.approx(100.0, abs=0.01)
    assert figures["bit_errors"] == 0
    assert DELAY * 1e12 < figures["latency_ps"] < (DELAY + BIT_TIME) * 1e12


@pytest.mark.parametrize("first, second", [(0.004, 0.007), (0.007, 0.004)])
def test_worst_one_and_zero_in_either_order(tmp_path, first, second):
    one_a, one_b = ones_after(140, 40)[0], ones_after(300, 1)[0]
    zero_a, zero_b = zeros_after(150, 1)[0], zeros_after(320, 1)[0]
    levels = levels_with({one_a: first, one_b: second,
                          zero_a: -second, zero_b: -first})
    figures = measure(tmp_path, levels)
    over_swing, over_amplitude = expected_openings(levels)
    assert figures["opening_pct"] == pytest.approx(over_swing, abs=0.05)
    assert figures["opening_pct"] == pytest.approx((0.004 + 0.004) / 0.02 * 100, abs=0.05)
    assert figures["opening_amplitude_pct"] == pytest.approx(over_amplitude, abs=0.05)
    assert figures["bit_errors"] == 0


def test_overshoot_widens_the_swing_only(tmp_path):
    # One high one and one low zero leave the inner eye and the means almost
    # as they were, but widen the outer eye from 20 to 30 mV.
    one, zero = ones_after(150, 1)[0], zeros_after(160, 1)[0]
    levels = levels_with({one: 0.02, zero: -0.02})
    figures = measure(tmp_path, levels)
    assert figures["opening_pct"] == pytest.approx(0.02 / 0.04 * 100, abs=0.05)
    assert figures["opening_amplitude_pct"] == pytest.approx(
        expected_openings(levels)[1], abs=0.05)
    assert figures["opening_amplitude_pct"] > 95


def test_pulse_response_with_isi(tmp_path):
    # Taps 0.6, 0.25 and 0.15: the inner eye is 2 x 0.2 and the outer eye
    # 2 x 1.0 of the amplitude, so 20% of the swing, while the means differ
    # by about 2 x 0.6 and the amplitude figure reads about 33%.
    levels = pulse_levels([0.6, 0.25, 0.15])
    figures = measure(tmp_path, levels)
    over_swing, over_amplitude = expected_openings(levels)
    assert over_swing == pytest.approx(20.0, abs=0.01)
    assert figures["opening_pct"] == pytest.approx(over_swing, abs=0.05)
    assert figures["opening_amplitude_pct"] == pytest.approx(over_amplitude, abs=0.05)
    assert 30 < figures["opening_amplitude_pct"] < 36
    assert figures["bit_errors"] == 0


def test_first_period_is_ignored(tmp_path):
    one = ones_after(20, 1)[0]
    figures = measure(tmp_path, levels_with({one: -0.02}))
    assert figures["opening_pct"] == pytest.approx(100.0, abs=0.01)
    assert figures["bit_errors"] == 0


def test_offset_counts_sign_errors(tmp_path):
    zero = zeros_after(200, 3)
    levels = levels_with({zero[0]: -0.002, zero[1]: -0.003, zero[2]: -0.004})
    figures = measure(tmp_path, levels, offset=0.0025)
    assert figures["bit_errors"] == 1
    figures = measure(tmp_path, levels, offset=0.0105)
    window_zeros = sum(1 for i in range(PERIOD_BITS, 3 * PERIOD_BITS) if not PATTERN[i])
    assert figures["bit_errors"] == window_zeros


def test_inverted_output_fails(tmp_path):
    # Correlation finds the shift that best matches the complement, which
    # still leaves about half the bits on the wrong side of zero.
    figures = measure(tmp_path, levels_with({}), invert=True)
    assert figures["bit_errors"] > PERIOD_BITS // 2


def test_missing_file_fails(tmp_path):
    assert run(eye.main, ["--file", str(tmp_path / "none.txt"), "--start", "0"]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "eye_wave.txt"
    path.write_text("0 0.9 0 0.9\n1e-12 0.9 garbage 0.9\n")
    with pytest.raises(MeasureError):
        eye.main(["--file", str(path), "--start", "0"])


def test_short_file_fails(tmp_path):
    times, diff = waveform(levels_with({}))
    path = tmp_path / "eye_wave.txt"
    write(path, times[: len(times) // 2], diff[: len(diff) // 2])
    with pytest.raises(MeasureError):
        eye.main(["--file", str(path), "--start", str(START)])

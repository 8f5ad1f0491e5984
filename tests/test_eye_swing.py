# ============================================================================
# test_eye_swing.py    Known-answer tests of the eye-against-bandwidth study
# ============================================================================
import numpy
import pytest

from tools import eye_swing


def test_flat_response_opens_fully():
    pattern = eye_swing.Pattern()
    swing, amplitude = pattern.eye(numpy.ones_like(pattern.frequencies, dtype=complex))
    assert swing == pytest.approx(100.0, abs=0.5)
    assert amplitude == pytest.approx(100.0, abs=0.5)


def test_one_pole_opening_rises_with_bandwidth():
    pattern = eye_swing.Pattern()
    poles = eye_swing.SHAPES["1 real pole"]
    slow, _ = pattern.eye(eye_swing.all_pole(poles, 2e9, pattern.frequencies))
    fast, _ = pattern.eye(eye_swing.all_pole(poles, 8e9, pattern.frequencies))
    assert slow < fast
    # A single pole at f3 leaves exp(-2 pi f3 T) of a bit behind, so the
    # inner eye is about (1 - 2 exp(-2 pi f3 T)) of the swing, with T
    # between the bit less its 20 ps edge and the whole bit.
    def bound(time):
        return 100 * (1 - 2 * numpy.exp(-2 * numpy.pi * 2e9 * time))
    assert bound(80e-12) < slow < bound(100e-12)


def test_lowest_finds_the_crossing():
    assert eye_swing.lowest(lambda x: 10 * x, 0.0, 10.0) == pytest.approx(5.0, abs=1e-4)
    assert eye_swing.lowest(lambda x: 10 * x, 0.0, 4.0) is None

# ============================================================================
# test_noise.py    Known-answer tests of the noise integration
# ============================================================================
import math

import pytest

from measure import MeasureError, run
from measure import noise


def frequencies(points_per_decade=20, low=1e5, high=1e10):
    count = int(round(math.log10(high / low) * points_per_decade))
    return [low * 10 ** (k / points_per_decade) for k in range(count + 1)]


def write(path, pairs):
    path.write_text("".join(" %.8e  %.8e \n" % pair for pair in pairs))


def measure(tmp_path, density, zt, band=None):
    spectrum = tmp_path / "noise_spectrum.txt"
    transimpedance = tmp_path / "zt_ac.txt"
    write(spectrum, [(f, density(f)) for f in frequencies()])
    write(transimpedance, [(f, zt(f)) for f in frequencies()])
    argv = ["--file", str(spectrum), "--zt-file", str(transimpedance)]
    if band:
        argv += ["--band", str(band)]
    return dict(noise.main(argv))


def test_white_noise(tmp_path):
    figures = measure(tmp_path, lambda f: 2e-8, lambda f: 1000.0, band=200e6)
    assert figures["in_rms_ua"] == pytest.approx(2e-11 * math.sqrt(5e9 - 1e6) * 1e6, rel=1e-4)
    assert figures["out_rms_mv"] == pytest.approx(2e-8 * math.sqrt(199e6) * 1e3, rel=1e-4)


def test_one_pole_noise(tmp_path):
    pole = 1e9
    figures = measure(tmp_path, lambda f: 3e-8 / math.sqrt(1 + (f / pole) ** 2),
                      lambda f: 950.0)
    power = 9e-16 * pole * (math.atan(5e9 / pole) - math.atan(1e6 / pole))
    assert figures["in_rms_ua"] == pytest.approx(math.sqrt(power) / 950 * 1e6, rel=5e-3)


def test_transimpedance_taken_at_100_mhz(tmp_path):
    figures = measure(tmp_path, lambda f: 2e-8, lambda f: 1000.0 * (f / 1e8) ** 0.5)
    assert figures["zt_ohm"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["in_rms_ua"] == pytest.approx(2e-11 * math.sqrt(5e9 - 1e6) * 1e6, rel=1e-4)


def test_band_outside_spectrum_fails(tmp_path):
    spectrum = tmp_path / "noise_spectrum.txt"
    transimpedance = tmp_path / "zt_ac.txt"
    write(spectrum, [(f, 1e-8) for f in frequencies(high=1e9)])
    write(transimpedance, [(f, 1000.0) for f in frequencies()])
    with pytest.raises(MeasureError):
        noise.main(["--file", str(spectrum), "--zt-file", str(transimpedance)])


def test_missing_file_fails(tmp_path):
    assert run(noise.main, ["--file", str(tmp_path / "none.txt"),
                            "--zt-file", str(tmp_path / "none2.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    spectrum = tmp_path / "noise_spectrum.txt"
    transimpedance = tmp_path / "zt_ac.txt"
    write(transimpedance, [(f, 1000.0) for f in frequencies()])
    spectrum.write_text(" 1e6 1e-8 \n 2e6 nan \n")
    with pytest.raises(MeasureError):
        noise.main(["--file", str(spectrum), "--zt-file", str(transimpedance)])

# ============================================================================
# test_offset_spread.py    Known-answer tests of the offset spread record
# ============================================================================
import math

import pytest

from measure import MeasureError
from measure import offset_spread

STEP = 1e-9
LSB = 1e-3
HIGH = 1.2


def search(before, threshold):
    """Codes and decisions of a six-bit search on an ideal DAC."""
    code, trials = 32, []
    for bit in range(5, -1, -1):
        code |= 1 << bit
        level = before - (code - 32) * LSB
        keep = level > threshold
        trials.append((code, keep))
        if not keep:
            code &= ~(1 << bit)
    return trials, code


def write_sample(folder, before, threshold, log="ngspice done\n"):
    """A wake run: strobes from 330 ns every 80 ns, each code 60 ns ahead."""
    trials, final_code = search(before, threshold)
    folder.mkdir(parents=True)
    strobes = [330e-9 + 80e-9 * k for k in range(6)]
    wave, code_rows = [], []
    for step in range(1601):
        time = step * STEP
        code, comp = 32, 0
        for index, (trial_code, keep) in enumerate(trials):
            if time >= strobes[index] - 60e-9:
                code = trial_code
            if time >= strobes[index] + 1e-9:
                comp = keep
        if time >= strobes[-1] + 20e-9:
            code = final_code
        diff = before - (code - 32) * LSB
        ready = HIGH if time >= 860e-9 else 0.0
        strobe = HIGH if any(edge <= time < edge + 10e-9 for edge in strobes) else 0.0
        wave.append("%.8e %.8e %.8e %.8e %.8e %.8e %.8e %.8e"
                    % (time, 0.9 + diff / 2, time, 0.9 - diff / 2, time, ready, time, strobe))
        fields = [time, HIGH * comp]
        for bit in range(6):
            fields += [time, HIGH * ((code >> bit) & 1)]
        code_rows.append(" ".join("%.8e" % value for value in fields))
    (folder / "wake_wave.txt").write_text("\n".join(wave) + "\n")
    (folder / "wake_code.txt").write_text("\n".join(code_rows) + "\n")
    (folder / "run.log").write_text(log)
    return final_code


def run_folder(tmp_path, name="tt"):
    return tmp_path / name / "spec" / "wake"


def test_known_search(tmp_path):
    code = write_sample(run_folder(tmp_path) / "tt_sample_1", 5.3e-3, -2.0e-3)
    assert code == 39
    figures = offset_spread.sample(run_folder(tmp_path) / "tt_sample_1", 100e-9)
    assert figures["code"] == 39
    assert figures["ideal"] == 37
    assert figures["before_mv"] == pytest.approx(5.3, abs=0.01)
    assert figures["after_mv"] == pytest.approx(-1.7, abs=0.01)
    assert figures["lsb_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["below_mv"] < -2.0 < figures["above_mv"]
    assert figures["consistent"]


# Ends 0.4 mV above the threshold from 3.4 mV and 0.8 mV from -20.2 mV
@pytest.mark.parametrize("first, second", [(3.4e-3, -20.2e-3), (-20.2e-3, 3.4e-3)])
def test_worst_in_either_order(tmp_path, first, second):
    write_sample(run_folder(tmp_path) / "tt_sample_1", first, 0.0)
    write_sample(run_folder(tmp_path) / "tt_sample_2", second, 0.0)
    lines, failed = offset_spread.report([tmp_path / "tt"], 100e-9)
    text = "\n".join(lines)
    assert failed == 0
    assert "offset_worst_mv = 0.800" in text
    assert "worst at tt sample %d" % (2 if first > 0 else 1) in text
    assert "offset_rms_mv = %.3f" % math.sqrt((0.4 ** 2 + 0.8 ** 2) / 2) in text


def test_time_reversal_is_a_failure(tmp_path):
    write_sample(run_folder(tmp_path) / "tt_sample_1", 3.4e-3, 0.0)
    write_sample(run_folder(tmp_path) / "tt_sample_2", 3.4e-3, 0.0,
                 log="Error: time reversal (1e-07->9e-08) in Icarus Shim VPI!\n")
    lines, failed = offset_spread.report([tmp_path / "tt"], 100e-9)
    assert failed == 1
    assert any("tt sample 2" in line and "time reversal" in line for line in lines)


def test_missing_and_garbled_samples_fail(tmp_path):
    folder = run_folder(tmp_path) / "tt_sample_1"
    write_sample(folder, 3.4e-3, 0.0)
    (folder / "wake_code.txt").unlink()
    garbled = run_folder(tmp_path) / "tt_sample_2"
    write_sample(garbled, 3.4e-3, 0.0)
    text = (garbled / "wake_wave.txt").read_text().splitlines()
    text[400] = text[400][:20]
    (garbled / "wake_wave.txt").write_text("\n".join(text) + "\n")
    lines, failed = offset_spread.report([tmp_path / "tt"], 100e-9)
    assert failed == 2


def test_no_samples_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    assert offset_spread.main([str(tmp_path / "tt")]) == 1

# ============================================================================
# test_offset_lit.py    Known-answer tests of the lit offset record
# ============================================================================
import pytest

from measure import MeasureError
from measure import offset_lit


def log_text(dark, lit, decay=0.6, extra=""):
    return ("ready_ns = 776.2\n"
            "light_decay = %g\n"
            "dark_mv = %g\n"
            "lit_settled_mv = %g\n"
            "lit_shift_mv = %g\n%s" % (decay, dark, lit, abs(lit - dark), extra))


def write_run(root, corner, samples):
    for number, text in samples.items():
        folder = root / "spec" / "system" / ("%s_sample_%d" % (corner, number))
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "run.log").write_text(text)
    return root


# ----------------------------------------------------------------------------
# Figures and scaling
# ----------------------------------------------------------------------------
def test_figures_read():
    figures = offset_lit.figures_of(log_text(0.5, 2.5), "here")
    assert figures["dark_mv"] == 0.5
    assert figures["lit_settled_mv"] == 2.5
    assert figures["lit_shift_mv"] == 2.0


def test_scaled_offset_known_answer():
    # 2 mV of shift at 50 uA is 8 mV at 200 uA, on top of the dark offset
    figures = {"dark_mv": -1.0, "lit_settled_mv": 1.0}
    assert offset_lit.scaled_mv(figures, 200.0) == pytest.approx(7.0)
    assert offset_lit.scaled_mv(figures, 50.0) == pytest.approx(1.0)
    # A negative shift keeps its sign
    figures = {"dark_mv": 1.0, "lit_settled_mv": -1.0}
    assert offset_lit.scaled_mv(figures, 200.0) == pytest.approx(-7.0)


@pytest.mark.parametrize("values", [[(3.0, "a"), (-7.0, "b")], [(-7.0, "b"), (3.0, "a")]])
def test_worst_in_both_orders(values):
    assert offset_lit.worst(values) == (7.0, "b")


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="lit_settled_mv"):
        offset_lit.figures_of("dark_mv = 0.5\nlit_shift_mv = 1\nlight_decay = 0.5\n", "here")


def test_garbled_figure_fails():
    with pytest.raises(MeasureError, match="not a number"):
        offset_lit.figures_of(log_text(0.5, 2.5).replace("dark_mv = 0.5", "dark_mv = 0.5x"), "here")


def test_voided_run_fails():
    with pytest.raises(MeasureError, match="timestep too small"):
        offset_lit.figures_of(log_text(0.5, 2.5, extra="doAnalyses: timestep too small\n"), "here")


@pytest.mark.parametrize("decay", [-0.2, 0.99])
def test_response_without_decay_fails(decay):
    with pytest.raises(MeasureError, match="does not decay"):
        offset_lit.figures_of(log_text(0.5, 2.5, decay=decay), "here")


# ----------------------------------------------------------------------------
# Whole record
# ----------------------------------------------------------------------------
def test_report_worst_and_limit(tmp_path):
    write_run(tmp_path / "ss_cold", "ss_cold", {1: log_text(0.5, 2.5), 2: log_text(-5.0, -8.0)})
    write_run(tmp_path / "tt", "tt", {1: log_text(9.0, 10.5)})
    lines, failed = offset_lit.report([tmp_path / "ss_cold", tmp_path / "tt"], 200.0)
    text = "\n".join(lines)
    assert "samples = 3" in text
    assert "lit_worst_mv = 10.500" in text
    assert "worst at tt sample 1" in text
    # ss_cold sample 2: -5 + 4 x (-3) = -17 mV, the worst at 200 uA
    assert "lit_200_worst_mv = 17.000" in text
    assert "worst at 200 uA at ss_cold sample 2" in text
    assert failed == 1 and "failures = 1" in text


def test_report_counts_a_missing_log(tmp_path):
    write_run(tmp_path / "tt", "tt", {1: log_text(0.5, 2.5), 2: None})
    lines, failed = offset_lit.report([tmp_path / "tt"], 200.0)
    assert failed == 1
    assert any("tt sample 2" in line and "no run.log" in line for line in lines)


def test_report_without_samples_fails(tmp_path):
    (tmp_path / "spec" / "system").mkdir(parents=True)
    with pytest.raises(MeasureError, match="no system samples"):
        offset_lit.report([tmp_path], 200.0)
    with pytest.raises(MeasureError, match="no spec/system"):
        offset_lit.report([tmp_path / "absent"], 200.0)

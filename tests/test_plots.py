# ============================================================================
# test_plots.py    Readers of the datasheet plots' records
# ============================================================================
import pytest

from tools.plots import InputError, model_rs_sweep, offset_draws, transistor_rs_sweep


def test_model_rs_sweep_sorted(tmp_path):
    path = tmp_path / "model_rs_sweep.txt"
    path.write_text("# rs_ohm bw_ghz\n4 3.2\n0 4.1\n\n2 3.7\n")
    assert model_rs_sweep(path) == [(0, 4.1), (2, 3.7), (4, 3.2)]


@pytest.mark.parametrize("text", ["0 4.1\n2\n", "0 4.1\n2 3.7 1\n", "0 4.1\n2 fast\n",
                                  "0 4.1\n2 nan\n", "# nothing\n0 4.1\n"])
def test_model_rs_sweep_garbled(tmp_path, text):
    path = tmp_path / "model_rs_sweep.txt"
    path.write_text(text)
    with pytest.raises(InputError):
        model_rs_sweep(path)


def test_model_rs_sweep_missing(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        model_rs_sweep(tmp_path / "model_rs_sweep.txt")


def test_transistor_rs_sweep(tmp_path):
    path = tmp_path / "rs_sweep.txt"
    path.write_text("# make rs-sweep: ...\n"
                    "ac tt rs=2.0: zt100=58.2, f3db=3.5e+09, bw_ghz=3.5, peaking_db=0\n"
                    "ac tt rs=0.0: zt100=58.2, f3db=3.9e+09, bw_ghz=3.9, peaking_db=0\n"
                    "row bandwidth, missed: 3.5 GHz\n")
    assert transistor_rs_sweep(path) == [(0.0, 3.9), (2.0, 3.5)]


def test_transistor_rs_sweep_empty(tmp_path):
    path = tmp_path / "rs_sweep.txt"
    path.write_text("# make rs-sweep: ...\n")
    with pytest.raises(InputError):
        transistor_rs_sweep(path)


def test_offset_draws(tmp_path):
    path = tmp_path / "offset_draws.csv"
    path.write_text("draw,before_mv,after_mv,code\n1,-7.5,0.4,25\n2,3.0,-1.2,35\n")
    assert offset_draws(path) == ([-7.5, 3.0], [0.4, -1.2])


@pytest.mark.parametrize("text", ["draw,after_mv,before_mv,code\n1,0.4,-7.5,25\n",
                                  "draw,before_mv,after_mv,code\n1,-7.5,0.4\n",
                                  "draw,before_mv,after_mv,code\n1,-7.5,x,25\n",
                                  "draw,before_mv,after_mv,code\n", ""])
def test_offset_draws_garbled(tmp_path, text):
    path = tmp_path / "offset_draws.csv"
    path.write_text(text)
    with pytest.raises(InputError):
        offset_draws(path)


def test_offset_draws_missing(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        offset_draws(tmp_path / "offset_draws.csv")

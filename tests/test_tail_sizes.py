# ============================================================================
# test_tail_sizes.py    Tail copies and replicas against the tails
# ============================================================================
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GEOMETRY = ("w", "l", "ng", "ad", "as", "pd", "ps")

# tail, its file, its copy in the bias bench, its replica in the bias cell
TAILS = [
    ("XMT1", "spice/core.spice", "xcopy1", "XR1T"),
    ("XMT2", "spice/core.spice", "xcopy2", "XR2T"),
    ("XMTB", "spice/out_buffer.spice", "xcopyb", "XRBT"),
]


def read_lines(path, root):
    """SPICE lines of a file with continuations joined."""
    lines = []
    with open(os.path.join(root, path)) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def device(path, name, root=ROOT):
    """Model and size parameters of the one MOS instance called name."""
    found = [line for line in read_lines(path, root)
             if line.split() and line.split()[0] == name]
    if len(found) != 1:
        raise LookupError("%s: %d lines for %s" % (path, len(found), name))
    fields = found[0].split()
    params = dict(re.findall(r"(\w+)=(\S+)", found[0]))
    model = [field for field in fields[1:] if "=" not in field][-1]
    return model, {key: params.get(key, "1" if key == "ng" else None) for key in GEOMETRY}


def micro(value):
    """A SPICE width in um, such as 16u."""
    match = re.fullmatch(r"([0-9.]+)u", value)
    if not match:
        raise ValueError("unreadable size %r" % value)
    return float(match.group(1))


def finger(params):
    return micro(params["w"]) / int(params["ng"])


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
def test_device_reads_a_known_line(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\nXA d g s b sg13_lv_nmos w=48u l=0.5u ng=3\n"
                    "+ ad=9.1p as=9.5p pd=49u ps=50u\n")
    model, params = device("deck.sp", "XA", str(tmp_path))
    assert model == "sg13_lv_nmos"
    assert finger(params) == pytest.approx(16.0)
    assert params["ps"] == "50u"


def test_device_fails_on_a_missing_or_doubled_name(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("XA d g s b sg13_lv_nmos w=4u l=0.5u\n"
                    "XA d g s b sg13_lv_nmos w=4u l=0.5u\n")
    with pytest.raises(LookupError):
        device("deck.sp", "XA", str(tmp_path))
    with pytest.raises(LookupError):
        device("deck.sp", "XB", str(tmp_path))


def test_micro_rejects_garbled_sizes():
    assert micro("16u") == 16.0
    with pytest.raises(ValueError):
        micro("16 um")


# ----------------------------------------------------------------------------
# Project's sizes
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("tail, path, copy, replica", TAILS)
def test_bench_copy_equals_tail(tail, path, copy, replica):
    assert device("benches/bias.sp", copy) == device(path, tail)


@pytest.mark.parametrize("tail, path, copy, replica", TAILS)
def test_replica_has_the_tail_finger(tail, path, copy, replica):
    tail_model, tail_params = device(path, tail)
    model, params = device("spice/bias.spice", replica)
    assert model == tail_model
    assert params["l"] == tail_params["l"]
    assert finger(params) == pytest.approx(finger(tail_params))

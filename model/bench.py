#!/usr/bin/env python3
# ============================================================================
# bench.py    Model against transistors on the ac bench
# ============================================================================
"""Fits the model at signoff's corner, then runs the ac bench's deck twice:
on the transistors and on the model. Prints both figures and the model's
bandwidth error. Any failed simulation exits non-zero."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.fit import (ROOT, SimulationError, fit, header_lines, model_card,
                       read_values, run_ngspice)
from measure import MeasureError

AC_DECK = ROOT / "benches" / "ac.sp"
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURES = ["zt_dbohm", "bw_ghz", "peaking_db", "polarity"]


def ac_deck(name, model, extra=""):
    """The ac bench as it stands, with the analog top or the model."""
    text = AC_DECK.read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    if model:
        body = body.replace("%s/spice/afe.spice" % ROOT, "%s/model/afe_model.spice" % ROOT)
        cells = ".include model_card.spice\n"
    else:
        cells = ".include %s/%s\n" % (os.environ["PDK_ROOT"], STANDARD_CELLS)
    return name, "%s\n%s%s%s%s" % (title, header_lines(), cells, extra, body)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/model/run"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        params, quality, _ = fit(work)
        (work / "model_card.spice").write_text(model_card(params))
        reference = read_values(run_ngspice(ac_deck("reference.sp", False), work), FIGURES)
        model = read_values(run_ngspice(ac_deck("model.sp", True), work), FIGURES)
    except (SimulationError, MeasureError, KeyError) as error:
        print("model bench: %s" % error, file=sys.stderr)
        return 1

    for name in sorted(quality):
        print("fit_error_%s = %.4f" % (name, quality[name]))
    print("zt_dbohm = %.3f" % reference["zt_dbohm"])
    print("bw_ghz = %.4f" % reference["bw_ghz"])
    print("model_zt_dbohm = %.3f" % model["zt_dbohm"])
    print("model_bw_ghz = %.4f" % model["bw_ghz"])
    print("zt_error_db = %.3f" % abs(model["zt_dbohm"] - reference["zt_dbohm"]))
    print("bw_error_pct = %.2f" % (100 * abs(model["bw_ghz"] / reference["bw_ghz"] - 1)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

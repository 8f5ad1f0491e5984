#!/usr/bin/env python3
# ============================================================================
# rs_sweep.py    Model bandwidth against photodiode series resistance
# ============================================================================
"""Fits the model at signoff's corner and runs the ac bench's deck on the
model for each series resistance. Prints 'rs_ohm bw_ghz' rows."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.bench import FIGURES, ac_deck
from model.fit import ROOT, SimulationError, fit, model_card, read_values, run_ngspice
from measure import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rs", default="0,1,2,3,4,5,6,7,8,9,10")
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR", "build/model/rs_sweep"))
    work.mkdir(parents=True, exist_ok=True)
    fixture = (ROOT / "benches" / "fixture.spice").read_text()
    if ".param rs = 2\n" not in fixture:
        print("model rs sweep: no '.param rs = 2' line in benches/fixture.spice", file=sys.stderr)
        return 1

    rows = []
    try:
        params, _, _ = fit(work)
        (work / "model_card.spice").write_text(model_card(params))
        for value in [float(text) for text in args.rs.split(",")]:
            copy = work / ("fixture_rs%g.spice" % value)
            copy.write_text(fixture.replace(".param rs = 2\n", ".param rs = %g\n" % value))
            name, text = ac_deck("model_rs%g.sp" % value, True)
            text = text.replace("%s/benches/fixture.spice" % ROOT, str(copy))
            figures = read_values(run_ngspice((name, text), work), FIGURES)
            rows.append((value, figures["bw_ghz"]))
    except (SimulationError, MeasureError) as error:
        print("model rs sweep: %s" % error, file=sys.stderr)
        return 1

    print("# rs_ohm bw_ghz (model, corner %s)" % os.environ.get("SIGNOFF_CORNER", "unknown"))
    for value, bandwidth in rows:
        print("%g %.4f" % (value, bandwidth))
    print("bw_rs0_ghz = %.4f" % rows[0][1])
    print("bw_rs10_ghz = %.4f" % rows[-1][1])
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# gmid.py    gm/ID and standard-cell delay tables from ngspice
# ============================================================================
"""Writes build/tables/gmid_<device>_l<L>.csv and build/tables/cells_tt.csv.

Usage: python3 tools/gmid.py [--out build/tables] [--corner tt]
"""
import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(PDK, "libs.tech", "ngspice", "models")
STDCELL = os.path.join(PDK, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
SPICEINIT = os.path.join(PDK, "libs.tech", "ngspice", ".spiceinit")

LENGTHS_UM = (0.13, 0.26, 0.5, 1.0)
WIDTH_UM = 10.0
VDS = 0.6
STEP = 0.01

# Operating-point quantities read from the PSP instance
QUANTITIES = ("ids", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cjd", "cdb")
COLUMNS = ("vgs", "id_ua_per_um", "gm_id", "ft_ghz", "gds_us_per_um", "gmb_gm",
           "cgs_ff_per_um", "cgd_ff_per_um", "cdb_ff_per_um")

# Interface cells and their loads
CELLS = ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_buf_8")
LOADS_FF = (5, 20, 100, 500)


def ngspice(deck, folder):
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    shutil.copy(SPICEINIT, os.path.join(folder, ".spiceinit"))
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "error" in result.stdout.lower().replace("errors: 0", ""):
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise RuntimeError("ngspice failed in " + folder)
    return result.stdout


def read_columns(path, count):
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            values = [float(x) for x in fields]
            # wrdata repeats the scale before every vector
            rows.append(values[1::2][:count] if len(values) == 2 * count else values)
    if not rows:
        raise RuntimeError("empty table " + path)
    return rows


def sweep(device, length, corner, folder):
    polarity = -1.0 if "pmos" in device else 1.0
    inst = "n.xm1.n" + device
    saves = " ".join("@%s[%s]" % (inst, q) for q in QUANTITIES)
    deck = f"""gm/ID sweep {device} L={length}u
.lib {MODELS}/cornerMOSlv.lib mos_{corner}
.option num_threads=1
vd d 0 {polarity * VDS}
vg g 0 0
xm1 d g 0 0 {device} w={WIDTH_UM}u l={length}u ng=1 ad={WIDTH_UM * 0.34}p as={WIDTH_UM * 0.34}p pd={2 * WIDTH_UM + 0.68}u ps={2 * WIDTH_UM + 0.68}u
.control
save {saves}
dc vg 0 {polarity * 1.2} {polarity * STEP}
wrdata table.txt {saves}
.endc
.end
"""
    ngspice(deck, folder)
    rows = read_columns(os.path.join(folder, "table.txt"), len(QUANTITIES))
    table = []
    for index, values in enumerate(rows):
        data = dict(zip(QUANTITIES, values))
        ids = abs(data["ids"])
        vgs = index * STEP
        if ids < 1e-9 * WIDTH_UM:
            continue
        gm = abs(data["gm"])
        cgs = abs(data["cgs"]) + abs(data["cgsol"])
        cgd = abs(data["cgd"]) + abs(data["cgdol"])
        cgg = abs(data["cgg"]) + abs(data["cgsol"]) + abs(data["cgdol"])
        cdb = abs(data["cjd"]) + abs(data["cdb"])
        table.append((vgs, ids / WIDTH_UM * 1e6, gm / ids,
                      gm / (2 * math.pi * cgg) / 1e9,
                      abs(data["gds"]) / WIDTH_UM * 1e6, abs(data["gmb"]) / gm,
                      cgs / WIDTH_UM * 1e15, cgd / WIDTH_UM * 1e15, cdb / WIDTH_UM * 1e15))
    return table


def cell_delays(corner, vdd, folder):
    lines = [f"standard-cell delays at {corner}",
             f".lib {MODELS}/cornerMOSlv.lib mos_{corner}",
             f".include {STDCELL}",
             ".option num_threads=1",
             f"vdd vdd 0 {vdd}",
             f"vin a 0 pulse(0 {vdd} 100p 50p 50p 3n 6n)"]
    probes = []
    for cell in CELLS:
        for load in LOADS_FF:
            node = f"y_{cell}_{load}"
            lines.append(f"x_{cell}_{load} {node} a vdd 0 {cell}")
            lines.append(f"c_{cell}_{load} {node} 0 {load}f")
            probes.append((cell, load, node))
    lines.append(".tran 1p 6.2n")
    lines.append(".control")
    lines.append("run")
    inverting = {cell: cell.startswith("sg13g2_inv") for cell in CELLS}
    for cell, load, node in probes:
        edge_out_rise = "fall" if inverting[cell] else "rise"
        edge_out_fall = "rise" if inverting[cell] else "fall"
        half = vdd / 2
        lines.append(f"meas tran r_{node} trig v(a) val={half} rise=1 targ v({node}) val={half} {edge_out_rise}=1")
        lines.append(f"meas tran f_{node} trig v(a) val={half} fall=1 targ v({node}) val={half} {edge_out_fall}=1")
        lines.append(f'echo "{cell} {load} $&r_{node} $&f_{node}" >> delays.txt')
    lines += [".endc", ".end", ""]
    ngspice("\n".join(lines), folder)
    rows = []
    with open(os.path.join(folder, "delays.txt")) as handle:
        for line in handle:
            cell, load, rise, fall = line.split()
            rows.append((cell, int(load), float(rise) * 1e12, float(fall) * 1e12))
    if len(rows) != len(probes):
        raise RuntimeError("missing cell delays")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    vdd = {"tt": 1.2, "ss": 1.08, "ff": 1.32}[args.corner]

    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        for length in LENGTHS_UM:
            with tempfile.TemporaryDirectory() as folder:
                table = sweep(device, length, args.corner, folder)
            name = os.path.join(args.out, f"gmid_{device}_l{length:g}_{args.corner}.csv")
            with open(name, "w") as handle:
                handle.write(f"# generated by tools/gmid.py: {device} L={length} um, |VDS|={VDS} V, {args.corner}, 27 C\n")
                handle.write(",".join(COLUMNS) + "\n")
                for row in table:
                    handle.write(",".join("%.4g" % x for x in row) + "\n")
            print("wrote", name)

    with tempfile.TemporaryDirectory() as folder:
        rows = cell_delays(args.corner, vdd, folder)
    name = os.path.join(args.out, f"cells_{args.corner}.csv")
    with open(name, "w") as handle:
        handle.write(f"# generated by tools/gmid.py: 50 ps input edges, {vdd} V, {args.corner}, 27 C\n")
        handle.write("cell,load_ff,rise_ps,fall_ps\n")
        for row in rows:
            handle.write("%s,%d,%.1f,%.1f\n" % row)
    print("wrote", name)


if __name__ == "__main__":
    main()

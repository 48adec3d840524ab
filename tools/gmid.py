#!/usr/bin/env python3
"""gm/ID design tables for sg13_hv MOS and npn13G2 at the project's three corners."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "gmid"

CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", temp=27, vdd=3.3),
    "slow_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", temp=-40, vdd=3.0),
    "fast_hot": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", temp=105, vdd=3.6),
}

LENGTHS = (0.5, 1.0, 2.0, 4.0)
WIDTH = 10.0
VDS = 1.0
VSB = 1.0
VCE = 0.8
GMID_ROWS = np.arange(5.0, 25.01, 2.5)
IC_ROWS = (1e-9, 4e-9, 10e-9, 30e-9, 40e-9, 100e-9, 140e-9, 300e-9, 1e-6, 3e-6, 10e-6)

# Table sets: name, model, heading
SETS = (
    ("n", "sg13_hv_nmos", f"sg13_hv_nmos, Vsb = 0, Vds = {VDS:g} V"),
    ("b", "sg13_hv_nmos", f"sg13_hv_nmos, Vsb = {VSB:g} V, Vds = {VDS:g} V"),
    ("p", "sg13_hv_pmos", f"sg13_hv_pmos, bulk at source, Vsd = {VDS:g} V"),
)
QUANTITIES = ("ids", "gm", "gds", "vdss", "cgg")


def junctions(width):
    """as, ad, ps, pd in metres for one finger, as the kit computes them for ng = 1."""
    ends = 0.34e-6
    area = width * ends
    perimeter = 2 * (width + ends)
    return f"as={area:.4g} ad={area:.4g} ps={perimeter:.4g} pd={perimeter:.4g}"


def deck(corner):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f"gm/ID tables, corner {corner['name']}"]
    for library, key in (("MOShv", "mos"), ("RES", "res"), ("CAP", "cap"), ("HBT", "hbt")):
        lines.append(f".lib {models}/corner{library}.lib {corner[key]}")
    lines += [f".temp {corner['temp']}", ".option reltol=1e-4", ""]

    # NMOS, source and bulk at ground
    lines += ["vg g 0 0", f"vdn dn 0 {VDS}"]

    # NMOS with source raised, bulk at ground
    lines += [f"vsb sb 0 {VSB}", "egb gb sb g 0 1", f"vdb db sb {VDS}"]

    # PMOS, gate and drain below the grounded source and bulk
    lines += ["egp gp 0 g 0 -1", f"vdp dp 0 {-VDS}"]

    size = f"w={WIDTH}u ng=1 {junctions(WIDTH * 1e-6)}"
    for index, length in enumerate(LENGTHS):
        lines.append(f"xn{index} dn g 0 0 sg13_hv_nmos l={length}u {size}")
        lines.append(f"xb{index} db gb sb 0 sg13_hv_nmos l={length}u {size}")
        lines.append(f"xp{index} dp gp 0 0 sg13_hv_pmos l={length}u {size}")

    # One npn13G2, collector held
    lines += ["vb base 0 0.5", f"vc coll 0 {VCE}", "xq coll base 0 0 npn13G2", ""]

    probes, names = [], []
    for prefix, model, _ in SETS:
        for index in range(len(LENGTHS)):
            for quantity in QUANTITIES:
                name = f"{prefix}{index}_{quantity}"
                probe = f"@n.x{prefix}{index}.n{model}[{quantity}]"
                probes.append(probe)
                names.append(f"let {name} = {probe}")
    vectors = " ".join(line.split()[1] for line in names)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(probes),
        f"dc vg 0 {corner['vdd']} 5m",
        *names,
        f"wrdata mos.txt {vectors}",
        "save i(vc) i(vb)",
        "dc vb 0.2 1.05 1m",
        "wrdata npn.txt i(vc) i(vb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        sys.exit("gmid: no OSDI models under $PDK_ROOT")
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi) + "set num_threads=1\n")


def simulate(name):
    corner = dict(CORNERS[name], name=name)
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("mos.txt", "npn.txt"):
        (folder / old).unlink(missing_ok=True)
    (folder / "gmid.sp").write_text(deck(corner))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(RUNS))
    result = subprocess.run(["ngspice", "-b", "gmid.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    (folder / "gmid.log").write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines()
           if line.lower().startswith(("error", "fatal")) or "aborted" in line or "too small" in line]
    if result.returncode or bad or not (folder / "npn.txt").exists():
        sys.exit(f"gmid: ngspice failed at {name}, see {folder / 'gmid.log'}: {bad[:3]}")
    return read(folder / "mos.txt"), read(folder / "npn.txt")


def read(path):
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        sys.exit(f"gmid: garbled output in {path}")
    return {name: data[:, column] for column, name in enumerate(header)}


def mos_table(data, prefix, index):
    """Rows at each gm/ID target, from the strong-inversion side of the gm/ID peak."""
    vgs = data["v-sweep"]
    ids = np.abs(data[f"{prefix}{index}_ids"])
    gm = np.abs(data[f"{prefix}{index}_gm"])
    gds = np.abs(data[f"{prefix}{index}_gds"])
    vdss = np.abs(data[f"{prefix}{index}_vdss"])
    cgg = np.abs(data[f"{prefix}{index}_cgg"])

    # Below a nanoamp per micron the sweep is in leakage, not in the channel
    usable = ids > 1e-9 * WIDTH
    gmid = np.where(usable, gm / np.maximum(ids, 1e-30), 0.0)
    peak = int(np.argmax(gmid))
    side = slice(peak, len(vgs))
    order = np.argsort(gmid[side])
    along = gmid[side][order]

    def at(values, target):
        return float(np.interp(target, along, values[side][order]))

    rows = []
    for target in GMID_ROWS:
        if target > along[-1] or target < along[0]:
            rows.append((target, None))
            continue
        current = at(ids, target)
        transconductance = target * current
        capacitance = at(cgg, target)
        rows.append((target, dict(
            id_w=current / WIDTH * 1e6,
            vgs=at(vgs, target),
            vdsat=at(vdss, target),
            gain=transconductance / at(gds, target),
            cgg_w=capacitance / WIDTH * 1e15,
            ft=transconductance / (2 * np.pi * capacitance) / 1e6,
        )))
    return rows, float(gmid[peak])


def npn_table(data):
    vbe = data["v-sweep"]
    collector = -data["i(vc)"]
    base = -data["i(vb)"]
    rising = np.maximum.accumulate(collector)
    keep = np.concatenate(([True], np.diff(rising) > 0))
    rows = []
    for current in IC_ROWS:
        if not rising[keep][0] <= current <= rising[keep][-1]:
            rows.append((current, None, None))
            continue
        log_ic = np.log(rising[keep])
        voltage = float(np.interp(np.log(current), log_ic, vbe[keep]))
        beta = float(current / np.interp(voltage, vbe, base))
        rows.append((current, voltage, beta))
    return rows


def engineering(value):
    for scale, unit in ((1e-6, "u"), (1e-9, "n")):
        if value >= scale:
            return f"{value / scale:g}{unit}A"
    return f"{value:g}A"


def format_corner(name, mos, npn):
    corner = CORNERS[name]
    out = [f"=== {name}: {corner['mos']}, {corner['hbt']}, {corner['temp']} C, {corner['vdd']} V ===", ""]
    for prefix, _, heading in SETS:
        out.append(f"{heading}, W = {WIDTH:g} um")
        out.append(f"{'L um':>5} {'gm/ID':>6} {'ID/W uA/um':>11} {'|Vgs| V':>8} {'Vdsat V':>8} "
                   f"{'gm/gds':>7} {'Cgg/W fF/um':>12} {'fT MHz':>8}")
        for index, length in enumerate(LENGTHS):
            rows, peak = mos_table(mos, prefix, index)
            for target, row in rows:
                if row is None:
                    out.append(f"{length:5.1f} {target:6.1f} {'(above peak ' + format(peak, '.1f') + ')':>11}")
                    continue
                out.append(f"{length:5.1f} {target:6.1f} {row['id_w']:11.4g} {row['vgs']:8.3f} {row['vdsat']:8.3f} "
                           f"{row['gain']:7.1f} {row['cgg_w']:12.3f} {row['ft']:8.1f}")
            out.append("")
    out.append(f"npn13G2, Nx = 1, Vce = {VCE:g} V")
    out.append(f"{'Ic':>7} {'Vbe V':>7} {'beta':>7}")
    for current, voltage, beta in npn_table(npn):
        if voltage is None:
            out.append(f"{engineering(current):>7} {'-':>7}")
        else:
            out.append(f"{engineering(current):>7} {voltage:7.4f} {beta:7.1f}")
    out.append("")
    return out


def main():
    if "PDK_ROOT" not in os.environ:
        sys.exit("gmid: PDK_ROOT is not set")
    spiceinit()
    text = []
    for name in CORNERS:
        mos, npn = simulate(name)
        text += format_corner(name, mos, npn)
    report = "\n".join(text)
    (RUNS / "tables.txt").write_text(report + "\n")
    print(report)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice DC sweeps at the locked corners."""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "semicap_trim.limits.toml"
MODELS = "libs.tech/ngspice/models"
OSDI = "libs.tech/ngspice/osdi"

LENGTHS_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0, 4.0, 10.0]
WIDTH_UM = 10.0
VGS_STEP = 0.01
VDS_VT = 0.05
# constant-current threshold, per square
VT_CURRENT_A = {"nmos": 100e-9, "pmos": 40e-9}
QUANTITIES = ["ids", "gm", "gds", "cgg", "vth"]


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(pdk) / "ihp-sg13g2"
    if not (kit / MODELS / "cornerMOSlv.lib").is_file():
        raise RuntimeError(f"no sg13g2 MOS models under {kit}")
    return kit


def read_corners(path=LIMITS):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = data.get("corner")
    if not corners:
        raise ValueError(f"{path} has no [[corner]] entries")
    return {c["name"]: c for c in corners}


def device_name(kind, index):
    return f"n.xm{index}.n{'sg13_lv_' + kind}"


def sweep_deck(kind, corner, vds, kit, out_file):
    sign = 1.0 if kind == "nmos" else -1.0
    vdd = corner["vdd"]
    lines = [
        f"gm/ID sweep {kind} {corner['name']}",
        f".lib {kit / MODELS / 'cornerMOSlv.lib'} mos_{corner['process']}",
        f".temp {corner['temp']}",
        f"Vd d 0 {sign * vds}",
        "Vg g 0 0",
    ]
    for index, length in enumerate(LENGTHS_UM):
        area = WIDTH_UM * 0.5
        lines.append(
            f"XM{index} d g 0 0 sg13_lv_{kind} w={WIDTH_UM}u l={length}u "
            f"as={area}p ad={area}p ps={2 * WIDTH_UM + 1}u pd={2 * WIDTH_UM + 1}u"
        )
    saves = [f"@{device_name(kind, i)}[{q}]" for i in range(len(LENGTHS_UM)) for q in QUANTITIES]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"dc Vg 0 {sign * vdd} {sign * VGS_STEP}",
        f"wrdata {out_file} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_wrdata(text, expected):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise ValueError("empty sweep output")
    header, body = rows[0], rows[1:]
    if len(header) != expected + 1:
        raise ValueError(f"expected {expected + 1} columns, found {len(header)}")
    if not body:
        raise ValueError("sweep output has no data rows")
    columns = [[] for _ in header]
    for number, row in enumerate(body, start=2):
        if len(row) != len(header):
            raise ValueError(f"line {number}: {len(row)} fields, expected {len(header)}")
        for index, field in enumerate(row):
            value = float(field)
            if not math.isfinite(value):
                raise ValueError(f"line {number}: non-finite value {field}")
            columns[index].append(value)
    return header, columns


def run_sweep(kind, corner, vds, kit, workdir):
    out_file = Path(workdir) / f"{kind}_{corner['name']}_{vds:g}.dat"
    deck = Path(workdir) / f"{kind}_{corner['name']}_{vds:g}.sp"
    deck.write_text(sweep_deck(kind, corner, vds, kit, out_file))
    init = Path(workdir) / ".spiceinit"
    init.write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {kit / OSDI / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi"))
    )
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not out_file.is_file():
        raise RuntimeError(f"ngspice failed for {deck.name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    _, columns = parse_wrdata(out_file.read_text(), len(LENGTHS_UM) * len(QUANTITIES))
    return columns


def derive(vgs, ids, gm, gds, cgg, width_um):
    """Per-point sizing figures from model outputs; currents and voltages as magnitudes."""
    rows = []
    for v, i, g, o, c in zip(vgs, ids, gm, gds, cgg):
        i, g, o, c = abs(i), abs(g), abs(o), abs(c)
        if i <= 0 or c <= 0:
            continue
        rows.append(
            {
                "vgs": abs(v),
                "id_per_w": i / width_um,
                "gm_id": g / i,
                "gds_id": o / i,
                "intrinsic_gain": g / o if o > 0 else float("inf"),
                "ft_hz": g / (2 * math.pi * c),
            }
        )
    return rows


def constant_current_vt(vgs, ids, width_um, length_um, current_per_square):
    """Gate voltage where |ID| crosses current_per_square * W/L, by log-linear interpolation."""
    target = current_per_square * width_um / length_um
    points = [(abs(v), abs(i)) for v, i in zip(vgs, ids)]
    points.sort()
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if i0 <= target <= i1 and i0 > 0 and i1 > i0:
            fraction = (math.log(target) - math.log(i0)) / (math.log(i1) - math.log(i0))
            return v0 + fraction * (v1 - v0)
    raise ValueError(f"current never crosses {target:.3g} A in the sweep")


def build(out_dir, corner_names=None):
    kit = kit_root()
    corners = read_corners()
    names = corner_names or list(corners)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    table_rows, vt_rows = [], []
    with tempfile.TemporaryDirectory() as workdir:
        for name in names:
            corner = corners[name]
            for kind in ("nmos", "pmos"):
                sat = run_sweep(kind, corner, corner["vdd"] / 2, kit, workdir)
                lin = run_sweep(kind, corner, VDS_VT, kit, workdir)
                for index, length in enumerate(LENGTHS_UM):
                    base = 1 + index * len(QUANTITIES)
                    ids, gm, gds, cgg = (sat[base + k] for k in range(4))
                    for row in derive(sat[0], ids, gm, gds, cgg, WIDTH_UM):
                        table_rows.append({"device": kind, "corner": name, "l_um": length, **row})
                    lin_ids, lin_vth = lin[base], lin[base + 4]
                    model_vt = abs(lin_vth[len(lin_vth) // 2])
                    vt_rows.append(
                        {
                            "device": kind,
                            "corner": name,
                            "l_um": length,
                            "vt_cc": constant_current_vt(lin[0], lin_ids, WIDTH_UM, length, VT_CURRENT_A[kind]),
                            "vt_model": model_vt,
                        }
                    )
    write_csv(out_dir / "gmid.csv", table_rows)
    write_csv(out_dir / "vt.csv", vt_rows)
    return table_rows, vt_rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in row.items()})


def plot(table_rows, vt_rows, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    for kind, style in (("nmos", "-"), ("pmos", "--")):
        for length in (0.13, 0.5, 2.0):
            rows = [r for r in table_rows if r["device"] == kind and r["corner"] == "typical" and r["l_um"] == length]
            left.semilogx([r["id_per_w"] * 1e6 for r in rows], [r["gm_id"] for r in rows], style, label=f"{kind} L={length} um")
        for name in ("typical", "slow_cold"):
            rows = [r for r in vt_rows if r["device"] == kind and r["corner"] == name]
            right.semilogx([r["l_um"] for r in rows], [r["vt_cc"] for r in rows], style + "o", label=f"{kind} {name}")
    left.set_xlabel("ID/W (uA/um)")
    left.set_ylabel("gm/ID (1/V)")
    left.set_title("typical, |VDS| = VDD/2")
    left.legend(fontsize=7)
    left.grid(True, which="both", alpha=0.3)
    right.set_xlabel("L (um)")
    right.set_ylabel("|VT| (V), constant current")
    right.set_title(f"|VDS| = {VDS_VT} V")
    right.legend(fontsize=7)
    right.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gmid"))
    parser.add_argument("--corner", action="append", help="corner name (default: every locked corner)")
    parser.add_argument("--plot", help="write a PNG of gm/ID and VT against L")
    args = parser.parse_args(argv)
    table_rows, vt_rows = build(args.out, args.corner)
    if args.plot:
        plot(table_rows, vt_rows, args.plot)
    for row in vt_rows:
        if row["corner"] == "slow_cold":
            print(f"{row['device']} slow_cold L={row['l_um']} um VT={row['vt_cc']:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())

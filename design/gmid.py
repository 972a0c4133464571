#!/usr/bin/env python3
"""Sweep the kit's 1.8 V MOS at tt, 27 C and write gm/ID, ID/W and gm/gds against VGS."""

import argparse
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
WIDTH = 4.0
LENGTHS = {"nfet_01v8": [0.5, 1.0, 2.0], "pfet_01v8": [0.5, 1.0, 2.0]}
SETTINGS = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def deck(device, length, vds, data):
    model = f"sky130_fd_pr__{device}"
    sign = -1 if device.startswith("p") else 1
    area, perimeter = WIDTH * 0.29, 2 * (WIDTH + 0.29)
    inner = f"@m.xm1.m{model}"
    return f"""* gm/ID sweep {device} L={length}
.lib {MODELS} tt
.temp 27
XM1 d g 0 0 {model} W={WIDTH} L={length} nf=1 ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}
vd d 0 {sign * vds}
vg g 0 0
.control
set num_threads=1
save {inner}[id] {inner}[gm] {inner}[gds]
dc vg 0 {sign * 1.8} {sign * 0.005}
wrdata {data} {inner}[id] {inner}[gm] {inner}[gds]
.endc
.end
"""


def sweep(device, length, vds, folder):
    data = folder / f"{device}_{length}.dat"
    path = folder / f"{device}_{length}.sp"
    path.write_text(deck(device, length, vds, data))
    subprocess.run(["ngspice", "-b", str(path)], cwd=folder, check=True, capture_output=True)

    # wrdata repeats the sweep variable before every vector
    raw = np.loadtxt(data)
    vgs, current, gm, gds = np.abs(raw[:, 0]), np.abs(raw[:, 1]), raw[:, 3], raw[:, 5]
    keep = current > 1e-12
    return np.column_stack([vgs[keep], gm[keep] / current[keep], current[keep] / WIDTH, gm[keep] / gds[keep]])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--vds", type=float, default=0.9, help="drain-source voltage magnitude (V)")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        (folder / ".spiceinit").write_text(SETTINGS)
        os.environ["SPICE_USERINIT_DIR"] = str(folder)
        for device, lengths in LENGTHS.items():
            for length in lengths:
                table = sweep(device, length, args.vds, folder)
                name = out / f"{device}_L{length:g}.csv"
                np.savetxt(name, table, delimiter=",", fmt="%.6g", header="vgs_v,gm_id_per_v,id_w_a_per_um,gm_gds", comments="")
                print(f"{name}: {len(table)} points")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Sweep the kit's core devices in ngspice and store gm/ID tables in build/sizing."""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

OUT = Path(__file__).resolve().parent.parent / "build" / "sizing"
LENGTHS = [0.15, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 6.0, 8.0]
# the low-VT PMOS has no model below 0.35 um
SHORTEST = {"pfet_01v8_lvt": 0.35}
SOURCE_BIAS = [0.0, 0.5]
VDS = 0.5
WIDTH = 5.0
QUANTITIES = ["id", "gm", "gds", "vth", "vdsat", "cgg"]
DEVICES = {"nfet_01v8": "n", "nfet_01v8_lvt": "n", "pfet_01v8": "p", "pfet_01v8_lvt": "p"}


def lengths(device):
    return [length for length in LENGTHS if length >= SHORTEST.get(device, 0)]


def deck(corner, device):
    polarity = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    lines = [f"gm/ID sweep {device} {corner}", kit.header(corner)]
    lines.append(f"vd d 0 {sign * VDS}")
    lines.append("vg g 0 0")
    names = []
    for i, length in enumerate(lengths(device)):
        for j, vsb in enumerate(SOURCE_BIAS):
            name = f"m{i}{j}"
            diffusion = 0.29 * WIDTH
            lines.append(f"vb{i}{j} b{i}{j} 0 {-sign * vsb}")
            lines.append(
                f"x{name} d g 0 b{i}{j} sky130_fd_pr__{device} w={WIDTH} l={length} "
                f"ad={diffusion:.3f} as={diffusion:.3f} pd={2 * WIDTH + 0.58:.2f} ps={2 * WIDTH + 0.58:.2f}"
            )
            names.append(name)
    table = OUT / f"{device}_{corner}.dat"
    vectors = " ".join(
        f"@m.x{name}.msky130_fd_pr__{device}[{quantity}]" for name in names for quantity in QUANTITIES
    )
    lines += [
        ".control",
        "set num_threads=1",
        f"save v(g) {vectors}",
        f"dc vg 0 {sign * 1.5} {sign * 0.01}",
        "set wr_singlescale",
        f"wrdata {table} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", table


def run(corner, device):
    text, table = deck(corner, device)
    path = OUT / f"{device}_{corner}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    if result.returncode != 0 or not table.exists():
        raise RuntimeError(f"ngspice failed on {path}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    data = np.loadtxt(table)
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"non-finite values in {table}")
    vgs = np.abs(data[:, 0])
    columns = data[:, 1:].reshape(len(vgs), len(lengths(device)), len(SOURCE_BIAS), len(QUANTITIES))
    np.savez(
        OUT / f"{device}_{corner}.npz",
        vgs=vgs,
        lengths=np.array(lengths(device)),
        source_bias=np.array(SOURCE_BIAS),
        width=WIDTH,
        vds=VDS,
        **{q: np.abs(columns[..., k]) for k, q in enumerate(QUANTITIES)},
    )


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    corners = sys.argv[1:] or list(kit.CORNERS)
    for corner in corners:
        for device in DEVICES:
            run(corner, device)
            print(f"{device} {corner} done")


if __name__ == "__main__":
    main()

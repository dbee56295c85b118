#!/usr/bin/env python3
"""Sizes of postamp_cell from the gm/ID tables, and the FVF headroom window at every corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Device  # noqa: E402

IB = 0.5e-3
N = 2
VD = 0.1
VCM = 1.2
# bias current against tt, from the constant-gm reference (benches/bias.sp)
SCALE = {"tt": 1.0, "ss_cold": 0.70, "ss_hot": 0.93, "ff_cold": 1.03, "ff_hot": 1.42}

# devices: name, kit device, W, L, current at tt, source-to-body voltage
DEVICES = [
    ("XM1", "nfet_01v8", 162, 0.35, IB, 0.0),
    ("XM3", "nfet_01v8", 72, 0.35, IB, 0.0),
    ("XM7", "nfet_01v8", 144, 0.35, N * IB, 0.0),
    ("XM11", "nfet_01v8", 324, 0.35, N * IB, 0.0),
    ("XM5B", "pfet_01v8", 315, 0.35, IB, 0.0),
    ("XM9", "pfet_01v8_lvt", 720, 1.0, N * IB, 0.0),
    ("XMC1", "nfet_01v8_lvt", 6, 0.5, 50e-6, 0.5),
    ("XMC4", "pfet_01v8_lvt", 36, 1.0, 50e-6, 0.0),
]


def operating_point(device, corner, width, length, current, vsb):
    return Device(device, corner).at_density(current * SCALE[corner] / width, length, vsb)


def main():
    # device table at tt
    print("device  kit device      W      L     I (uA)  gm/ID  VGS    VDSAT  gm/gds  fT (GHz)")
    for name, device, width, length, current, vsb in DEVICES:
        point = operating_point(device, "tt", width, length, current, vsb)
        print(f"{name:7s} {device:14s} {width:6g} {length:5g} {current * 1e6:8.0f} {point['gm_id']:6.1f} "
              f"{point['vgs']:6.3f} {point['vdsat']:6.3f} {point['gm_gds']:7.1f} {point['ft_ghz']:8.2f}")

    # FVF window: M1 (body tied to Y) and M3 must both stay saturated with VY = VCM - VGS1
    print("\nFVF headroom at 1.2 V input, Vd = Ib Rd scaled with the bias current")
    print("corner    VGS1   VDSAT1  VGS3   VDSAT3  Vd     M1 margin  M3 margin")
    for corner in SCALE:
        m1 = operating_point("nfet_01v8", corner, 162, 0.35, IB, 0.0)
        m3 = operating_point("nfet_01v8", corner, 72, 0.35, IB, 0.0)
        drop = VD * SCALE[corner]
        vy = VCM - m1["vgs"]
        vx = m3["vgs"] + drop
        print(f"{corner:8s} {m1['vgs']:6.3f} {m1['vdsat']:7.3f} {m3['vgs']:6.3f} {m3['vdsat']:7.3f} {drop:6.3f} "
              f"{vx - vy - m1['vdsat']:9.3f} {vy - drop - m3['vdsat']:10.3f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Figures of the op bench, from the settled end of its transient."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.devices import by_device, headroom  # noqa: E402
from measure.harmonics import least_margin  # noqa: E402
from measure.wavefile import read_wrdata  # noqa: E402

CELLS = ("xdut.xcell1", "xdut.xcell2")
SIGNAL_PATH = ("xm1", "xm2", "xm3", "xm4", "xm7", "xm8", "xm11", "xm12", "xm5b", "xm6b", "xm9", "xm10")
FOLLOWERS = ("xm1", "xm2", "xm3", "xm4")
CMFB = ("xcmfb.xmc1", "xcmfb.xmc2", "xcmfb.xmc5")
PORTS = {"xdut.xcell1": (("inp", "inn"), ("xdut.midp", "xdut.midn")),
         "xdut.xcell2": (("xdut.midp", "xdut.midn"), ("outp", "outn"))}


def last(values):
    return values[-1:]


def main():
    waves = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "op.dat")
    devices = {path: {q: last(v) for q, v in quantities.items()} for path, quantities in by_device(waves).items()}

    margin, where = least_margin(headroom(devices, [f"{c}.{d}" for c in CELLS for d in SIGNAL_PATH]))
    print(f"vds_margin_mv = {1e3 * margin:.2f}")
    print(f"least margin in {where}")
    margin, where = least_margin(headroom(devices, [f"xdut.xcell2.{d}" for d in FOLLOWERS]))
    print(f"follower_margin_mv = {1e3 * margin:.2f}")
    margin, where = least_margin(headroom(devices, [f"{c}.{d}" for c in CELLS for d in CMFB]))
    print(f"cmfb_margin_mv = {1e3 * margin:.2f}")

    # offset servo: its tail sink's headroom and how far its trim pair is switched
    margin, _ = least_margin(headroom(devices, ["xdut.xbias.xms3"]))
    print(f"servo_tail_margin_mv = {1e3 * margin:.2f}")
    margin, where = least_margin(headroom(devices, ["xdut.xbias.xms1c", "xdut.xbias.xms2c"]))
    print(f"sink_margin_mv = {1e3 * margin:.2f}")
    trim = devices["xdut.xservo.xm2i"]["id"][0], devices["xdut.xservo.xm2d"]["id"][0]
    print(f"servo_trim_fraction = {abs(trim[0] - trim[1]) / (trim[0] + trim[1]):.3f}")

    # mirror drain voltages and output conductances
    skew = max(abs(devices[f"{c}.{out}"]["vds"][0] - devices[f"{c}.{ref}"]["vds"][0])
               for c in CELLS for out, ref in (("xm7", "xm3"), ("xm8", "xm4")))
    print(f"vds7_vds3_mv = {1e3 * skew:.2f}")
    for number, cell in enumerate(CELLS, start=1):
        for device in ("xm7", "xm8", "xm9", "xm10"):
            print(f"gds_cell{number}_{device[1:]}_us = {1e6 * devices[f'{cell}.{device}']['gds'][0]:.2f}")

    offset = waves["outp"][-1] - waves["outn"][-1]
    print(f"offset_mv = {1e3 * abs(offset):.2f}")
    print(f"offset_signed_mv = {1e3 * offset:.2f}")

    # common mode passed through each cell
    worst = 0.0
    for number, cell in enumerate(CELLS, start=1):
        (inp, inn), (outp, outn) = PORTS[cell]
        shift = (waves[outp][-1] + waves[outn][-1] - waves[inp][-1] - waves[inn][-1]) / 2
        print(f"cm_shift_cell{number}_mv = {1e3 * shift:.2f}")
        worst = max(worst, abs(shift))
    print(f"cm_error_mv = {1e3 * worst:.2f}")


if __name__ == "__main__":
    main()

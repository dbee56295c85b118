#!/usr/bin/env python3
"""Sizes of postamp_servo from the gm/ID tables (tt), with the loop and range estimates."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Device  # noqa: E402

# ib3 sink per corner and the transresistance from a +/-1 uA trim at midp/midn to the
# differential output, both from dev runs of the bias block and the two cells
SINK_UA = {"tt": 100.0, "ss_cold": 70.0, "ss_hot": 93.0, "ff_cold": 103.4, "ff_hot": 142.0}
RT_KOHM = {"tt": 2.10, "ss_cold": 2.34, "ss_hot": 2.38, "ff_cold": 1.80, "ff_hot": 1.84}
TAP_SHARE = 1 / 21          # two 2 um fingers per 40-finger Gm2 half
NEEDED_MV = 60.0

GM1_TAIL = 85e-9
GM2_HALF = 50e-6
SENSE_R = 500e3
CINT = 4.5e-12

nfet = Device("nfet_01v8", "tt")
nlvt = Device("nfet_01v8_lvt", "tt")
plvt = Device("pfet_01v8_lvt", "tt")


def show(name, device, width, length, current, note=""):
    # tables stop at L = 4; longer devices are looked up at L = 4 with the same W/L
    table_length = min(length, 4.0)
    density = current / (width * table_length / length)
    point = device.at_density(density, table_length)
    print(f"{name:6s} {device.name:14s} w={width:<5g} l={length:<4g} {current * 1e6:7.3f} uA  gm/ID {point['gm_id']:5.1f}  "
          f"VGS {point['vgs']:.3f}  VDSAT {point['vdsat']:.3f}  {note}")
    return point


print("devices at tt")
pair = show("XMA", nfet, 16, 20, GM1_TAIL / 2, "sense pair, weak inversion for gm/ID near 25")
load = show("XMLD", plvt, 2, 40, GM1_TAIL / 2, "two L = 20 in series")
gm2 = show("XM2I", nlvt, 80, 0.5, GM2_HALF, "Gm2 half, low VGS for the tail headroom at ss_cold")
show("XMCI", nlvt, 4, 0.15, GM2_HALF, "cascode on midp")
show("XMTI", nlvt, 4, 0.5, GM2_HALF / 20, "tap, two fingers of XM2I")
print(f"mirror mismatch is scaled by gm/ID of the load over the pair: {load['gm_id'] / pair['gm_id']:.2f}")

print()
gm1 = pair["gm_id"] * GM1_TAIL / 2
gm2_value = gm2["gm_id"] * GM2_HALF
rt = RT_KOHM["tt"] * 1e3
# with the capacitor across int and d1, int - d1 = gm1 v / (2 s C); each Gm2 side moves gm2/2
crossover = rt * gm1 * gm2_value / (8 * math.pi * CINT)
print(f"loop crossover at tt: RT {rt / 1e3:.2f} kohm x gm1 {gm1 * 1e6:.2f} uS x gm2 {gm2_value * 1e6:.0f} uS "
      f"/ (8 pi x {CINT * 1e12:.1f} pF) = {crossover / 1e3:.1f} kHz")
print(f"second pole, sense resistor into the pair's gates: 1 / (2 pi x {SENSE_R / 1e3:.0f} kohm x {1.27:.2f} pF) = "
      f"{1 / (2 * math.pi * SENSE_R * 1.27e-12) / 1e3:.0f} kHz (1.27 pF of gate from the op)")
print(f"sense load on an output: 0.7 kohm / {SENSE_R / 1e3:.0f} kohm = {100 * 700 / SENSE_R:.2f} %")

print()
print(f"trim range, full steering, after the taps ({100 * TAP_SHARE:.1f} %), against {NEEDED_MV:.0f} mV:")
for corner, sink in SINK_UA.items():
    per_side = sink * (1 - TAP_SHARE) / 2
    reach = per_side * RT_KOHM[corner]
    print(f"  {corner:8s} ib {sink:5.1f} uA, {per_side:5.1f} uA a side, {reach:5.1f} mV, margin {reach / NEEDED_MV:.2f}")

print()
added = SINK_UA["tt"] + 0.6 + 0.7 + 0.7 + GM1_TAIL * 1e6
print(f"supply added at tt: ib3 {SINK_UA['tt']:.0f} uA (taps and vcn branch included), XMPC 0.6, XMPN 0.7, XMNV 0.7, "
      f"Gm1 {GM1_TAIL * 1e6:.2f} = {added:.1f} uA")
print("the common-mode return (XMSP, XMSN) gives back to midp/midn what Gm2 sinks, and cell 1's loads carry that much less")

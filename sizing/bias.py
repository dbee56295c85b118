#!/usr/bin/env python3
"""Sizes of postamp_bias from the gm/ID tables (tt)."""

import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Device  # noqa: E402

IREF = 11e-6
SINK = 55e-6
K = 16
VDS_M1 = 0.25
VSD_M3 = 0.34

# threshold mismatch of the kit, V um (the models' sw_mm_vth0 values)
AVT_N = 3.356e-3
AVT_PLVT = 10.89e-3

# high_po body and head resistance, typical
SHEET = 325.0
HEAD = 345.8
RB_WIDTH = 1.41

nfet = Device("nfet_01v8", "tt")
plvt = Device("pfet_01v8_lvt", "tt")
pfet = Device("pfet_01v8", "tt")


def interpolate(device, density, length, vsb, key):
    """Table value at a current density, linear in VSB between the swept 0 and 0.5 V."""
    low = device.at_density(density, length, 0.0)[key]
    high = device.at_density(density, length, 0.5)[key]
    return low + (high - low) * vsb / 0.5


def gm_id(device, density, length):
    current = device._column("id", length, 0.0) / device.width
    ratio = device._column("gm", length, 0.0) / np.maximum(device._column("id", length, 0.0), 1e-18)
    usable = (current > 1e-12) & (device.vgs > 0.1)
    return float(np.interp(np.log(density), np.log(current[usable]), ratio[usable]))


def show(name, device, width, length, current, vsb=0.0, note=""):
    density = current / width
    print(
        f"{name:6s} {device.name:14s} w={width:<5g} l={length:<4g} {current * 1e6:5.1f} uA  "
        f"gm/ID {gm_id(device, density, length):5.1f}  VGS {interpolate(device, density, length, vsb, 'vgs'):.3f}  "
        f"VDSAT {interpolate(device, density, length, vsb, 'vdsat'):.3f}  {note}"
    )


# unit device, long so that the sinks match: current error g sigma(VT) falls as 1/L at a fixed gm/ID
W1, L1 = 12.0, 6.0
WP, LP = 30.0, 8.0
for length in (4.0, 6.0):
    point = nfet.at_gmid(10, length)
    print(f"XM1 at gm/ID 10 and l={length}: {point['id_per_um'] * 1e6:.2f} uA/um, W = {IREF / point['id_per_um']:.2f} um")
print(f"chosen w={W1} l={L1}")

# Rb from the loop, VGS1 = VGS2 + Iref Rb, with the body effect of XM2
def loop(resistance):
    drop = IREF * resistance
    return interpolate(nfet, IREF / W1, L1, 0.0, "vgs") - interpolate(nfet, IREF / (K * W1), L1, drop, "vgs") - drop

rb = brentq(loop, 1e3, 50e3)
unit_gm = gm_id(nfet, IREF / W1, L1) * IREF
length = (rb - HEAD / (RB_WIDTH + 0.156)) * RB_WIDTH / SHEET - 0.247
print(f"Rb {rb / 1e3:.2f} kohm from the tables ({1 / unit_gm / 1e3:.2f} kohm as 1/gm), VRB {IREF * rb * 1e3:.0f} mV, "
      f"high_po w={RB_WIDTH} l={length:.1f}")
print("  trimmed in simulation to l=60 (14.1 kohm) for 55 uA sinks at tt")

print()
show("XM1", nfet, W1, L1, IREF, note="unit")
show("XM2", nfet, K * W1, L1, IREF, IREF * rb, note=f"K = {K}")
show("XM1C", nfet, 5.0, 1.0, IREF, VDS_M1, note="W/L 5, for a low VGS")
show("XM3", plvt, WP, LP, IREF, note="mirror")
show("XM3C", plvt, 16.0, 1.0, IREF, VSD_M3, note="cascode")
show("XMS1", nfet, 5 * W1, L1, SINK, note="5 x XM1")
show("XMS1C", nfet, 25.0, 1.0, SINK, VDS_M1, note="5 x XM1C, so XMS1 sits at the VDS of XM1")
vdsat = interpolate(nfet, IREF / 5.0, 1.0, VDS_M1, "vdsat")
print(f"lowest sink pin voltage with its cascode saturated: {VDS_M1 + vdsat:.2f} V")

# spread of the sink current from threshold mismatch, first order
# A VT step d in the pair moves the reference by d / D, with D = VRb + 1/(gm/ID)2 - 1/(gm/ID)1. A mirror
# error e in XM3/XM4 moves the current in XM1 by e (VRb + 1/(gm/ID)2) / D.
print()
g1 = gm_id(nfet, IREF / W1, L1)
g2 = gm_id(nfet, IREF / (K * W1), L1)
gp = gm_id(plvt, IREF / WP, LP)
drop = IREF * rb
spread = drop + 1 / g2 - 1 / g1
sigma_1 = AVT_N / np.sqrt(W1 * L1)
sigma_2 = AVT_N / np.sqrt(K * W1 * L1)
sigma_sink = AVT_N / np.sqrt(5 * W1 * L1)
sigma_mirror = np.sqrt(2) * AVT_PLVT / np.sqrt(WP * LP)
terms = {
    "XM1, in the loop and against the sinks": sigma_1 * (1 / spread + g1),
    "XM2": sigma_2 / spread,
    "XM3/XM4 mirror": gp * sigma_mirror * (drop + 1 / g2) / spread,
    "one sink": sigma_sink * g1,
}
for name, value in terms.items():
    print(f"sigma of the sink current from {name}: {100 * value:.2f} %")
total = np.sqrt(sum(value**2 for value in terms.values()))
print(f"together {100 * total:.2f} % (D = {spread * 1e3:.0f} mV); the two cell sinks against each other "
      f"{100 * np.sqrt(2) * sigma_sink * g1:.2f} %")

print()
vnc = interpolate(nfet, IREF / 5.0, 1.0, VDS_M1, "vgs") + VDS_M1
density = brentq(lambda d: interpolate(nfet, d, 2.0, 0.0, "vgs") - vnc, 1e-7, 2e-5)
print(f"VNC = VGS(XM1C) + {VDS_M1} = {vnc:.3f} V: XMNC at 5 uA and l=2 runs at gm/ID {gm_id(nfet, density, 2.0):.1f}, "
      f"W = {IREF / 2 / density:.2f} um, chosen 0.5")
vsg = interpolate(plvt, IREF / 16.0, 1.0, VSD_M3, "vgs") + VSD_M3
density = brentq(lambda d: interpolate(plvt, d, 2.0, 0.0, "vgs") - vsg, 1e-7, 1e-5)
print(f"VDD - VPC = VSG(XM3C) + {VSD_M3} = {vsg:.3f} V: XMPC at 5 uA and l=2 runs at gm/ID {gm_id(plvt, density, 2.0):.1f}, "
      f"W = {IREF / 2 / density:.2f} um, chosen 0.75 at l=1.5 (0.34 V across XM3 in simulation)")

print()
strongest = lambda device, length: device._column("id", length, 0.0)[-1] / device.width
print(f"XMPU 0.42/10 pull-up at the table edge, VSG 1.5 V: about {strongest(pfet, 4.0) * 0.42 * 4 / 10 * 1e9:.0f} nA, "
      f"1 uA at 1.8 V in simulation, against {IREF / 4 * 1e6:.1f} uA in XMPD, a quarter of XM1")
print(f"XMSTART 0.42/2 kick at the table edge, VGS 1.5 V: about {strongest(nfet, 2.0) * 0.42 * 1e6:.1f} uA")

total = 2 * IREF + IREF + 2 * SINK + 2 * SINK
print(f"block current {total * 1e6:.0f} uA: core {2 * IREF * 1e6:.0f}, cascode gates {IREF * 1e6:.0f}, cell sinks {2 * SINK * 1e6:.0f}, servo sink {2 * SINK * 1e6:.0f}")

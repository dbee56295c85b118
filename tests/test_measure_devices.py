import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import devices  # noqa: E402
from measure.devices import Match, by_device, headroom  # noqa: E402
from measure.probe import NetlistError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

N = "@m.xdut.xcell1.xm3.msky130_fd_pr__nfet_01v8"
P = "@m.xdut.xcell1.xm9.msky130_fd_pr__pfet_01v8_lvt"


class DevicesTest(unittest.TestCase):
    def waves(self):
        return {"time": np.array([0.0, 1.0]), "v(outp)": np.array([1.2, 1.2]),
                f"{N}[vds]": np.array([0.40, 0.30]), f"{N}[vdsat]": np.array([0.15, 0.15]),
                f"{P}[vds]": np.array([-0.60, -0.50]), f"{P}[vdsat]": np.array([-0.21, -0.21])}

    def test_groups_by_instance(self):
        devices = by_device(self.waves())
        self.assertEqual(sorted(devices), ["xdut.xcell1.xm3", "xdut.xcell1.xm9"])
        self.assertEqual(sorted(devices["xdut.xcell1.xm9"]), ["vds", "vdsat"])

    def test_pmos_reads_as_magnitude(self):
        margins = headroom(by_device(self.waves()), ["xdut.xcell1.xm3", "xdut.xcell1.xm9"])
        np.testing.assert_allclose(margins["xdut.xcell1.xm3"], [0.25, 0.15])
        np.testing.assert_allclose(margins["xdut.xcell1.xm9"], [0.39, 0.29])

    def test_missing_device_or_quantity(self):
        devices = by_device(self.waves())
        with self.assertRaises(KeyError):
            headroom(devices, ["xdut.xcell2.xm3"])
        waves = self.waves()
        del waves[f"{P}[vdsat]"]
        with self.assertRaises(KeyError):
            headroom(by_device(waves), ["xdut.xcell1.xm9"])

    def test_no_device_vectors(self):
        with self.assertRaises(ValueError):
            by_device({"time": np.array([0.0]), "v(outp)": np.array([1.2])})


class LookupTest(unittest.TestCase):
    def setUp(self):
        self.schematic = devices.read_netlist(CASES / "lookup_schematic.spice")
        self.extracted = (CASES / "lookup_extracted.spice").read_text()

    def test_includes_put_in_place(self):
        self.assertIn("XMC mid mid vdd vdd", self.schematic)
        self.assertNotIn(".include", self.schematic)

    def test_flattened_as_extracted(self):
        found = {device.path: device for device in devices.flat_devices(self.schematic, "lookcell")}
        self.assertEqual(sorted(found), ["xload.xma", "xload.xmb", "xload.xmc", "xm1", "xm2", "xm3"])
        self.assertEqual(found["xload.xmb"], devices.Device("xload.xmb", "sky130_fd_pr__pfet_01v8", "outn", "xload_mid", "vdd", "vdd"))

    def test_renamed_and_turned_devices(self):
        matches = devices.match_devices(self.schematic, self.extracted, "lookcell")
        self.assertEqual(matches, {"xm1": Match("x2", False), "xm2": Match("x1", True), "xm3": Match("x4", False),
                                   "xload.xma": Match("x5", False), "xload.xmb": Match("x0", True),
                                   "xload.xmc": Match("x3", False)})
        self.assertEqual(devices.device_map(self.schematic, self.extracted, "LOOKCELL")["xm2"], "x1")
        same = devices.device_map(self.schematic, self.schematic, "lookcell")
        self.assertEqual(same, {path: path for path in same})
        self.assertEqual(len(same), 6)

    def test_missing_device_fails(self):
        dropped = "".join(line for line in self.extracted.splitlines(keepends=True) if not line.startswith("X4 "))
        for changed in (dropped,
                        self.extracted.replace("X2 outp inp tail", "X2 inp outp tail"),
                        self.extracted.replace("X4 tail bias vss vss", "X4 tail bias vss bias"),
                        self.extracted.replace("X3 xload_mid xload_mid vdd vdd sky130_fd_pr__pfet_01v8 ",
                                               "X3 xload_mid xload_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt "),
                        self.extracted.replace("xload_mid", "mid")):
            with self.subTest(changed=changed), self.assertRaisesRegex(NetlistError, "no match"):
                devices.match_devices(self.schematic, changed, "lookcell")

    def test_ambiguous_device_fails(self):
        doubled = self.extracted.replace("X5 outp", "X7 tail bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1\nX5 outp")
        with self.assertRaisesRegex(NetlistError, "xm3 .* matches x4, x7"):
            devices.match_devices(self.schematic, doubled, "lookcell")
        # a second tail beside XM3 would share its device
        parallel = self.schematic.replace("XLOAD outp", "XM4 vss bias tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4\nXLOAD outp")
        with self.assertRaisesRegex(NetlistError, "xm3 and xm4 all match x4"):
            devices.match_devices(parallel, self.extracted, "lookcell")

    def test_unreadable_names_fail(self):
        for changed in (self.extracted.replace("X1 tail inn outn vss", "X1 tail inn outn"),
                        self.extracted.replace(".subckt lookcell", ".subckt other"),
                        self.extracted.replace("X0 vdd", "X0.a vdd")):
            with self.subTest(changed=changed), self.assertRaises(NetlistError):
                devices.match_devices(self.schematic, changed, "lookcell")


class VectorTest(unittest.TestCase):
    N = "msky130_fd_pr__nfet_01v8"
    MAPS = {"xdut.xcell1": {"xm1": "x2", "xload.xmb": "x0"}}

    def test_vectors_renamed_under_their_instance(self):
        text = (f".save @m.xdut.xcell1.xm1.{self.N}[vds] @m.xdut.xcell2.xm1.{self.N}[vds]\n"
                f".save @m.xdut.xcell1.xload.xmb.{self.N}[gds] v(outp)\n")
        self.assertEqual(devices.renamed_vectors(text, self.MAPS),
                         f".save @m.xdut.xcell1.x2.{self.N}[vds] @m.xdut.xcell2.xm1.{self.N}[vds]\n"
                         f".save @m.xdut.xcell1.x0.{self.N}[gds] v(outp)\n")
        with self.assertRaisesRegex(NetlistError, "no device xm9"):
            devices.renamed_vectors(f".save @m.xdut.xcell1.xm9.{self.N}[vds]", self.MAPS)

    def test_turned_vds_negated_on_the_way_back(self):
        matches = {"xdut.xcell1": {"xm1": Match("x2", False), "xload.xmb": Match("x0", True)}}
        deck = (f".save @m.xdut.xcell1.xm1.{self.N}[vds] @m.xdut.xcell1.xload.xmb.{self.N}[vds]"
                f" @m.xdut.xcell1.xload.xmb.{self.N}[vdsat]")
        negated = devices.negated_vectors(deck, matches)
        self.assertEqual(negated, {f"@m.xdut.xcell1.xload.xmb.{self.N}[vds]"})
        with self.assertRaisesRegex(NetlistError, "vgs"):
            devices.negated_vectors(f"@m.xdut.xcell1.xload.xmb.{self.N}[vgs]", matches)

        back = {"xdut.xcell1": {"x2": "xm1", "x0": "xload.xmb"}}
        wrdata = (f" time @m.xdut.xcell1.x2.{self.N}[vds] @m.xdut.xcell1.x0.{self.N}[vds] @m.xdut.xcell1.x0.{self.N}[vdsat]\n"
                  " 1.0e-09  4.5e-01 -3.0e-01  1.2e-01\n"
                  " 2.0e-09  4.4e-01  2.0e-02  1.1e-01\n")
        self.assertEqual(devices.renamed_wrdata(wrdata, back, negated),
                         f"time @m.xdut.xcell1.xm1.{self.N}[vds] @m.xdut.xcell1.xload.xmb.{self.N}[vds]"
                         f" @m.xdut.xcell1.xload.xmb.{self.N}[vdsat]\n"
                         "1.0e-09 4.5e-01 3.0e-01 1.2e-01\n"
                         "2.0e-09 4.4e-01 -2.0e-02 1.1e-01\n")


if __name__ == "__main__":
    unittest.main()

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import devices, spice  # noqa: E402
from measure.noise import DUMMY, Block, NoiseError, cell_roles, contributions, grouped, label_for, read_printed  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROLES = {"xra": "RA", "xrb": "RB", "xm*": "switch"}

# The kit's devices stand in as plain elements under the kit's names, so the run needs no PDK.
DECK = """* divider of two 1 kohm resistors, its upper one extracted in two pieces
.subckt sky130_fd_pr__res_high_po a b body w=1 l=1
rbody a b {{100 * l}}
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
msky130_fd_pr__nfet_01v8 d g s b toymos w={{w * 1u}} l={{l * 1u}}
.ends
.model toymos nmos level=1 vto=0.5 kp=100u
.include {netlist}
VSIG in 0 dc 0 ac 1
VEN en 0 0
XDUT in out en 0 noisecell
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsig lin 1 10e6 10e6 1
print all > contributors.txt
.endc
.end
"""
# thermal noise of 1 kohm at 27 C
KILOHM = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3)


class DividerTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        deck = Path(cls.folder.name, "divider.sp")
        deck.write_text(DECK.format(netlist=CASES / "noise_extracted.spice"))
        spice.run_ngspice(deck)
        cls.values = read_printed(Path(cls.folder.name, "contributors.txt"))
        cls.schematic = devices.read_netlist(CASES / "noise_schematic.spice")
        cls.extracted = (CASES / "noise_extracted.spice").read_text()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_input_referred_by_schematic_resistor(self):
        found = contributions(self.values)
        self.assertEqual(found.frequency, 10e6)
        self.assertAlmostEqual(found.gain, 0.5, places=6)
        roles = cell_roles(self.schematic, self.extracted, "noisecell", ROLES)
        groups = dict(grouped(found.input_referred(), lambda path: label_for(path, [Block("xdut", "cell", roles)])))
        # each resistor alone, referred through the divider's gain of 0.5
        self.assertAlmostEqual(groups["cell, RA"] / KILOHM, 1, delta=0.002)
        self.assertAlmostEqual(groups["cell, RB"] / KILOHM, 1, delta=0.002)
        self.assertEqual(groups["cell, switch"], 0)

    def test_totals_only(self):
        found = contributions(self.values)
        self.assertEqual(sorted(found.output), [
            "xdut.x0.rbody", "xdut.x1.rbody", "xdut.x2.rbody", "xdut.x3.rbody",
            "xdut.x4.msky130_fd_pr__nfet_01v8", "xdut.x5.msky130_fd_pr__nfet_01v8"])

    def test_roles_through_pieces_and_dummies(self):
        roles = cell_roles(self.schematic, self.extracted, "noisecell", ROLES)
        self.assertEqual(roles, {"x0": "RA", "x1": "RA", "x2": "RB", "x3": DUMMY, "x4": "switch", "x5": DUMMY})

    def test_schematic_against_itself(self):
        roles = cell_roles(self.schematic, self.schematic, "noisecell", ROLES)
        self.assertEqual(roles, {"xra": "RA", "xrb": "RB", "xm1": "switch"})

    def test_device_without_role(self):
        with self.assertRaises(NoiseError):
            cell_roles(self.schematic, self.extracted, "noisecell", {"xra": "RA", "xm*": "switch"})

    def test_resistor_on_other_nets(self):
        changed = self.extracted.replace("X2 vss outp vss", "X2 vss inp vss")
        with self.assertRaises(NoiseError):
            cell_roles(self.schematic, changed, "noisecell", ROLES)

    def test_schematic_resistor_left_out(self):
        changed = self.extracted.replace("X2 vss outp vss sky130_fd_pr__res_high_po w=0.35 l=10\n", "")
        with self.assertRaises(NoiseError):
            cell_roles(self.schematic, changed, "noisecell", ROLES)

    def test_live_device_without_match(self):
        changed = self.extracted.replace("X5 vss vss vss vss", "X5 outp vss vss vss")
        with self.assertRaises(ValueError):
            cell_roles(self.schematic, changed, "noisecell", ROLES)


class ContributionsTest(unittest.TestCase):
    def values(self, **extra):
        values = {"frequency": 1e7, "inoise_spectrum": 2.5e-9, "onoise_r.x1.rbody": 3e-9, "onoise_r.x1.rbody_thermal": 3e-9,
                  "onoise.m.x2.mn": 4e-9, "onoise.m.x2.mn.id": 4e-9, "onoise_spectrum": 5e-9}
        values.update(extra)
        return values

    def test_known_sum(self):
        found = contributions(self.values())
        self.assertEqual(found.output, {"x1.rbody": 3e-9, "x2.mn": 4e-9})
        self.assertAlmostEqual(found.gain, 2.0)
        self.assertAlmostEqual(found.input_referred()["x2.mn"], 2e-9)

    def test_totals_that_do_not_add_up(self):
        values = self.values()
        del values["onoise.m.x2.mn"], values["onoise.m.x2.mn.id"]
        with self.assertRaises(NoiseError):
            contributions(values)
        with self.assertRaises(NoiseError):
            contributions(self.values(**{"onoise_r.x3.rbody": 3e-9}))

    def test_missing_vectors(self):
        values = self.values()
        del values["inoise_spectrum"]
        with self.assertRaises(NoiseError):
            contributions(values)
        with self.assertRaises(NoiseError):
            contributions({"frequency": 1e7, "inoise_spectrum": 1e-9, "onoise_spectrum": 1e-9})


class PrintedTest(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "printed.txt")
            path.write_text(text)
            return read_printed(path)

    def test_good(self):
        self.assertEqual(self.read("frequency = 1.000000e+07\nonoise_r.x1.rbody = 2.5e-09\n"),
                         {"frequency": 1e7, "onoise_r.x1.rbody": 2.5e-9})

    def test_garbled_or_missing(self):
        for text in ("", "frequency = \n", "frequency = 1e7\nfrequency = 2e7\n",
                     "Index   frequency   onoise_spectrum\n0   1e7   2e-9\n"):
            with self.assertRaises(NoiseError):
                self.read(text)
        with self.assertRaises(NoiseError):
            read_printed("/nonexistent/printed.txt")


class GroupTest(unittest.TestCase):
    def test_power_sum_largest_first(self):
        for densities in ({"a.x1": 3.0, "a.x2": 4.0, "b.x3": 1.0}, {"b.x3": 1.0, "a.x2": 4.0, "a.x1": 3.0}):
            self.assertEqual(grouped(densities, lambda path: path[0]), [("a", 5.0), ("b", 1.0)])

    def test_labels(self):
        blocks = [Block("xdut.xcell1", "cell 1", {"x3": "loads", "x3.xa": "inner"}), Block("xdut", "rest")]
        self.assertEqual(label_for("xdut.xcell1.x3.msky130_fd_pr__pfet_01v8", blocks), "cell 1, loads")
        self.assertEqual(label_for("xdut.xcell1.x3.xa.rbody", blocks), "cell 1, inner")
        self.assertEqual(label_for("xdut.xbias.xm1.mn", blocks), "rest")
        with self.assertRaises(NoiseError):
            label_for("xdut.xcell1.x30.mn", blocks)
        with self.assertRaises(NoiseError):
            label_for("xload.xl1.mn", blocks)


if __name__ == "__main__":
    unittest.main()

import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import datasheet  # noqa: E402
from measure.datasheet import DatasheetError, Point  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HEADER = "row,where,value,unit,netlist\n"


class Folder:
    """A run's output folder in a temporary directory, with the netlist of the drawn cell."""

    def __init__(self, netlist="lookcell.spice"):
        self.temporary = tempfile.TemporaryDirectory()
        self.path = Path(self.temporary.name)
        (self.path / "netlists").mkdir()
        (self.path / "netlists" / netlist).write_text("* lookcell\n")

    def values(self, text):
        path = self.path / "values.csv"
        path.write_text(text)
        return path


class ConfigTest(unittest.TestCase):
    def test_included_rows_first(self):
        config = datasheet.read_config(CASES / "datasheet.toml", ROOT)
        self.assertEqual([row.name for row in config.rows], ["gain", "model", "model_hd3", "flatness", "sink_match"])
        self.assertEqual(list(config.corners), ["tt", "ss_hot", "ff_cold"])
        self.assertEqual(config.drawn, ["lookcell"])
        self.assertEqual(datasheet.typical_corner(config), "tt")

    def test_missing_config(self):
        with self.assertRaises(DatasheetError):
            datasheet.read_config(CASES / "nothing.toml", ROOT)


class ValuesTest(unittest.TestCase):
    def setUp(self):
        self.config = datasheet.read_config(CASES / "datasheet.toml", ROOT)
        self.folder = Folder()

    def tearDown(self):
        self.folder.temporary.cleanup()

    def read(self, text):
        return datasheet.read_values(self.folder.values(HEADER + text), self.config)

    def test_points(self):
        values = self.read("gain,tt,18.0,dB,schematic\nflatness,tt temp=85 vdd=1.71,0.3,dB,schematic\n"
                           "gain,ss_hot sample 2,17.1,dB,schematic\n")
        self.assertEqual(values["gain"], [(Point("tt"), 18.0), (Point("ss_hot", (), 2), 17.1)])
        self.assertEqual(values["flatness"], [(Point("tt", (("temp", "85"), ("vdd", "1.71"))), 0.3)])

    def test_garbled(self):
        for text in ("gain,tt,abc,dB,schematic\n", "gain,tt,nan,dB,schematic\n", "gain,tt,18,V,schematic\n",
                     "gain,xx,18,dB,schematic\n", "gain,tt sample x,18,dB,schematic\n", "gain,tt vdd,18,dB,schematic\n",
                     "gain,tt,18,dB\n", "other,tt,18,dB,schematic\n", ""):
            with self.subTest(text=text), self.assertRaises(DatasheetError):
                self.read(text)
        with self.assertRaises(DatasheetError):
            datasheet.read_values(self.folder.values("row,value\ngain,18\n"), self.config)

    def test_missing(self):
        with self.assertRaises(DatasheetError):
            datasheet.read_values(self.folder.path / "none.csv", self.config)


class SummaryTest(unittest.TestCase):
    def setUp(self):
        self.config = datasheet.read_config(CASES / "datasheet.toml", ROOT)

    def entries(self, *pairs):
        return [(datasheet.parse_where(where, self.config.corners), value) for where, value in pairs]

    def test_least_and_greatest_in_both_orders(self):
        pairs = [("ss_hot", 17.5), ("tt", 18.0), ("ff_cold", 18.4)]
        for order in (pairs, pairs[::-1]):
            self.assertEqual(datasheet.summary(self.entries(*order), self.config), (17.5, 18.0, 18.4))

    def test_typical_at_nominal_supply_and_temperature(self):
        entries = self.entries(("tt temp=85 vdd=1.71", 0.3), ("tt temp=27 vdd=1.8", 0.1), ("tt temp=27 vdd=1.71", 0.2))
        self.assertEqual(datasheet.summary(entries, self.config), (0.1, 0.1, 0.3))
        entries = self.entries(("tt temp=85 vdd=1.71", 0.3), ("ss_hot", 0.2))
        self.assertEqual(datasheet.summary(entries, self.config), (0.2, None, 0.3))

    def test_typical_from_samples(self):
        entries = self.entries(("tt sample 1", 40.0), ("tt sample 2", 50.0), ("tt sample 3", 45.0), ("ss_hot sample 1", 30.0))
        self.assertEqual(datasheet.summary(entries, self.config), (30.0, 45.0, 50.0))
        self.assertEqual(datasheet.summary(entries + self.entries(("tt", 60.0)), self.config), (30.0, 60.0, 60.0))

    def test_conditions(self):
        every = self.entries(("ss_hot", 1), ("tt", 2), ("ff_cold", 3))
        self.assertEqual(datasheet.conditions(every, self.config), "every corner, 1.71 to 1.89 V, -40 to 85 °C")
        samples = self.entries(("tt sample 1", 1), ("tt sample 2", 2))
        self.assertEqual(datasheet.conditions(samples, self.config), "tt, 1.8 V, 27 °C, 2 mismatch samples")


class SourceTest(unittest.TestCase):
    def setUp(self):
        self.config = datasheet.read_config(CASES / "datasheet.toml", ROOT)
        self.rows = {row.name: row for row in self.config.rows}

    def source(self, row, netlist="lookcell.spice"):
        folder = Folder(netlist)
        try:
            return datasheet.source(self.rows[row], self.config, folder.path, ROOT)
        finally:
            folder.temporary.cleanup()

    def test_sources(self):
        self.assertEqual(self.source("gain"), "extracted")
        self.assertEqual(self.source("gain", "lookcell.schematic.spice"), "schematic")
        self.assertEqual(self.source("sink_match"), "schematic")
        self.assertEqual(self.source("model_hd3"), "model")
        self.assertEqual(self.source("model"), "extracted")

    def test_no_netlist(self):
        with self.assertRaises(DatasheetError):
            self.source("gain", "other.spice")


class TableTest(unittest.TestCase):
    def test_lines(self):
        config = datasheet.read_config(CASES / "datasheet.toml", ROOT)
        folder = Folder()
        try:
            values = datasheet.read_values(folder.values(HEADER + "gain,tt,18.0,dB,schematic\ngain,ss_hot,17.25,dB,schematic\n"), config)
            lines = datasheet.characteristics(config, values, folder.path, ROOT)
        finally:
            folder.temporary.cleanup()
        self.assertEqual(len(lines), 5)
        text = datasheet.table(lines)
        self.assertIn("   * - gain\n     - gain at 50 MHz\n     - 17.25\n     - 18\n     - 18\n     - dB\n", text)
        self.assertIn("   * - model_hd3\n     - HD3 of the model (stretch)\n     -\n", text)

    def test_replaced_between_markers(self):
        text = "Title\n\n.. begin generated table\nold\n.. end generated table\nafter\n"
        self.assertEqual(datasheet.replaced(text, "new\n"), "Title\n\n.. begin generated table\n\nnew\n\n.. end generated table\nafter\n")
        for broken in ("Title\n", ".. end generated table\n.. begin generated table\n",
                       ".. begin generated table\n.. begin generated table\n.. end generated table\n"):
            with self.assertRaises(DatasheetError):
                datasheet.replaced(broken, "new\n")


class Hd3TableTest(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "hd3_amplitude.dat")
            path.write_text(text)
            return datasheet.read_hd3_table(path)

    def test_case(self):
        sweep = datasheet.read_hd3_table(CASES / "hd3_amplitude.dat")
        np.testing.assert_array_equal(sweep["vout_mvppd"], [100, 200, 300, 400])
        self.assertEqual(sweep["model_dbc"][2], -53.01)
        self.assertTrue(np.isnan(sweep["transistors_dbc"][0]))
        self.assertEqual(sweep["transistors_dbc"][2], -53.63)

    def test_transistors_alone_and_out_of_order(self):
        sweep = self.read("vout_mvppd model_dbc transistors_dbc\n100 -70 nan\n200 -60 nan\n150 nan -66\n")
        np.testing.assert_array_equal(sweep["vout_mvppd"], [100, 150, 200])
        np.testing.assert_array_equal(sweep["transistors_dbc"][1], -66)
        self.assertTrue(np.isnan(sweep["model_dbc"][1]))

    def test_garbled(self):
        good = "vout_mvppd model_dbc transistors_dbc\n100 -70 nan\n200 -60 -59\n"
        self.read(good)
        for text in (good.replace("model_dbc", "model"), good.replace("-70 nan", "nan nan"), good.replace("-60", "x"),
                     good.replace("200 -60 -59", "200 -60"), good.replace("200", "100"), good.replace("-59", "inf"),
                     good.replace("-60 -59", "nan -59"), good.splitlines()[0] + "\n"):
            with self.subTest(text=text), self.assertRaises(DatasheetError):
                self.read(text)
        with self.assertRaises(DatasheetError):
            datasheet.read_hd3_table(CASES / "none.dat")


if __name__ == "__main__":
    unittest.main()

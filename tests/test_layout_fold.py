import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout import fold  # noqa: E402
from measure import probe  # noqa: E402
from measure.probe import NetlistError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FINGERS = (CASES / "fold_fingers.spice").read_text()


def devices_of(text):
    """{name: (nodes, model, {parameter: number})} of the MOSFETs in text."""
    found = {}
    for card in probe.parse_cards(text):
        device = probe.mosfet(card)
        if device:
            name, nodes, model = device
            found[name] = (nodes, model, {key: float(value) for key, value in probe.parameters(card)})
    return found


class FoldTest(unittest.TestCase):
    def setUp(self):
        self.folded = fold.fold(FINGERS)
        self.devices = devices_of(self.folded.text)

    def assertDevice(self, name, nodes, model, expected):
        found_nodes, found_model, values = self.devices[name]
        self.assertEqual((found_nodes, found_model), (nodes, model))
        self.assertEqual(sorted(values), sorted(expected))
        for key, value in expected.items():
            self.assertAlmostEqual(values[key], value, places=9, msg=f"{name} {key}")

    def test_fingers_fold_with_turned_junctions(self):
        # X1 is drawn turned, so its ad lands on as; X2 brings two fingers of its own
        self.assertDevice("X0", ["n", "g", "d", "b"], "sky130_fd_pr__nfet_01v8",
                          {"w": 4, "l": 0.15, "nf": 4, "ad": 2.5, "as": 3.8, "pd": 25, "ps": 38})
        self.assertDevice("X7", ["s", "g", "vdd", "vdd"], "sky130_fd_pr__pfet_01v8",
                          {"w": 4, "l": 0.35, "nf": 2, "ad": 1.4, "as": 1.2, "pd": 14, "ps": 12})
        self.assertEqual((self.folded.fingers, self.folded.devices), (9, 6))

    def test_unlike_fingers_stay_apart(self):
        self.assertEqual(sorted(self.devices), ["X0", "X3", "X4", "X5", "X6", "X7"])
        single = {"w": 1, "ad": 0.1, "pd": 1, "as": 0.2, "ps": 2}
        self.assertDevice("X3", ["n", "g", "d", "b"], "sky130_fd_pr__nfet_01v8", dict(single, l=0.5))
        self.assertDevice("X4", ["n", "g", "s", "b"], "sky130_fd_pr__nfet_01v8", dict(single, l=0.15))
        self.assertDevice("X5", ["n", "vdd", "d", "b"], "sky130_fd_pr__nfet_01v8", dict(single, l=0.15))
        self.assertDevice("X6", ["n", "g", "d", "b"], "sky130_fd_pr__nfet_01v8_lvt", dict(single, l=0.15))

    def test_mirrored_halves_fold(self):
        # the second half comes out turned, so its drain junction lands on the folded source
        folded = fold.fold((CASES / "fold_switch.spice").read_text())
        devices = devices_of(folded.text)
        self.assertEqual(sorted(devices), ["X0", "X2"])
        nodes, model, values = devices["X0"]
        self.assertEqual((nodes, model), (["tp", "g", "tn", "b"], "sky130_fd_pr__nfet_01v8_lvt"))
        for key, value in {"w": 4, "l": 0.15, "nf": 2, "ad": 1.3, "as": 1.3, "pd": 13, "ps": 13}.items():
            self.assertAlmostEqual(values[key], value, places=9, msg=key)
        self.assertEqual(devices["X2"][0], ["tp", "g", "tn", "vss"])
        self.assertIn("R0 tp tn b sky130_fd_pr__res_high_po_5p73 l=2.2", folded.text.splitlines())

    def test_other_cards_kept(self):
        lines = self.folded.text.splitlines()
        for line in ("C0 d g 1.5e-16", "C1 n b 2e-16", "Cw2 s vdd 3.25e-17", "R0 s b 100",
                     ".subckt foldcell d g s b vdd", ".ends foldcell", "* Fingers as Magic extracts them, for the fold's tests"):
            self.assertIn(line, lines)
        self.assertEqual(len(lines), 13)

    def test_garbled_lines_fail(self):
        good = "X9 n g s2 b sky130_fd_pr__nfet_01v8 w=1 l=0.15"
        for bad in ("X9 n g d sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                    "X9 n g d b sky130_fd_pr__nfet_01v8 w=wide l=0.15",
                    "X9 n g d b sky130_fd_pr__nfet_01v8 l=0.15",
                    "X9 n g d b sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1.5",
                    "X9 n g d b sky130_fd_pr__nfet_01v8 w= l=0.15",
                    "X9 n g d b sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                    "#9 n g d b sky130_fd_pr__nfet_01v8 w=1 l=0.15"):
            with self.subTest(bad=bad), self.assertRaises(NetlistError):
                fold.fold(FINGERS.replace(".ends foldcell", f"{bad}\n.ends foldcell"))
        fold.fold(FINGERS.replace(".ends foldcell", f"{good}\n.ends foldcell"))
        with self.assertRaises(NetlistError):
            fold.fold(FINGERS.replace(".ends foldcell", ""))

    def test_script_writes_nothing_on_failure(self):
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder) / "folded.spice"
            with contextlib.redirect_stderr(io.StringIO()) as errors:
                self.assertEqual(fold.main([str(CASES / "fold_garbled.spice"), str(target)]), 1)
            self.assertIn("w of X1", errors.getvalue())
            self.assertEqual(list(Path(folder).iterdir()), [])
            with contextlib.redirect_stdout(io.StringIO()):
                self.assertEqual(fold.main([str(CASES / "fold_fingers.spice"), str(target)]), 0)
            self.assertEqual(target.read_text(), self.folded.text)


if __name__ == "__main__":
    unittest.main()

import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import spice  # noqa: E402


class NgspiceTest(unittest.TestCase):
    def test_on_path(self):
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not on PATH; the loop, PRBS and probe tests need it")
        version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
        self.assertIn("ngspice", version)

    def test_error_in_deck_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder, "broken.sp")
            deck.write_text("* broken\nr1 a 0 1k\nx1 a nokit_missing_cell\n.control\nop\n.endc\n.end\n")
            with self.assertRaises(spice.SimulationError):
                spice.run_ngspice(deck)
            self.assertTrue(deck.with_suffix(".log").is_file())

    def test_log_errors(self):
        log = "Note: fine\nError: no such vector v(x)\nTransient op started\nmeas gain = 1.0\n"
        self.assertEqual(spice.log_errors(log), ["Error: no such vector v(x)", "Transient op started"])
        self.assertEqual(spice.log_errors("error_count = 0\nNo. of Data Rows : 5\n"), [])

    def test_anchored_includes(self):
        with tempfile.TemporaryDirectory() as first, tempfile.TemporaryDirectory() as second:
            Path(second, "lane.spice").write_text("* lane\n")
            Path(first, "lane.spice").write_text("* nearer lane\n")
            Path(second, "top.spice").write_text("* top\n")
            text = "* deck\n.include lane.spice\n.inc 'top.spice'\n.include /abs/kit.lib tt\nr1 a 0 1k\n"
            found = spice.anchored_includes(text, [first, second])
            self.assertIn(f".include {Path(first, 'lane.spice').resolve()}\n", found)
            self.assertIn(f".inc '{Path(second, 'top.spice').resolve()}'\n", found)
            self.assertIn(".include /abs/kit.lib tt\n", found)
            dropped = spice.anchored_includes(text, [second, first], leave_out=[Path(second, "top.spice")])
            self.assertIn(str(Path(second, "lane.spice").resolve()), dropped)
            self.assertNotIn("top.spice", dropped)
            with self.assertRaises(ValueError):
                spice.anchored_includes(".include missing.spice\n", [first, second])

    def test_gain_code_from_environment(self):
        old = os.environ.pop("SIGNOFF_CODE", None)
        try:
            self.assertEqual(spice.gain_code(), 6)
            for value, code in (("3", 3), ("0.0", 0), (" 6 ", 6)):
                os.environ["SIGNOFF_CODE"] = value
                self.assertEqual(spice.gain_code(), code)
            for value in ("7", "-1", "2.5", "three"):
                os.environ["SIGNOFF_CODE"] = value
                with self.assertRaises(ValueError):
                    spice.gain_code()
        finally:
            os.environ.pop("SIGNOFF_CODE", None)
            if old is not None:
                os.environ["SIGNOFF_CODE"] = old

    def test_with_code(self):
        deck = "* deck\n.param code=6\nXSEL a b selector code={code}\n"
        self.assertIn(".param code=2\n", spice.with_code(deck, 2))
        self.assertIn("code={code}", spice.with_code(deck, 2))
        with self.assertRaises(ValueError):
            spice.with_code("* deck\n", 2)
        with self.assertRaises(ValueError):
            spice.with_code(deck + ".PARAM code = 5\n", 2)


if __name__ == "__main__":
    unittest.main()

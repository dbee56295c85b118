import contextlib
import importlib.util
import io
import math
import struct
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import devices  # noqa: E402
from measure.prbs import nrz_points, prbs7  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "datasheet.toml"


def load_curves():
    spec = importlib.util.spec_from_file_location("curves", ROOT / "doc" / "curves.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


curves = load_curves()


def write_table(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


class FakeRun:
    """Output folder of a run at tt, ss_hot and ff_cold, with the flatness row's points at tt."""

    def __init__(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.out = Path(self.temporary.name, "run")
        spec = self.out / "spec"
        (self.out / "netlists").mkdir(parents=True)
        for cell in ("postamp_cell", "lookcell"):
            (self.out / "netlists" / f"{cell}.spice").write_text(f"* {cell}\n")

        frequency = np.logspace(2, 10, 161)
        response = 8 / (1 + 1j * frequency / 600e6)
        points = ["tt", "ss_hot", "ff_cold"] + [f"tt_temp_{t}_vdd_{v}" for t in (27, 85) for v in (1.71, 1.8)]
        for point in points:
            write_table(spec / "ac" / point / "ac.dat", ["frequency", "gain", "phase"],
                        [frequency, 20 * np.log10(np.abs(response)), np.degrees(np.angle(response))])
        for corner in ("tt", "ss_hot", "ff_cold"):
            write_table(spec / "psrr" / corner / "psrr.dat", ["frequency", "psrr"], [frequency, 40 + 0 * frequency])
            (spec / "model" / corner).mkdir(parents=True)
            (spec / "model" / corner / "hd3_amplitude.dat").write_text((CASES / "hd3_amplitude.dat").read_text())
            (spec / "model" / corner / "model.params").write_text(
                ".model fitted postamp gain=7.9 gain0=0.99 gain1=1.4 gain2=1.98 gain3=2.8 gain4=3.95 gain5=5.6 f_hp=19400 f_0=6.9e+08 q=0.72 f_z=1e+09 delay=2.2e-10 k3=0.2 "
                f"rcm=36700 cin=1.55e-13 vocm=1.19 rout={375 if corner == 'tt' else 391} cout=4.86e-13\n")
            (spec / "settling" / f"{corner}_sample_1").mkdir(parents=True)
            (spec / "settling" / f"{corner}_sample_1" / "settling.dat").write_text((CASES / "settling.dat").read_text())

        # eye: the PRBS7 at eight times the amplitude, 400 ps late
        corners, levels = nrz_points(prbs7(curves.BITS), curves.BIT_PERIOD, curves.AMPLITUDE, 80e-12, 400e-12)
        time = np.arange(0, 150e-9, 5e-12)
        vid = np.interp(time, corners, levels)
        write_table(spec / "eye" / "tt" / "eye.dat", ["time", "vod", "vid"], [time, 8 * vid, vid])

        # noise: M1 and M2 of cell 1 at 3 and 4 nV/rtHz out, a little from the limiting stage, gain 2
        noise = spec / "noise" / "tt"
        write_table(noise / "noise.dat", ["frequency", "inoise_spectrum", "onoise_spectrum"],
                    [frequency[:3], [9e-9] * 3, [18e-9] * 3])
        total = math.sqrt(3e-9 ** 2 + 4e-9 ** 2 + 0.2e-9 ** 2)
        (noise / "noise_contributors.txt").write_text(
            f"frequency = 1e7\ninoise_spectrum = {total / 2:.10e}\n"
            "onoise.m.xdut.xcell1.xm1.msky130_fd_pr__nfet_01v8 = 3e-9\n"
            "onoise.m.xdut.xcell1.xm1.msky130_fd_pr__nfet_01v8.id = 3e-9\n"
            "onoise.m.xdut.xcell1.xm2.msky130_fd_pr__nfet_01v8 = 4e-9\n"
            "onoise_r.xdut.xservo.xrgi.rbody = 0\n"
            "onoise.m.xload.xl1.msky130_fd_pr__nfet_01v8 = 0.2e-9\n"
            f"onoise_spectrum = {total:.10e}\n")
        cells = devices.read_netlist(ROOT / "circuit" / "postamp_cell.spice") + (ROOT / "circuit" / "postamp_servo.spice").read_text()
        (noise / "cells.spice").write_text(cells)

    def main(self, *arguments):
        self.png = Path(self.temporary.name, "png")
        errors = io.StringIO()
        with contextlib.redirect_stdout(io.StringIO()) as output, contextlib.redirect_stderr(errors):
            code = curves.main([str(self.out), "--folder", str(self.png), "--config", str(CONFIG), *arguments])
        return code, output.getvalue(), errors.getvalue()


class CurvesTest(unittest.TestCase):
    def setUp(self):
        self.run = FakeRun()

    def tearDown(self):
        self.run.temporary.cleanup()

    def test_every_curve(self):
        code, output, errors = self.run.main()
        self.assertEqual(code, 0, errors)
        self.assertTrue((self.run.png / "model_cards.rst").is_file())
        for name in set(curves.CURVES) - {"model"}:
            path = self.run.png / f"{name}.png"
            data = path.read_bytes()
            self.assertEqual(data[:8], b"\x89PNG\r\n\x1a\n")
            self.assertEqual(struct.unpack(">II", data[16:24]), (640, 400))
            self.assertLess(len(data), 100_000, name)

        # input-referred through the gain of 2: M1 and M2 together 2.5 nV/rtHz, the limiting stage 0.1 nV/rtHz
        table = (self.run.png / "noise_contributors.rst").read_text()
        self.assertIn("   * - cell 1, input followers M1, M2\n     - 2.50\n     - 99.8\n", table)
        self.assertIn("   * - 1 other group\n     - 0.10\n     - 0.2\n", table)
        self.assertIn("   * - total\n     - 2.50\n     - 100.0\n", table)

    def test_missing_file_fails(self):
        (self.run.out / "spec" / "psrr" / "ff_cold" / "psrr.dat").unlink()
        code, _, errors = self.run.main("--curves", "gain,psrr")
        self.assertEqual(code, 1)
        self.assertIn("psrr/ff_cold/psrr.dat: no such file", errors)

    def test_missing_flatness_point_fails(self):
        (self.run.out / "spec" / "ac" / "tt_temp_85_vdd_1.8" / "ac.dat").unlink()
        code, _, errors = self.run.main("--curves", "flatness")
        self.assertEqual(code, 1)
        self.assertIn("tt_temp_85_vdd_1.8", errors)

    def test_garbled_settling_fails(self):
        path = self.run.out / "spec" / "settling" / "tt_sample_1" / "settling.dat"
        path.write_text(path.read_text().replace(" vod", " vout"))
        code, _, errors = self.run.main("--curves", "settling")
        self.assertEqual(code, 1)
        self.assertIn("vod", errors)

    def test_model_cards(self):
        code, _, errors = self.run.main("--curves", "model")
        self.assertEqual(code, 0, errors)
        table = (self.run.png / "model_cards.rst").read_text()
        lines = table.splitlines()
        rout = lines.index("   * - rout")
        self.assertEqual(lines[rout + 2:rout + 5], ["     - 375", "     - 391", "     - 391"])

    def test_garbled_model_card_fails(self):
        path = self.run.out / "spec" / "model" / "ss_hot" / "model.params"
        path.write_text(path.read_text().replace(" q=0.72", ""))
        code, _, errors = self.run.main("--curves", "model")
        self.assertEqual(code, 1)
        self.assertIn("ss_hot", errors)

    def test_table(self):
        (self.run.out / "spec" / "values.csv").write_text(
            "row,where,value,unit,netlist\ngain,tt,18.0,dB,schematic\ngain,ss_hot,17.25,dB,schematic\n")
        sheet = Path(self.run.temporary.name, "sheet.rst")
        sheet.write_text("Sheet\n\n.. begin generated table\n.. end generated table\n")
        code, _, errors = self.run.main("--curves", "", "--table", str(sheet))
        self.assertEqual(code, 0, errors)
        self.assertIn("   * - gain\n     - gain at 50 MHz\n     - 17.25\n     - 18\n", sheet.read_text())

        sheet.write_text("Sheet without markers\n")
        code, _, errors = self.run.main("--curves", "", "--table", str(sheet))
        self.assertEqual(code, 1)

    def test_missing_run(self):
        self.run.out = Path(self.run.temporary.name, "none")
        code, _, errors = self.run.main()
        self.assertEqual(code, 1)
        self.assertIn("none/spec: no such folder", errors)


if __name__ == "__main__":
    unittest.main()

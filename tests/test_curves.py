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
        (noise / "run.log").write_text("input_nv = 9.5\n" + "".join(f"input_nv_code{code} = {60 - 8 * code}\n" for code in range(6)))

        # every code: the gain near 3 x code, the bandwidth lowest at ss_hot, flatness and HD3 worst away from tt
        for corner, bandwidth, hd3 in (("tt", 700, -58.0), ("ss_hot", 520, -55.0), ("ff_cold", 640, -54.0)):
            for code in range(7):
                point = corner if code == 6 else f"{corner}_code_{code}"
                gain = 3 * code + (0.1 if corner == "tt" else 0.3)
                write_table(spec / "ac" / point / "ac.dat", ["frequency", "gain", "phase"],
                            [frequency, gain + 0 * frequency, 0 * frequency])
                (spec / "ac" / point / "run.log").write_text(
                    f"gain_db             =  {gain:e}\ngain_db = {gain}\nbw_mhz = {bandwidth + 10 * code}\nflatness_db = 0.1\n")
                (spec / "hd3" / point).mkdir(parents=True, exist_ok=True)
                (spec / "hd3" / point / "command.log").write_text(f"hd3_dbc = {hd3 - code}\nvout_mvpp = 300\n")
        for code in (0, 2):
            for temperature in (27, 85):
                for supply in (1.71, 1.8):
                    point = spec / "ac" / f"tt_code_{code}_temp_{temperature}_vdd_{supply}"
                    write_table(point / "ac.dat", ["frequency", "gain", "phase"], [frequency, 0 * frequency, 0 * frequency])
                    (point / "run.log").write_text(f"flatness_db = {0.2 if temperature == 85 and supply == 1.71 else 0.05}\n")
        for point in ("tt_temp_27_vdd_1.71", "tt_temp_27_vdd_1.8", "tt_temp_85_vdd_1.71", "tt_temp_85_vdd_1.8"):
            (spec / "ac" / point / "run.log").write_text(f"flatness_db = {0.3 if point == 'tt_temp_27_vdd_1.8' else 0.15}\n")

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

    def test_code_table(self):
        code, _, errors = self.run.main("--curves", "codes")
        self.assertEqual(code, 0, errors)
        table = (self.run.png / "gain_codes.rst").read_text()
        # code 6: gain at tt, 3 dB up from code 5, bandwidth of ss_hot, flatness worst of the grid, HD3 of ff_cold
        self.assertIn("   * - 6\n     - 18.10\n     - 3.00\n     - 580\n     - 0.300\n     - -60.0\n     - 9.5\n", table)
        self.assertIn("   * - 2\n     - 6.10\n     - 3.00\n     - 540\n     - 0.200\n     - -56.0\n     - 44.0\n", table)
        self.assertIn("   * - 3\n     - 9.10\n     - 3.00\n     - 550\n     - 0.100 (1.8 V, 27 °C only)\n     - not run\n", table)
        self.assertIn("   * - 0\n     - 0.10\n     - -\n     - 520\n", table)

    def test_code_table_worst_in_either_order(self):
        # the best corner made worst: the bandwidth and HD3 must follow it
        log = self.run.out / "spec" / "ac" / "tt_code_1" / "run.log"
        log.write_text(log.read_text().replace("bw_mhz = 710", "bw_mhz = 400"))
        hd3 = self.run.out / "spec" / "hd3" / "tt_code_2" / "command.log"
        hd3.write_text("hd3_dbc = -41.5\n")
        code, _, errors = self.run.main("--curves", "codes")
        self.assertEqual(code, 0, errors)
        table = (self.run.png / "gain_codes.rst").read_text()
        self.assertIn("   * - 1\n     - 3.10\n     - 3.00\n     - 400\n", table)
        self.assertIn("     - 540\n     - 0.200\n     - -41.5\n", table)

    def test_code_table_without_a_figure_fails(self):
        log = self.run.out / "spec" / "noise" / "tt" / "run.log"
        log.write_text(log.read_text().replace("input_nv_code3", "input_code3"))
        code, _, errors = self.run.main("--curves", "codes")
        self.assertEqual(code, 1)
        self.assertIn("no figure input_nv_code3", errors)
        (self.run.out / "spec" / "ac" / "ss_hot_code_4" / "run.log").unlink()
        code, _, errors = self.run.main("--curves", "codes")
        self.assertEqual(code, 1)
        self.assertIn("ss_hot_code_4", errors)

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

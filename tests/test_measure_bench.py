import contextlib
import io
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from benches import loop as bench  # noqa: E402

SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def header_parameters():
    found = {}
    for line in (CASES / "loop_toy_header.spice").read_text().splitlines():
        if line.startswith(".param"):
            for name, number, unit in re.findall(r"(\w+)=([-+0-9.e]+)([a-z]*)", line.lower()):
                found[name] = float(number) * SCALE[unit]
    return found


def analytic_margin(gain):
    unity = brentq(lambda f: abs(gain(2j * math.pi * f)) - 1, 1e3, 20e9)
    return 180 + math.degrees(np.angle(gain(2j * math.pi * unity)))


def expected_margins():
    """The toy cells' loops worked out by hand, named as the bench prints them."""
    p = header_parameters()
    xp_admittance = 1 / p["r2"] + p["gdiode"]
    xp_capacitance = p["c2"] + p["cg3"] + p["cg7"] + p["cdiode"]
    fvf = {}
    for mode, cross in (("dm", -p["gx"]), ("cm", p["gx"])):
        fvf[mode] = analytic_margin(lambda s, cross=cross: p["gfa"] / (1 / p["r1"] + s * p["c1"])
                                    * (p["g2"] + cross) / (xp_admittance + s * xp_capacitance))
    cmfb = {}
    for position, load in {"cell1": (0, p["cgin"]), "cell2": (1 / p["rharness"], p["charness"])}.items():
        cmfb[position] = analytic_margin(lambda s, load=load: cmfb_return_ratio(p, load, s))
    # servo: sense resistor into the moved gate, integrator, crossed trims into the harness loads
    def servo(s):
        sense = 1 / (p["rsv"] + 1 / (s * p["cgsv"]))
        trim_node = 1 / (1 / p["rtsv"] + s * p["ctsv"] + sense)
        return (p["gsv1"] / (1 / p["risv"] + s * p["cisv"]) * p["gsv2"] * trim_node
                / (1 + s * p["rsv"] * p["cgsv"]))
    return {
        "fvf": {f"{cell}_{mode}": value for cell in ("cell1", "cell2") for mode, value in fvf.items()},
        "cmfb": cmfb,
        "servo": {"servo": analytic_margin(servo)},
    }


def cmfb_return_ratio(p, load, s):
    """Return ratio of the toy CMFB's sense device, by nodal analysis of the common-mode half circuit.

    Both halves are merged; the unknowns are the outputs, cmo and vcmfb. The
    sense device's transconductance is driven by a unit test voltage, and T
    is minus what comes back on its gate.
    """
    conductance, capacitance = load
    output = 2 * (1 / p["rload"] + conductance + s * (p["cload"] + capacitance))
    sense = 2 / p["rsense"]
    amplifier = 1 / p["rcmfb"] + p["gcdiode"] + s * (p["ccmfb"] + p["cgcdiode"] + 2 * p["cg9"])
    miller = s * p["cmiller"]
    matrix = np.array([[output + sense, -sense, 2 * p["g9"]],
                       [-sense, sense + s * p["cgsense"] + miller, -miller],
                       [0, -miller, amplifier + miller]], dtype=complex)
    returned = np.linalg.solve(matrix, np.array([0, 0, p["gsense"]], dtype=complex))
    return -returned[1]


def bench_environment(folder, header="loop_toy_header.spice", cells="loop_toy_cells.spice"):
    """The sign-off's variables for the loop bench on the toy files; an absolute path replaces a file of tests/cases."""
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(CASES / header), "SIGNOFF_NETLIST": str(CASES / cells),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}


def run_bench(loop, folder, header="loop_toy_header.spice", cells="loop_toy_cells.spice", harness="loop_toy_harness.spice"):
    """Run benches/loop.py on the toy files; an absolute path replaces a file of tests/cases."""
    environment = dict(os.environ, **bench_environment(folder, header, cells))
    return subprocess.run([sys.executable, "benches/loop.py", loop, "--top", str(CASES / "loop_toy_top.spice"),
                           "--harness", str(CASES / harness)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", stdout)}


class LoopBenchTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.expected = expected_margins()

    def check(self, loop):
        with tempfile.TemporaryDirectory() as folder:
            done = run_bench(loop, folder)
            self.assertEqual(done.returncode, 0, done.stderr)
            values = printed(done.stdout)
            self.assertTrue(Path(folder, f"{loop}_cell1.sp").is_file())
        expected = self.expected[loop]
        for name, margin in expected.items():
            self.assertAlmostEqual(values[f"pm_{name}_deg"], margin, delta=1.0, msg=name)
            self.assertIn(f"ugf_{name}_mhz", values)
        least = min(expected, key=expected.get)
        self.assertAlmostEqual(values["pm_deg"], min(values[f"pm_{name}_deg"] for name in expected), places=3)
        self.assertIn(f"least phase margin in {least}", done.stdout)
        return values

    def test_fvf(self):
        values = self.check("fvf")
        self.assertEqual((values["gates_moved_xp"], values["gates_moved_xn"]), (2, 2))
        # the toy's modes differ by design, so swapping sum and difference would show
        self.assertGreater(self.expected["fvf"]["cell1_dm"] - self.expected["fvf"]["cell1_cm"], 10)

    def test_cmfb(self):
        values = self.check("cmfb")
        self.assertEqual(values["gates_moved_cmo"], 1)
        self.assertGreater(self.expected["cmfb"]["cell2"] - self.expected["cmfb"]["cell1"], 8)

    def test_cmfb_break_at_the_loads_misses(self):
        # A break at the loads' gates leaves the Miller capacitor and the sense device closed
        # round vcmfb on the driven side, and overstates the toy's margin.
        loads = bench.Loop("postamp_cell", ("vcmfb",), {"loop": (1,)}, bench.CELL_SWEEP)
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.dict(bench.LOOPS, {"loads": loads}), mock.patch.dict(os.environ, bench_environment(folder)), \
                    contextlib.redirect_stdout(io.StringIO()):
                margins, failures = bench.run("loads", CASES / "loop_toy_top.spice", CASES / "loop_toy_harness.spice")
        self.assertEqual(failures, [])
        for position, margin in self.expected["cmfb"].items():
            self.assertGreater(margins[position].pm_deg - margin, 10, position)

    def test_servo(self):
        with tempfile.TemporaryDirectory() as folder:
            done = run_bench("servo", folder)
            self.assertEqual(done.returncode, 0, done.stderr)
            values = printed(done.stdout)
            self.assertTrue(Path(folder, "servo_servo.sp").is_file())
        self.assertEqual((values["gates_moved_gp"], values["gates_moved_gn"]), (1, 1))
        self.assertAlmostEqual(values["pm_servo_deg"], self.expected["servo"]["servo"], delta=1.0)
        self.assertEqual(values["pm_deg"], values["pm_servo_deg"])
        self.assertIn("least phase margin in servo", done.stdout)
        # the toy is far from 90 degrees, so a lost sense pole would show
        self.assertLess(self.expected["servo"]["servo"], 85)

    def test_failures_exit_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "no_top.spice").write_text("* no DUT\nvsupply vdd 0 {vdd}\n")
            done = run_bench("fvf", folder, harness=str(Path(folder, "no_top.spice")))
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn("pm_deg", done.stdout)

            harness = (CASES / "loop_toy_harness.spice").read_text().replace("vinp inp 0 dc 0.9", "vinp inp 0 dc 0.9 ac 1")
            Path(folder, "excited.spice").write_text(harness)
            done = run_bench("fvf", folder, harness=str(Path(folder, "excited.spice")))
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("AC magnitude", done.stderr)

            Path(folder, "bad_header.spice").write_text(".include /nonexistent/models.spice\n")
            done = run_bench("cmfb", folder, header=str(Path(folder, "bad_header.spice")))
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn("pm_deg", done.stdout)

            done = run_bench("fvf", folder, cells="probe_cells.spice")
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn("pm_deg", done.stdout)

            # a netlist without the servo cell
            done = run_bench("servo", folder, cells="probe_cells.spice")
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn("pm_deg", done.stdout)

        with tempfile.TemporaryDirectory() as folder:
            environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
            done = subprocess.run([sys.executable, "benches/loop.py", "fvf"], cwd=ROOT, env=environment,
                                  capture_output=True, text=True, timeout=60)
            self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()

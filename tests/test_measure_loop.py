import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import loop  # noqa: E402

FREQUENCY = np.logspace(3, math.log10(20e9), 147)


def two_pole_60(gain=1000.0, second_pole_hz=1e9):
    """Poles of A / ((1 + s/p1)(1 + s/p2)) that give exactly 60 deg of margin."""
    theta2 = math.radians((120 - math.degrees(math.acos(2 / gain + 0.5))) / 2)
    unity = second_pole_hz * math.tan(theta2)
    return unity / math.tan(math.radians(120) - theta2), second_pole_hz, unity


def probe_runs(admittance_old, admittance_new, forward, cross=0.0, frequency=FREQUENCY):
    """v1 and i2 of a one-break network solved by nodal analysis.

    A transconductance forward drives current out of the old node in
    proportion to V(new); admittance_old and admittance_new load the two
    sides. cross is a second transconductance from V(old) out of the new node.
    """
    runs = []
    for vinj, iinj in ((1.0, 0.0), (0.0, 1.0)):
        v1, i2 = [], []
        for f in frequency:
            s = 2j * math.pi * f
            ya, yb = admittance_old(s), admittance_new(s)
            # unknowns V(old), V(new), I(Vloop)
            matrix = np.array([[ya, forward, 1], [cross, yb, -1], [1, -1, 0]], dtype=complex)
            v_old, v_new, current = np.linalg.solve(matrix, np.array([0, iinj, vinj], dtype=complex))
            v1.append(v_new)
            i2.append(current)
        runs.append((np.array(v1), np.array(i2)))
    return runs[0][0], runs[1][1]


class TianTest(unittest.TestCase):
    def test_unilateral_return_ratio(self):
        def old(s):
            return 1 / 2e3 + s * 50e-15

        def new(s):
            return 1 / 20e3 + s * 200e-15
        v1, i2 = probe_runs(old, new, forward=5e-3)
        s = 2j * math.pi * FREQUENCY
        np.testing.assert_allclose(loop.tian_loop_gain(v1, i2), 5e-3 / (old(s) + new(s)), rtol=1e-9)

    def test_bilateral_matches_middlebrook(self):
        def old(s):
            return 1 / 2e3 + s * 50e-15

        def new(s):
            return 1 / 20e3 + s * 200e-15
        v1, i2 = probe_runs(old, new, forward=5e-3, cross=0.3e-3)
        # Middlebrook's voltage and current ratios, worked out on their own
        s = 2j * math.pi * FREQUENCY
        voltage_ratio = (5e-3 + new(s)) / (old(s) + 0.3e-3)
        current_ratio = (old(s) + 5e-3) / (0.3e-3 + new(s))
        expected = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
        np.testing.assert_allclose(loop.tian_loop_gain(v1, i2), expected, rtol=1e-9)

    def test_modes_use_difference_and_sum(self):
        # two sides, each driven forward by its own new node and across by the other side's
        gm, gx = 5e-3, 2e-3
        y = 1 / 1e3
        results = {}
        for mode, signs in loop.MODES.items():
            v, i = {}, {}
            for run, (vinj, iinj) in {"v": (1.0, 0.0), "i": (0.0, 1.0)}.items():
                # unknowns old_p, new_p, old_n, new_n, I_p, I_n
                matrix = np.array([
                    [y, gm, 0, gx, 1, 0],
                    [0, y, 0, 0, -1, 0],
                    [0, gx, y, gm, 0, 1],
                    [0, 0, 0, y, 0, -1],
                    [1, -1, 0, 0, 0, 0],
                    [0, 0, 1, -1, 0, 0]], dtype=complex)
                right = np.array([0, iinj * signs[0], 0, iinj * signs[1], vinj * signs[0], vinj * signs[1]], dtype=complex)
                solved = np.linalg.solve(matrix, right)
                v[run], i[run] = solved[[1, 3]], solved[[4, 5]]
            results[mode] = loop.mode_loop_gain(v["v"][:1], v["v"][1:], i["i"][:1], i["i"][1:], mode)[0]
        self.assertAlmostEqual(results["dm"], (gm - gx) / (2 * y), places=9)
        self.assertAlmostEqual(results["cm"], (gm + gx) / (2 * y), places=9)
        with self.assertRaises(ValueError):
            loop.mode_loop_gain([1], [1], [1], [1], "nokit")

    def test_garbled(self):
        with self.assertRaises(ValueError):
            loop.tian_loop_gain([0.1, 0.2], [0.1])
        with self.assertRaises(ValueError):
            loop.tian_loop_gain([0.1, np.nan], [0.1, 0.2])


class PhaseMarginTest(unittest.TestCase):
    def test_sixty_degrees(self):
        p1, p2, unity = two_pole_60()
        gain = 1000 / ((1 + 1j * FREQUENCY / p1) * (1 + 1j * FREQUENCY / p2))
        margin = loop.phase_margin(FREQUENCY, gain)
        self.assertAlmostEqual(margin.pm_deg, 60.0, delta=0.05)
        self.assertAlmostEqual(margin.ugf_hz / unity, 1.0, delta=0.005)

    def test_one_pole(self):
        gain = 1000 / (1 + 1j * FREQUENCY / 1e6)
        margin = loop.phase_margin(FREQUENCY, gain)
        self.assertAlmostEqual(margin.pm_deg, 180 - math.degrees(math.atan(math.sqrt(1000 ** 2 - 1))), delta=0.05)
        self.assertAlmostEqual(margin.ugf_hz, 1e6 * math.sqrt(1000 ** 2 - 1), delta=1e7)

    def test_past_minus_180(self):
        # three equal poles and a gain of 64 reach unity at sqrt(15) times the pole
        gain = 64 / (1 + 1j * FREQUENCY / 1e6) ** 3
        expected = 180 - 3 * math.degrees(math.atan(math.sqrt(15)))
        self.assertLess(expected, -46)
        self.assertAlmostEqual(loop.phase_margin(FREQUENCY, gain).pm_deg, expected, delta=0.1)

    def test_right_half_plane_pole_refused(self):
        # an inner loop gone unstable: the phase rises while |T| falls, and reads as 352 deg
        stable = 30 / (1 + 1j * FREQUENCY / 1e6) / (1 + 1j * FREQUENCY / 200e6)
        self.assertLess(loop.phase_margin(FREQUENCY, stable).pm_deg, 180)
        leading = 30 * (1 + 1j * FREQUENCY / 2e6) / (1 - 1j * FREQUENCY / 1e6) / (1 + 1j * FREQUENCY / 1e9) ** 2
        self.assertGreater(leading[0].real, 0)
        with self.assertRaises(ValueError):
            loop.phase_margin(FREQUENCY, leading)

    def test_refusals(self):
        with self.assertRaises(ValueError):
            loop.phase_margin(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e6))
        with self.assertRaises(ValueError):
            loop.phase_margin(FREQUENCY, np.full(len(FREQUENCY), 10.0 + 0j))
        with self.assertRaises(ValueError):
            loop.phase_margin(FREQUENCY, -1000 / (1 + 1j * FREQUENCY / 1e6))
        holed = 1000 / (1 + 1j * FREQUENCY / 1e6)
        holed[10] = np.nan
        with self.assertRaises(ValueError):
            loop.phase_margin(FREQUENCY, holed)
        with self.assertRaises(ValueError):
            loop.phase_margin(FREQUENCY[::-1], 1000 / (1 + 1j * FREQUENCY[::-1] / 1e6))


class LeastPhaseMarginTest(unittest.TestCase):
    def test_unequal_both_orders(self):
        self.assertEqual(loop.least_phase_margin({"cell1_dm": 72.0, "cell1_cm": 51.5}), (51.5, "cell1_cm"))
        self.assertEqual(loop.least_phase_margin({"cell1_cm": 51.5, "cell1_dm": 72.0}), (51.5, "cell1_cm"))
        self.assertEqual(loop.least_phase_margin({"cell1_dm": 51.5, "cell1_cm": 72.0}), (51.5, "cell1_dm"))
        margin = loop.Margin(pm_deg=48.0, ugf_hz=1e9, crossings=((1e9, 48.0),))
        self.assertEqual(loop.least_phase_margin({"cell2_cm": margin, "cell1_dm": 72.0}), (48.0, "cell2_cm"))

    def test_refusals(self):
        with self.assertRaises(ValueError):
            loop.least_phase_margin({})
        with self.assertRaises(ValueError):
            loop.least_phase_margin({"cell1_dm": 60.0, "cell2_dm": math.nan})


if __name__ == "__main__":
    unittest.main()
